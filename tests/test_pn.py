import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import pn
import post
from measure import MeasureError
from workers import WorkerError

BOLTZMANN = 1.380649e-23
PS = 1e-12
NS = 1e-9


def test_formula_against_a_hand_computed_case():
    # 2 x 4 x k x 300 K / 1 mW is -164.797 dB, (61 GHz / (2 x 2 x 1 MHz))^2 is 83.665 dB, and the harmonic adds 6 dB
    assert pn.phase_noise_dbc(4, 300, 1e-3, 61e9, 2) == pytest.approx(-75.132, abs=0.002)


def test_formula_follows_q_and_power():
    base = pn.phase_noise_dbc(3, 300, 2e-3, 61e9, 2)
    assert pn.phase_noise_dbc(3, 300, 2e-3, 61e9, 4) == pytest.approx(base - 20 * math.log10(2), abs=1e-9)
    assert pn.phase_noise_dbc(3, 300, 4e-3, 61e9, 2) == pytest.approx(base - 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("setting", ["noise_factor", "temperature", "power", "fundamental", "quality"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_formula_refuses_a_value_that_is_not_positive(setting, value):
    settings = {"noise_factor": 3, "temperature": 300, "power": 1e-3, "fundamental": 61e9, "quality": 2}
    settings[setting] = value
    with pytest.raises(MeasureError, match="not a positive number"):
        pn.phase_noise_dbc(**settings)


def test_signal_power_and_noise_factor():
    assert pn.signal_power(0.8, 160) == pytest.approx(2e-3)
    current = math.sqrt(3 * 4 * BOLTZMANN * 300 / 160)
    assert pn.noise_factor(current, 160, 300) == pytest.approx(3)


def write_sweep(path, frequency, impedance, header="frequency zreal zimag"):
    rows = "\n".join(f"{f:.12e} {z.real:.12e} {z.imag:.12e}" for f, z in zip(frequency, impedance))
    path.write_text(f"{header}\n{rows}\n")
    return path


def parallel_tank(resistance, resonance, quality, frequency):
    capacitance = quality / (2 * math.pi * resonance * resistance)
    inductance = 1 / ((2 * math.pi * resonance) ** 2 * capacitance)
    omega = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


SWEEP_HZ = np.linspace(30e9, 100e9, 281)


@pytest.mark.parametrize("quality", [1.7, 3.4, 8.8])
@pytest.mark.parametrize("resonance", [58e9, 67e9])
def test_tank_q_and_resistance_of_a_parallel_tank(tmp_path, quality, resonance):
    path = write_sweep(tmp_path / "ac.dat", SWEEP_HZ, parallel_tank(160, resonance, quality, SWEEP_HZ))
    found, resistance, found_quality = pn.tank_impedance(path)
    assert found == pytest.approx(resonance, rel=2e-3)
    assert resistance == pytest.approx(160, rel=2e-3)
    assert found_quality == pytest.approx(quality, rel=5e-3)


def test_tank_without_resonance_in_the_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "ac.dat", SWEEP_HZ, parallel_tank(160, 120e9, 2, SWEEP_HZ))
    with pytest.raises(MeasureError, match="0 parallel resonances"):
        pn.tank_impedance(path)


def test_tank_with_negative_conductance_fails(tmp_path):
    path = write_sweep(tmp_path / "ac.dat", SWEEP_HZ, -parallel_tank(160, 63e9, 2, SWEEP_HZ).conjugate())
    with pytest.raises(MeasureError, match="not positive"):
        pn.tank_impedance(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("frequency zreal zimag\n3e10 1 2\n3.1e10 1 x\n3.2e10 1 2\n", "not a number"),
        ("frequency zreal zimag\n3e10 1 2\n3.1e10 1\n3.2e10 1 2\n", "rows of 3 numbers"),
        ("frequency zreal zimag\n3e10 1 2\n2.9e10 1 2\n3.2e10 1 2\n", "does not increase"),
        ("frequency zreal zimag\n3e10 1 2\n3.1e10 nan 2\n3.2e10 1 2\n", "nan or infinite"),
        ("time zreal zimag\n3e10 1 2\n3.1e10 1 2\n3.2e10 1 2\n", "header"),
        ("", "header"),
    ],
)
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        pn.tank_impedance(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pn.tank_impedance(tmp_path / "ac.dat")


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.15e", header=" ".join(names), comments="")
    return path


@pytest.mark.parametrize("quality", [2.5, 5.0])
def test_ring_down_with_a_slow_tail(tmp_path, quality):
    # The kicked nodes settle slowly after the ring, as in the tank deck, and must not set the crossings.
    time = np.arange(20 * PS, 300 * PS, 0.1 * PS)
    fundamental = 60e9
    decay = math.pi * fundamental / quality
    ring = 20e-3 * np.exp(-decay * (time - 20 * PS)) * np.cos(2 * math.pi * fundamental * time) - 2e-6 * np.exp(-time / (40 * PS))
    path = write_table(tmp_path / "ring.dat", {"time": time, "vring": ring})
    found, frequency = pn.ring_down(path)
    assert found == pytest.approx(quality, rel=0.03)
    assert frequency == pytest.approx(fundamental, rel=0.01)


def test_flat_ring_down_fails(tmp_path):
    time = np.arange(20 * PS, 300 * PS, 0.1 * PS)
    path = write_table(tmp_path / "ring.dat", {"time": time, "vring": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="does not move"):
        pn.ring_down(path)


def band_record(path, amplitude=0.7, fundamental=61e9, tail=5e-3):
    time = np.arange(post.POINT_RECORD_START_NS * NS, post.POINT_WINDOW_NS[1] * NS + 0.05 * PS, 0.1 * PS)
    phase = 2 * math.pi * fundamental * time
    columns = {
        "time": time,
        "vbase": amplitude * np.sin(phase) + 0.05 * amplitude * np.sin(3 * phase),
        "vout": 0.2 * np.sin(2 * phase),
        "itail": tail * (1 + 0.3 * np.cos(2 * phase)),
    }
    return write_table(path, columns)


@pytest.mark.parametrize("amplitude, tail", [(0.7, 5e-3), (0.35, 13e-3)])
def test_band_point_reads_frequency_swing_and_tail(tmp_path, amplitude, tail):
    fundamental, found, found_tail = pn.band_point(band_record(tmp_path / "band.dat", amplitude, 61e9, tail))
    assert fundamental == pytest.approx(61e9, rel=1e-4)
    assert found == pytest.approx(amplitude, rel=2e-3)
    assert found_tail == pytest.approx(tail, rel=2e-3)


def test_band_point_without_oscillation_fails(tmp_path):
    with pytest.raises(MeasureError, match="no oscillation"):
        pn.band_point(band_record(tmp_path / "band.dat", amplitude=0.01))


def test_band_point_with_a_negative_tail_fails(tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        pn.band_point(band_record(tmp_path / "band.dat", tail=-1e-3))


def test_missing_band_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pn.band_point(tmp_path / "band.dat")


def noise_files(tmp_path, factor=3.0, resistance=160.0, celsius=27.0, solver="SPARSE 1.3", poly=4e-10, rsil=1.0, rppd=1.0, extra=""):
    kelvin = celsius + 273.15
    current = math.sqrt(factor * 4 * BOLTZMANN * kelvin / resistance)
    output = 2e-9
    lines = [
        "frequency = 6.116500e+10",
        f"inoise_spectrum = {current:.6e}",
        "onoise_n.xbias.xcella.nsg13_hv_pmos_flicker = 0.000000e+00",
        "onoise_n.xbias.xcella.nsg13_hv_pmos_flicker = 0.000000e+00",
        f"onoise_n.xpair.x0.nr1 = {poly:.6e}",
        f"onoise_n.xpair.x0.nr1_body thermal noise = {poly:.6e}",
        "onoise_q.xpair.xq3.qnpn13g2 = 1.084176e-09",
        f"onoise_spectrum = {output:.6e}",
        f"rsil_product = {rsil * 4 * BOLTZMANN * kelvin:.6e}",
        f"rppd_product = {rppd * 4 * BOLTZMANN * kelvin:.6e}",
    ]
    values = tmp_path / "pn_noise.txt"
    values.write_text("\n".join(lines) + "\n" + extra)
    log = tmp_path / "run.log"
    analysis = f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000\n\nUsing {solver} as Direct Linear Solver\n"
    log.write_text(analysis * 3)
    return values, log


@pytest.mark.parametrize("factor, resistance, celsius", [(3.0, 160.0, 27.0), (12.0, 90.0, -20.0), (1.5, 240.0, 85.0)])
def test_noise_factor_from_a_synthetic_record(tmp_path, factor, resistance, celsius):
    record = pn.noise_record(*noise_files(tmp_path, factor, resistance, celsius))
    assert record["temperature"] == pytest.approx(celsius + 273.15)
    assert pn.noise_factor(record["inoise_spectrum"], resistance, record["temperature"]) == pytest.approx(factor, rel=1e-5)
    assert record["poly_share"] == pytest.approx((4e-10 / 2e-9) ** 2, rel=1e-5)
    ratios = pn.poly_ratios(record, record["temperature"])
    assert ratios["rsil"] == pytest.approx(1, abs=1e-5)
    assert ratios["rppd"] == pytest.approx(1, abs=1e-5)


def test_noise_run_with_klu_fails(tmp_path):
    with pytest.raises(MeasureError, match="KLU"):
        pn.noise_record(*noise_files(tmp_path, solver="KLU"))


def test_noise_runs_at_two_temperatures_fail(tmp_path):
    values, log = noise_files(tmp_path)
    log.write_text(log.read_text() + "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    with pytest.raises(MeasureError, match="2 analysis temperatures"):
        pn.noise_record(values, log)


@pytest.mark.parametrize("kind", ["rsil", "rppd"])
@pytest.mark.parametrize("share", [0.5, 2.0])
def test_lone_resistor_with_the_wrong_noise_fails(tmp_path, kind, share):
    record = pn.noise_record(*noise_files(tmp_path, **{kind: share}))
    with pytest.raises(MeasureError, match=f"lone {kind}"):
        pn.poly_ratios(record, record["temperature"])


@pytest.mark.parametrize("kind", ["rsil", "rppd"])
def test_silent_lone_resistor_fails(tmp_path, kind):
    with pytest.raises(MeasureError, match=f"{kind}_product is 0"):
        pn.noise_record(*noise_files(tmp_path, **{kind: 0.0}))


def test_silent_poly_resistors_of_the_core_fail(tmp_path):
    with pytest.raises(MeasureError, match="make no noise"):
        pn.noise_record(*noise_files(tmp_path, poly=0.0))


@pytest.mark.parametrize(
    "extra, message",
    [
        ("inoise_spectrum = 1e-11\n", "2 values of inoise_spectrum"),
        ("onoise_q.xcore.x8.qnpn13g2 = nan\n", "not a name and a number"),
        ("onoise_r.xcoils.rp1 =\n", "not a name and a number"),
    ],
)
def test_garbled_noise_record_fails(tmp_path, extra, message):
    with pytest.raises(MeasureError, match=message):
        pn.noise_record(*noise_files(tmp_path, extra=extra))


def test_noise_record_without_its_figures_fails(tmp_path):
    values, log = noise_files(tmp_path)
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("inoise")) + "\n")
    with pytest.raises(MeasureError, match="0 values of inoise_spectrum"):
        pn.noise_record(values, log)


def test_missing_noise_record_fails(tmp_path):
    _, log = noise_files(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        pn.noise_record(tmp_path / "missing.txt", log)


def netlist(colpitts_parasitic, pair_parasitic):
    colpitts = ".subckt colpitts coll b1 b2 e1 e2 r1 r2 tap vbias dcb vss\nX8 coll b1 e1 vss npn13g2 nx=4\n"
    pair = ".subckt tuning_pair vdd s1 s2 bl1 bl2 pbias vss\nXq3 vdd base3 s1 vss npn13g2 nx=10\n"
    colpitts += "Cw0 b1 b2 9.89e-18\n" if colpitts_parasitic else "* side 1\n"
    pair += "Cw0 base3 base4 1.03e-18\n" if pair_parasitic else "* tuning pair\n"
    return colpitts + ".ends colpitts\n" + pair + ".ends tuning_pair\n"


@pytest.mark.parametrize("parasitic, name", [(True, "extracted"), (False, "schematic")])
def test_view_of_the_core(tmp_path, parasitic, name):
    path = tmp_path / "cells.spice"
    path.write_text(netlist(parasitic, parasitic))
    assert pn.view(path) == name


@pytest.mark.parametrize("colpitts, pair", [(True, False), (False, True)])
def test_mixed_views_fail(tmp_path, colpitts, pair):
    path = tmp_path / "cells.spice"
    path.write_text(netlist(colpitts, pair))
    with pytest.raises(WorkerError, match="different views"):
        pn.view(path)


def test_netlist_without_the_pair_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(netlist(True, True).split(".subckt tuning_pair")[0])
    with pytest.raises(WorkerError, match="no single tuning_pair"):
        pn.view(path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pn.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_noise_run_from_optran_fails(tmp_path):
    values, log = noise_files(tmp_path)
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    with pytest.raises(MeasureError, match="optran"):
        pn.noise_record(values, log)


def test_tank_run_from_optran_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\n")
    with pytest.raises(MeasureError, match="optran"):
        pn.plain_operating_point(log)
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert pn.plain_operating_point(log)
