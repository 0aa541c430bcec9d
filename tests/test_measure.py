import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import measure
import post
from measure import MeasureError

F1 = 61.3e9
PS = 1e-12
NS = 1e-9


def grid(stop, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.04 * PS, 0.12 * PS, int(stop / (0.04 * PS)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def phase_of(time, frequency):
    steps = 0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time)
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(steps)))


def run_post(capsys, *arguments):
    code = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def dbm_of(amplitude):
    return 20 * math.log10(amplitude) + 10


def test_read_table_keeps_all_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time  vbase vout\n0 1 2\n1e-13 3 4\n 2e-13  5  6 \n\n")
    table = measure.read_table(path, ("time", "vout"))
    assert list(table) == ["time", "vbase", "vout"]
    assert table["vbase"].tolist() == [1, 3, 5]
    assert table["time"][-1] == 2e-13


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty"),
        ("0 1 2\n1 2 3\n", "no header"),
        ("time vbase\n0 1\n1 2\n", "missing column vout"),
        ("time vbase vout\n0 1 2\n1 2\n2 3 4\n", "line 3"),
        ("time vbase vout\n0 1 2\n1 2 x\n2 3 4\n", "x is not a number"),
        ("time vbase vout\n0 1 2\n1 nan 3\n2 3 4\n", "nan"),
        ("time vbase vout\n0 1 2\n1 2 3\n1 3 4\n", "time does not increase"),
        ("time vbase vout\n0 1 2\n", "1 samples"),
        ("time vbase vout\n0 1 2\n1 2 3\n2 3", "line 4"),
    ],
)
def test_read_table_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ("time", "vbase", "vout"))


def test_read_table_needs_fifteen_digits(tmp_path):
    # steps after a breakpoint too short for 9 digits, which ngspice can take at each step of the seed source
    time = np.concatenate((np.arange(5) * 0.1 * PS, 0.5 * PS + np.arange(1, 4) * 1e-19)) + 2.2 * NS
    columns = {"time": time, "vbase": np.arange(8.0), "vout": np.arange(8.0)}
    fifteen = tmp_path / "fifteen.dat"
    np.savetxt(fifteen, np.column_stack(list(columns.values())), fmt="%.14e", header="time vbase vout", comments="")
    assert measure.read_table(fifteen, ("time",))["time"] == pytest.approx(time, rel=1e-14, abs=0)
    nine = tmp_path / "nine.dat"
    np.savetxt(nine, np.column_stack(list(columns.values())), fmt="%.8e", header="time vbase vout", comments="")
    with pytest.raises(MeasureError, match="line 8: time does not increase"):
        measure.read_table(nine, ("time",))


def test_crossings_edges():
    time = grid(0.2 * NS)
    wave = np.sin(2 * np.pi * F1 * time)
    rises = measure.crossings(time, wave, 0.0, "rise")
    falls = measure.crossings(time, wave, 0.0, "fall")
    count = math.floor(0.2 * NS * F1)
    assert len(rises) == count
    assert np.allclose(rises, np.arange(1, count + 1) / F1, rtol=0, atol=1e-15)
    assert np.allclose(falls[: count - 1], (np.arange(count - 1) + 0.5) / F1, rtol=0, atol=1e-15)


def test_frequency_in_window():
    time = grid(1.0 * NS)
    frequency = np.where(time < 0.5 * NS, F1, 1.1 * F1)
    wave = 0.4 + 0.3 * np.sin(phase_of(time, frequency))
    assert measure.frequency(time, wave, stop=0.49 * NS) == pytest.approx(F1, rel=1e-6)
    assert measure.frequency(time, wave, start=0.51 * NS) == pytest.approx(1.1 * F1, rel=1e-6)
    with pytest.raises(MeasureError, match="rising crossings"):
        measure.frequency(time, wave, start=0.9 * NS, stop=0.95 * NS)


def test_harmonic_amplitude_two_tones():
    time = grid(1.0 * NS)
    omega = 2 * np.pi * F1 * time
    wave = 0.1 + 0.2 * np.cos(omega + 0.3) + 0.05 * np.sin(2 * omega + 1.0)
    first = measure.harmonic_amplitude(time, wave, F1, 1)
    second = measure.harmonic_amplitude(time, wave, F1, 2)
    assert measure.dbm(first) == pytest.approx(dbm_of(0.2), abs=0.05)
    assert measure.dbm(second) == pytest.approx(dbm_of(0.05), abs=0.05)
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert measure.dbm(1.0, resistance=100.0) == pytest.approx(10 - 10 * math.log10(2), abs=1e-12)


def test_harmonic_amplitude_window_ends_at_stop():
    time = grid(1.0 * NS)
    amplitude = np.where(time < 0.5 * NS, 0.2, 0.4)
    wave = amplitude * np.sin(2 * np.pi * F1 * time)
    assert measure.harmonic_amplitude(time, wave, F1, 1, stop=0.5 * NS) == pytest.approx(0.2, rel=2e-3)
    assert measure.harmonic_amplitude(time, wave, F1, 1, start=0.5 * NS) == pytest.approx(0.4, rel=2e-3)
    with pytest.raises(MeasureError, match="2 whole periods"):
        measure.harmonic_amplitude(time, wave, F1, 1, start=0.5 * NS, stop=0.5 * NS + 2.5 / F1)


def test_phasor_quadrature():
    time = grid(0.5 * NS)
    omega = 2 * np.pi * F1 * time
    ratio = measure.phasor(time, np.sin(omega), F1, 1) / measure.phasor(time, np.cos(omega), F1, 1)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90.0, abs=0.1)


def test_envelope_of_steady_sine():
    time = grid(0.5 * NS)
    middles, swing = measure.envelope(time, 0.7 + 0.3 * np.sin(2 * np.pi * F1 * time), F1)
    assert len(swing) == math.floor(0.5 * NS * F1)
    assert np.allclose(swing, 0.6, atol=1e-3)
    assert middles[0] == pytest.approx(0.5 / F1)
    assert np.allclose(np.diff(middles), 1 / F1)


def test_rise_time_of_known_envelope():
    time = np.linspace(0, 5 * NS, 2001)
    values = 0.3 * (1 - np.exp(-(time - 1 * NS) / (0.4 * NS)))
    values[time < 1 * NS] = 0
    rise = measure.rise_time(time, values, 0.5 * NS, minimum=0.01)
    assert rise == pytest.approx(1 * NS + 0.4 * NS * math.log(10), abs=1 * PS)
    assert measure.rise_time(time, values, 0.5 * NS, fraction=0.5) == pytest.approx(
        1 * NS + 0.4 * NS * math.log(2), abs=1 * PS
    )


def test_rise_time_of_growing_oscillation():
    time = grid(3 * NS)
    growth = 1 / (1 + np.exp(-(time - 1 * NS) / (0.1 * NS)))
    middles, swing = measure.envelope(time, 0.2 * growth * np.sin(2 * np.pi * F1 * time), F1)
    rise = measure.rise_time(middles, swing, 0.1 * NS, minimum=0.01)
    assert rise == pytest.approx(1 * NS + 0.1 * NS * math.log(9), abs=10 * PS)


def test_rise_time_fails():
    time = np.linspace(0, 5 * NS, 200)
    with pytest.raises(MeasureError, match="no oscillation"):
        measure.rise_time(time, np.full(200, 0.005), 0, minimum=0.01)
    with pytest.raises(MeasureError, match="too short"):
        measure.rise_time(time[:12], np.full(12, 0.3), 0, minimum=0.01)


@pytest.mark.parametrize("initial, final", [(0.0, 0.6), (1.2, 0.7)])
def test_settle_time_both_directions(initial, final):
    time = grid(2 * NS)
    delay, constant = 0.2 * NS, 0.15 * NS
    wave = np.where(
        time < delay, initial, final + (initial - final) * np.exp(-np.clip(time - delay, 0, None) / constant)
    )
    settle = measure.settle_time(time, wave, 0.1 * NS)
    assert settle == pytest.approx(delay + constant * math.log(10), abs=0.5 * PS)


def test_settle_time_fails_without_step():
    time = grid(0.5 * NS)
    with pytest.raises(MeasureError, match="does not step"):
        measure.settle_time(time, np.full(len(time), 0.8), 0)


def test_whole_period_average():
    time = grid(0.41 * NS, seed=11)
    wave = 5e-6 + 2e-3 * np.sin(2 * np.pi * F1 * time + 0.7)
    assert measure.whole_period_average(time, wave, F1) == pytest.approx(5e-6, abs=2e-8)
    assert abs(measure.average(time, wave) - 5e-6) > 1e-6
    assert measure.average(time, time, 0.1 * NS, 0.3 * NS) == pytest.approx(0.2 * NS, rel=1e-12)


def test_decay_db():
    time = grid(1 * NS)
    ring = 0.1 * np.exp(-time / (0.25 * NS)) * np.sin(2 * np.pi * 100e9 * time)
    expected = 20 * math.log10(math.e) * 0.75 * NS / (0.25 * NS)
    assert measure.decay_db(time, 0.5 + ring) == pytest.approx(expected, abs=0.1)
    assert measure.decay_db(time, 0.5 + ring[::-1]) < -20


@pytest.mark.parametrize("values", [[1.5, 2.5], [2.5, 1.5]])
def test_worst_both_orders(values):
    low, high = values.index(1.5), values.index(2.5)
    assert measure.worst(values, "min") == (1.5, low)
    assert measure.worst(values, "max") == (2.5, high)


BASE_MEANS_UA = (12.0, 15.0, -3.0, 20.0)


def tran_record(path, amplitude_late=0.15, base_means_ua=BASE_MEANS_UA, start=1.5 * NS, stop=4 * NS):
    time = start + grid(stop - start, seed=2)
    phase = 2 * np.pi * F1 * time + 0.4
    amplitude = np.where(time < (start + stop) / 2, 0.15, amplitude_late)
    vout = amplitude * np.sin(2 * phase + 0.2) + 0.0015 * np.sin(phase)
    columns = {"time": time, "vbase": 0.3 * np.sin(phase), "vout": vout}
    # each base current swings by 2.5 mA at the fundamental and its second harmonic about its mean
    for index, (name, mean) in enumerate(zip(post.BASE_CURRENT_COLUMNS, base_means_ua)):
        columns[name] = 1e-6 * (mean + 2000 * np.sin(phase + index) + 500 * np.cos(2 * phase))
    write_table(path / "tran.dat", columns)


def test_post_tran(tmp_path, capsys):
    tran_record(tmp_path)
    code, figures, _ = run_post(capsys, "tran", tmp_path)
    assert code == 0
    assert figures["f_out_ghz"] == pytest.approx(2 * F1 / 1e9, abs=1e-3)
    assert figures["h2_dbm"] == pytest.approx(dbm_of(0.15), abs=0.05)
    assert figures["h1_rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["drift_db"] < 0.01


@pytest.mark.parametrize(
    "means, lowest",
    [((12.0, 15.0, -3.0, 20.0), -3.0), ((-3.0, 20.0, 12.0, 15.0), -3.0), ((9.0, 5.0, 20.0, 7.0), 5.0), ((7.0, 20.0, 5.0, 9.0), 5.0)],
)
def test_post_tran_base_current(tmp_path, capsys, means, lowest):
    tran_record(tmp_path, base_means_ua=means)
    code, figures, _ = run_post(capsys, "tran", tmp_path)
    assert code == 0
    assert figures["base_current_min_ua"] == pytest.approx(lowest, abs=0.05)


def test_post_tran_fails_without_a_base_current(tmp_path, capsys):
    tran_record(tmp_path)
    table = measure.read_table(tmp_path / "tran.dat", ())
    table.pop("ibase_q2b")
    write_table(tmp_path / "tran.dat", table)
    code, figures, error = run_post(capsys, "tran", tmp_path)
    assert code == 1 and not figures
    assert "missing column ibase_q2b" in error


@pytest.mark.parametrize("start, stop, message", [(1.0 * NS, 4 * NS, "starts at 1 ns"), (1.5 * NS, 3.5 * NS, "ends at 3.5 ns")])
def test_post_tran_fails_outside_its_window(tmp_path, capsys, start, stop, message):
    tran_record(tmp_path, start=start, stop=stop)
    code, figures, error = run_post(capsys, "tran", tmp_path)
    assert code == 1 and not figures
    assert message in error


def test_post_spread_reads_its_own_record(tmp_path, capsys):
    time = 1.5 * NS + grid(1.5 * NS, seed=2)
    phase = 2 * np.pi * F1 * time
    write_table(tmp_path / "tran.dat", {"time": time, "vbase": 0.3 * np.sin(phase), "vout": 0.1 * np.sin(2 * phase)})
    code, figures, _ = run_post(capsys, "spread", tmp_path)
    assert code == 0
    assert figures["f_out_ghz"] == pytest.approx(2 * F1 / 1e9, abs=1e-3)
    assert "base_current_min_ua" not in figures


def test_post_spur_with_drift(tmp_path, capsys):
    tran_record(tmp_path, amplitude_late=0.16)
    code, figures, _ = run_post(capsys, "spur", tmp_path)
    assert code == 0
    assert figures["drift_db"] == pytest.approx(20 * math.log10(0.16 / 0.15), abs=0.02)


def point_record(path, out, amplitude, drift, length=0.4 * NS, seed=3, stop=post.POINT_WINDOW_NS[1] * NS, tail=3e-3):
    elapsed = grid(length, seed)
    time = stop - length + elapsed
    phase = np.pi * out * time
    write_table(
        path,
        {
            "time": time,
            "vbase": 0.3 * np.sin(phase),
            "vout": amplitude * np.sin(2 * phase) + 0.002 * np.sin(phase),
            "itail": tail * (1 + 0.05 * np.sin(2 * phase) + drift * elapsed / length),
        },
    )


def window_drift(drift, out, length=0.4 * NS, window=0.25 * NS):
    # the 5% second-harmonic ripple averages out over whole periods, so the halves of the window differ by the drift alone
    period = 2 / out
    count = math.floor(window / period)
    mean = 1 + drift * (1 - window / 2 / length)
    return 100 * drift * (count - count // 2) * period / length / mean


def band_frequency(code, level):
    return 118.6e9 + 0.75e9 * code + (4.0e9 - 0.1e9 * code) * (level - 0.2)


def band_records(path, codes=range(8), levels=(0.2, 0.7, 1.2), tails=None):
    for code in codes:
        for level in levels:
            name = f"band_c{code}_v{round(level * 1000)}.dat"
            tail = 3e-3 if tails is None else tails(code, level)
            point_record(path / name, band_frequency(code, level), 0.15, 0.001 * (code + 1), seed=code, tail=tail)


@pytest.mark.parametrize("top", [(7, 1.2), (0, 0.2)])
def test_post_band_stripe_current_takes_the_largest_tail(tmp_path, capsys, top):
    band_records(tmp_path, tails=lambda code, level: 40e-3 if (code, level) == top else 1e-3 * (code + level))
    code, figures, _ = run_post(capsys, "band", tmp_path)
    assert code == 0
    # the drift of the record lifts the window mean of the 40 mA point by about a third of a percent
    assert figures["tail_stripe_max_ma"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("nominal, stepped", [(1.5, 1.55), (1.6, 1.55), (1.4, 1.45)])
def test_pushing_steps_inside_the_supply_range(nominal, stepped):
    assert post.stepped_supply(nominal) == pytest.approx(stepped)


def pushing_records(path, first, second, tails=(3e-3, 3e-3)):
    for (supply_mv, frequency), tail in zip((first, second), tails):
        point_record(path / f"band_s{supply_mv}.dat", frequency, 0.15, 0.0, seed=supply_mv, tail=tail)


@pytest.mark.parametrize("sign", [1, -1])
def test_post_pushing(tmp_path, capsys, sign):
    pushing_records(tmp_path, (1500, 122.5e9), (1550, 122.5e9 + sign * 0.1e9), tails=(3e-3, 3.03e-3))
    code, figures, _ = run_post(capsys, "pushing", tmp_path)
    assert code == 0
    assert figures["pushing_ghz_per_v"] == pytest.approx(2.0, abs=0.01)
    assert figures["pushing_signed_ghz_per_v"] == pytest.approx(2.0 * sign, abs=0.01)
    assert figures["tail_pushing_pct_per_v"] == pytest.approx(20.0, abs=0.2)
    assert figures["f_low_supply_ghz"] == pytest.approx(122.5, abs=1e-3)


def test_post_pushing_orders_by_supply_not_by_file(tmp_path, capsys):
    pushing_records(tmp_path, (1600, 122.5e9), (1550, 122.6e9))
    code, figures, _ = run_post(capsys, "pushing", tmp_path)
    assert code == 0
    assert figures["pushing_signed_ghz_per_v"] == pytest.approx(-2.0, abs=0.01)
    assert figures["f_high_supply_ghz"] == pytest.approx(122.5, abs=1e-3)


@pytest.mark.parametrize("names", [["band_s1500.dat"], ["band_s1500.dat", "band_s1550.dat", "band_s1450.dat"], []])
def test_post_pushing_needs_two_supplies(tmp_path, capsys, names):
    for index, name in enumerate(names):
        point_record(tmp_path / name, 122.5e9, 0.15, 0.0, seed=index)
    code, _, error = run_post(capsys, "pushing", tmp_path)
    assert code != 0
    assert "two supplies" in error


def test_post_pushing_fails_on_a_garbled_record(tmp_path, capsys):
    point_record(tmp_path / "band_s1500.dat", 122.5e9, 0.15, 0.0)
    (tmp_path / "band_s1550.dat").write_text("time vbase vout itail\n0 0.1 zero 3e-3\n")
    code, _, error = run_post(capsys, "pushing", tmp_path)
    assert code != 0
    assert "band_s1550.dat" in error


def test_post_band(tmp_path, capsys):
    band_records(tmp_path)
    code, figures, _ = run_post(capsys, "band", tmp_path)
    assert code == 0
    assert figures["f_c3_v200_ghz"] == pytest.approx(120.85, abs=1e-3)
    assert figures["f_c7_v1200_ghz"] == pytest.approx(127.15, abs=1e-3)
    assert figures["f_mid_ghz"] == pytest.approx(123.4, abs=1e-3)
    assert figures["span_min_pct"] == pytest.approx(3.3 / 125.5 * 100, abs=1e-3)
    assert figures["step_max_pct"] == pytest.approx(0.7 / 120.6 * 100, abs=1e-3)
    assert figures["cover_mhz"] == pytest.approx(1150.0, abs=0.5)
    assert figures["code"] == 3
    assert figures["code_margin_mhz"] == pytest.approx(1150.0, abs=0.5)
    assert figures["tail_move_pct"] == pytest.approx(window_drift(0.008, 123.85e9), rel=0.02)


@pytest.mark.parametrize(
    "margins, code",
    [
        ([3000, 2500, 1300, 1224, 800, -200, -900, -1500], 2),
        ([-1500, -900, -200, 800, 1224, 1300, 2500, 3000], 7),
        ([-800, 200, 1100, 900, 400, -300, -700, -1200], 2),
        ([-1200, -700, -300, 400, 900, 1100, 200, -800], 5),
        ([-800, 1225, 1224, 900, 400, -300, -700, -1200], 1),
    ],
)
def test_band_code_is_the_highest_covering_a_drift(margins, code):
    assert post.select_code(margins) == code


def test_post_band_fails_on_missing_code(tmp_path, capsys):
    band_records(tmp_path, codes=range(7))
    code, figures, error = run_post(capsys, "band", tmp_path)
    assert code == 1 and not figures
    assert "band_c7_v200.dat" in error


def test_post_band_fails_on_missing_level(tmp_path, capsys):
    band_records(tmp_path, levels=(0.2, 0.45, 1.2))
    code, figures, error = run_post(capsys, "band", tmp_path)
    assert code == 1 and not figures
    assert "band_c0_v700.dat" in error


def test_post_band_fails_on_a_point_past_its_window(tmp_path, capsys):
    band_records(tmp_path)
    point_record(tmp_path / "band_c2_v700.dat", band_frequency(2, 0.7), 0.15, 0.003, stop=3 * NS)
    code, figures, error = run_post(capsys, "band", tmp_path)
    assert code == 1 and not figures
    assert "band_c2_v700.dat: record ends at 3 ns, not at 2.75 ns" in error


def tuning_records(path, frequencies, drift=0.002):
    for index, frequency in enumerate(frequencies):
        name = f"tuning_v{200 + 100 * index}.dat"
        point_record(path / name, frequency * 1e9, TUNING_AMPLITUDES[index], drift, 0.35 * NS, seed=index)


TUNING_AMPLITUDES = [0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.25, 0.24, 0.23, 0.22]


def test_post_tuning(tmp_path, capsys):
    frequencies = [120.0, 120.5, 121.0, 121.5, 121.8, 122.2, 122.6, 122.9, 123.3, 123.7, 124.0]
    tuning_records(tmp_path, frequencies)
    code, figures, _ = run_post(capsys, "tuning", tmp_path)
    assert code == 0
    low_edge = (dbm_of(0.24) + dbm_of(0.25)) / 2
    assert figures["f_v600_ghz"] == pytest.approx(121.8, abs=1e-3)
    assert figures["p_v800_dbm"] == pytest.approx(dbm_of(0.26), abs=0.05)
    assert figures["rise_min_mhz"] == pytest.approx(300.0, abs=0.5)
    assert figures["kv_ratio"] == pytest.approx(500 / 300, abs=1e-3)
    assert figures["p_min_dbm"] == pytest.approx(low_edge, abs=0.05)
    assert figures["p_var_db"] == pytest.approx(dbm_of(0.26) - low_edge, abs=0.05)
    assert figures["tail_move_pct"] == pytest.approx(window_drift(0.002, 120.0e9, 0.35 * NS), rel=0.02)


def test_post_tuning_not_rising(tmp_path, capsys):
    frequencies = [120.0, 120.6, 121.2, 121.8, 122.4, 122.2, 122.8, 123.4, 124.0, 124.6, 125.2]
    tuning_records(tmp_path, frequencies)
    code, figures, _ = run_post(capsys, "tuning", tmp_path)
    assert code == 0
    assert figures["kv_ratio"] == 1e9
    assert figures["rise_min_mhz"] == pytest.approx(-200.0, abs=0.5)


def test_post_tuning_fails_outside_band(tmp_path, capsys):
    frequencies = [118.0 + 0.3 * index for index in range(11)]
    tuning_records(tmp_path, frequencies)
    code, figures, error = run_post(capsys, "tuning", tmp_path)
    assert code == 1 and not figures
    assert "not 122.0 to 123.0 GHz" in error


def settled_at(time, phase, begin, tolerance=1e-3):
    # the rising crossings of sin(phase), found by inverting the phase rather than by sampling the wave
    turns = np.arange(math.ceil(np.interp(begin, time, phase) / (2 * np.pi)), math.floor(phase[-1] / (2 * np.pi)) + 1)
    edges = np.interp(2 * np.pi * turns, phase, time)
    frequencies = 1 / np.diff(edges)
    final = frequencies[-max(math.ceil(0.1 * len(frequencies)), 5) :].mean()
    outside = np.nonzero(np.abs(frequencies / final - 1) > tolerance)[0]
    return edges[outside[-1] + 1]


def settling_phase(time, pull, constant, start=0.1 * NS):
    after = np.clip(time - start, 0, None)
    return phase_of(time, F1 * (1 + pull * np.exp(-after / constant)))


@pytest.mark.parametrize("pull", [0.05, -0.05])
def test_frequency_settle_time(pull):
    time = grid(3 * NS, seed=10)
    phase = settling_phase(time, pull, 0.2 * NS)
    settle = measure.frequency_settle_time(time, 0.3 * np.sin(phase), 0.1 * NS, 1e-3)
    assert settle == pytest.approx(settled_at(time, phase, 0.1 * NS), abs=0.5 * PS)
    assert settle == pytest.approx(0.1 * NS + 0.2 * NS * math.log(50), abs=1 / F1)


def test_frequency_settle_time_fails():
    time = grid(3 * NS, seed=10)
    chirp = phase_of(time, F1 * (1 + 0.05 * time / (3 * NS)))
    with pytest.raises(MeasureError, match="last period lies outside"):
        measure.frequency_settle_time(time, np.sin(chirp), 0.1 * NS, 1e-3)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        measure.frequency_settle_time(time, np.zeros(len(time)), 0.1 * NS, 1e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.frequency_settle_time(time, np.sin(chirp), -1 * NS, 1e-3)


def startup_time(stop=post.STARTUP_ROWS_NS * NS):
    # the fine grid of the rows' part, then coarser steps to the end of the run
    rows = grid(post.STARTUP_ROWS_NS * NS, seed=4)
    rest = np.arange(rows[-1] + 0.3 * PS, stop, 0.3 * PS)
    return np.concatenate((rows, rest, [stop])) if stop > rows[-1] else rows


def startup_record(path, base=0.25, out=0.12, growth_ns=1.0, name="startup_low.dat", pull=0.0, settle_ns=0.2, stop=None):
    time = startup_time(stop or post.STARTUP_ROWS_NS * NS)
    ramp = np.clip((time - 0.1 * NS) / (0.1 * NS), 0, 1)
    growth = 1 / (1 + np.exp(-(time - growth_ns * NS) / (0.1 * NS)))
    phase = settling_phase(time, pull, settle_ns * NS)
    after = np.clip(time - 0.1 * NS, 0, None)
    write_table(
        path / name,
        {
            "time": time,
            "vdd": 1.2 * ramp,
            "vout": growth * (out * np.sin(2 * phase) + 0.01 * out * np.sin(phase)),
            "vb1": 0.9 + base * growth * np.sin(phase),
            "vb2": 0.9 - base * growth * np.sin(phase),
            "vbias": 0.6 * (1 - np.exp(-after / (0.2 * NS))),
            "gate_tail": 0.7 + 0.5 * np.exp(-after / (0.15 * NS)),
        },
    )
    return time, phase


def test_post_startup(tmp_path, capsys):
    startup_record(tmp_path)
    code, figures, _ = run_post(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["t90_ns"] == pytest.approx(1 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["vbias_t90_ns"] == pytest.approx(0.2 * math.log(10), abs=1e-3)
    assert figures["gate_tail_t90_ns"] == pytest.approx(0.15 * math.log(10), abs=1e-3)
    assert figures["h1_rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["base_phase_error_deg"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(1.0, 1.4), (1.4, 1.0)])
def test_post_startup_takes_the_slower_run(tmp_path, capsys, first, second):
    startup_record(tmp_path, growth_ns=first, name="startup_low.dat")
    startup_record(tmp_path, growth_ns=second, name="startup_high.dat")
    code, figures, _ = run_post(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["t90_ns"] == pytest.approx(1.4 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["t90_ns_low"] == pytest.approx(first + 0.1 * math.log(9) - 0.101, abs=0.015)


SETTLE_STOP = post.SETTLE_RECORD_NS * NS


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_post_settle_takes_the_slower_frequency_settling(tmp_path, capsys, first, second):
    begin = 0.101 * NS
    time, phase = startup_record(tmp_path, name="startup_low.dat", pull=0.05, settle_ns=first, stop=SETTLE_STOP)
    low = settled_at(time, phase, begin) - begin
    time, phase = startup_record(tmp_path, name="startup_high.dat", pull=-0.05, settle_ns=second, stop=SETTLE_STOP)
    high = settled_at(time, phase, begin) - begin
    code, figures, _ = run_post(capsys, "settle", tmp_path)
    assert code == 0
    assert figures["f_settle_ns"] == pytest.approx(max(low, high) / NS, abs=5e-4)
    assert figures["f_settle_ns"] == pytest.approx(0.1 + 0.25 * math.log(50) - 0.101, abs=0.017)
    assert figures["f_settle_ns_low"] == pytest.approx(low / NS, abs=5e-4)
    assert figures["f_settle_ns_high"] == pytest.approx(high / NS, abs=5e-4)


def test_post_settle_fails_while_the_frequency_moves(tmp_path, capsys):
    startup_record(tmp_path, name="startup_low.dat", stop=SETTLE_STOP)
    startup_record(tmp_path, name="startup_high.dat", pull=0.5, settle_ns=60, stop=SETTLE_STOP)
    code, figures, error = run_post(capsys, "settle", tmp_path)
    assert code == 1 and not figures
    assert "startup_high.dat: frequency of vb1 - vb2: the last period lies outside" in error


def test_post_settle_fails_on_a_short_run(tmp_path, capsys):
    startup_record(tmp_path, name="startup_low.dat", stop=SETTLE_STOP)
    startup_record(tmp_path, name="startup_high.dat")
    code, figures, error = run_post(capsys, "settle", tmp_path)
    assert code == 1 and not figures
    assert "startup_high.dat: record ends at 3.5 ns, not at 15 ns" in error


def test_post_settle_fails_without_a_run(tmp_path, capsys):
    startup_record(tmp_path, name="startup_low.dat", stop=SETTLE_STOP)
    code, figures, error = run_post(capsys, "settle", tmp_path)
    assert code == 1 and not figures
    assert "startup_high.dat" in error


def test_post_startup_reads_the_rows_alone(tmp_path, capsys):
    startup_record(tmp_path, name="startup_low.dat", pull=0.05, settle_ns=0.15)
    startup_record(tmp_path, name="startup_kick.dat", growth_ns=1.4, pull=0.5, settle_ns=6)
    code, figures, _ = run_post(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["t90_ns"] == pytest.approx(1.4 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["t90_ns_kick"] == figures["t90_ns"]
    assert "f_settle_ns" not in figures


@pytest.mark.parametrize("name", ["startup_low.dat", "startup_kick.dat"])
def test_post_startup_fails_on_a_run_of_the_settling_length(tmp_path, capsys, name):
    startup_record(tmp_path, name="startup_high.dat")
    startup_record(tmp_path, name=name, stop=SETTLE_STOP)
    code, figures, error = run_post(capsys, "startup", tmp_path)
    assert code == 1 and not figures
    assert f"{name}: record ends at 15 ns, not at 3.5 ns" in error


def test_post_startup_fails_on_an_unknown_run(tmp_path, capsys):
    startup_record(tmp_path, name="startup_low.dat")
    startup_record(tmp_path, name="startup_middle.dat")
    code, figures, error = run_post(capsys, "startup", tmp_path)
    assert code == 1 and not figures
    assert "middle is not a start-up run" in error


def test_post_startup_in_phase_bases(tmp_path, capsys):
    time = startup_time()
    phase = 2 * np.pi * F1 * time
    growth = 1 / (1 + np.exp(-(time - 1 * NS) / (0.1 * NS)))
    write_table(
        tmp_path / "startup_low.dat",
        {
            "time": time,
            "vdd": 1.2 * np.clip((time - 0.1 * NS) / (0.1 * NS), 0, 1),
            "vout": growth * 0.12 * np.sin(phase),
            "vb1": 0.9 + 0.25 * growth * np.sin(phase),
            "vb2": 0.9 + 0.2 * growth * np.sin(phase + 0.1),
        },
    )
    code, figures, _ = run_post(capsys, "startup", tmp_path)
    assert code == 0
    assert figures["base_phase_error_deg"] == pytest.approx(180 - math.degrees(0.1), abs=0.2)
    assert figures["h1_rejection_db"] < -30


@pytest.mark.parametrize("base, out", [(0.002, 0.002), (0.0, 0.0)])
def test_post_startup_fails_without_oscillation(tmp_path, capsys, base, out):
    startup_record(tmp_path, base, out)
    code, figures, error = run_post(capsys, "startup", tmp_path)
    assert code == 1 and not figures
    assert "no oscillation" in error


def test_post_startup_fails_without_files(tmp_path, capsys):
    code, figures, error = run_post(capsys, "startup", tmp_path)
    assert code == 1 and not figures
    assert "no startup_*.dat" in error


PAIR_KICK_STARTS_PS = (10, 510)
PAIR_STOP = 1.01 * NS


def pair_record(path, tail, constants, order=("differential", "common")):
    # each kick rings at 100 GHz in its own mode from the end of its 1 ps shape, and the mode jumps by 1 V while the kick acts
    starts = dict(zip(order, PAIR_KICK_STARTS_PS))
    edges = [start * PS + offset for start in starts.values() for offset in (0, 0.5 * PS, 1 * PS)]
    time = np.union1d(grid(PAIR_STOP, seed=5), edges)
    columns = {"time": time}
    for kind, constant in zip(("differential", "common"), constants):
        start = starts[kind] * PS
        columns[f"{kind}_kick"] = np.interp(time, [start, start + 0.5 * PS, start + PS], [0, 1, 0], left=0, right=0)
        after = np.clip(time - start - PS, 0, None)
        ring = np.where(time >= start + PS, 0.1 * np.exp(-after / constant) * np.sin(2 * np.pi * 100e9 * after + 0.3), 0)
        columns[f"v{kind}"] = 0.5 + ring + columns[f"{kind}_kick"]
    write_table(path / f"pair_{tail}.dat", columns)


def pair_decay_db(constant):
    # the ring falls by exp(-0.75 window / constant) from the first to the last quarter of its window
    return 20 * math.log10(math.e) * 0.75 * 0.499 * NS / constant


def test_post_pair(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    pair_record(tmp_path, "highest", (0.1 * NS, 0.2 * NS))
    code, figures, _ = run_post(capsys, "pair", tmp_path)
    assert code == 0
    assert figures["decay_db_lowest_differential"] == pytest.approx(pair_decay_db(0.125 * NS), abs=0.3)
    assert figures["decay_db_lowest_common"] == pytest.approx(pair_decay_db(0.25 * NS), abs=0.3)
    assert figures["decay_db_highest_differential"] == pytest.approx(pair_decay_db(0.1 * NS), abs=0.3)
    assert figures["decay_db_highest_common"] == pytest.approx(pair_decay_db(0.2 * NS), abs=0.3)
    assert figures["decay_db"] == figures["decay_db_lowest_common"]


def test_post_pair_reads_each_kick_after_its_shape(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS), order=("common", "differential"))
    pair_record(tmp_path, "highest", (0.1 * NS, 0.2 * NS))
    code, figures, _ = run_post(capsys, "pair", tmp_path)
    assert code == 0
    assert figures["decay_db_lowest_differential"] == pytest.approx(pair_decay_db(0.125 * NS), abs=0.3)
    assert figures["decay_db_lowest_common"] == pytest.approx(pair_decay_db(0.25 * NS), abs=0.3)


@pytest.mark.parametrize("lowest, highest, worse", [(0.3, 0.15, "lowest"), (0.15, 0.3, "highest")])
def test_post_pair_takes_the_worse_decay(tmp_path, capsys, lowest, highest, worse):
    pair_record(tmp_path, "lowest", (0.1 * NS, lowest * NS))
    pair_record(tmp_path, "highest", (highest * NS, 0.1 * NS))
    code, figures, _ = run_post(capsys, "pair", tmp_path)
    assert code == 0
    kind = "common" if worse == "lowest" else "differential"
    assert figures["decay_db"] == figures[f"decay_db_{worse}_{kind}"]
    assert figures["decay_db"] == pytest.approx(pair_decay_db(0.3 * NS), abs=0.3)


def test_post_pair_fails_without_a_tail_setting(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    code, figures, error = run_post(capsys, "pair", tmp_path)
    assert code == 1 and not figures
    assert "pair_highest.dat: no such file" in error


def test_post_pair_fails_on_a_garbled_record(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    pair_record(tmp_path, "highest", (0.1 * NS, 0.2 * NS))
    path = tmp_path / "pair_highest.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_post(capsys, "pair", tmp_path)
    assert code == 1 and not figures
    assert "pair_highest.dat line 41" in error and "is not a number" in error


def test_post_pair_fails_without_a_kick_shape(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    table = measure.read_table(tmp_path / "pair_lowest.dat", ("time",))
    del table["common_kick"]
    write_table(tmp_path / "pair_highest.dat", table)
    code, figures, error = run_post(capsys, "pair", tmp_path)
    assert code == 1 and not figures
    assert "pair_highest.dat: missing column common_kick" in error


def test_post_pair_fails_on_a_kick_that_never_acts(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    table = measure.read_table(tmp_path / "pair_lowest.dat", ("time",))
    table["common_kick"] = np.zeros(len(table["time"]))
    write_table(tmp_path / "pair_highest.dat", table)
    code, figures, error = run_post(capsys, "pair", tmp_path)
    assert code == 1 and not figures
    assert "pair_highest.dat: the common kick never acts" in error


def test_post_pair_fails_on_a_kick_at_the_end_of_the_record(tmp_path, capsys):
    pair_record(tmp_path, "lowest", (0.125 * NS, 0.25 * NS))
    table = measure.read_table(tmp_path / "pair_lowest.dat", ("time",))
    table["common_kick"] = np.where(table["time"] > PAIR_STOP - 0.5 * PS, 1.0, 0.0)
    write_table(tmp_path / "pair_highest.dat", table)
    code, figures, error = run_post(capsys, "pair", tmp_path)
    assert code == 1 and not figures
    assert "pair_highest.dat: the common kick leaves no window" in error


def test_cli_directory(tmp_path):
    tran_record(tmp_path)
    script = str(TOOLS / "post.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script, "tran"], capture_output=True, text=True, env=environment)
    assert result.returncode == 0
    assert result.stdout.startswith("f_out_ghz = 122.6")

    environment.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, script, "tran"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    (tmp_path / "tran.dat").write_text("time vbase vout\n0 1 2\n1e-13 2 3\n2e-13 3\n")
    result = subprocess.run([sys.executable, script, "spread", tmp_path], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert "tran.dat line 4" in result.stderr


@pytest.mark.parametrize("quality", [6.0, 12.0])
def test_ring_quality(quality):
    time = grid(0.4 * NS, seed=6)
    ring = np.exp(-np.pi * F1 * time / quality) * np.sin(2 * np.pi * F1 * time)
    found, fundamental = measure.ring_quality(time, ring)
    assert found == pytest.approx(quality, rel=0.03)
    assert fundamental == pytest.approx(F1, rel=5e-3)


def test_ring_quality_fails_on_growth():
    time = grid(0.4 * NS, seed=6)
    ring = np.exp(np.pi * F1 * time / 10) * np.sin(2 * np.pi * F1 * time)
    with pytest.raises(measure.MeasureError):
        measure.ring_quality(time, ring)


@pytest.mark.parametrize("early, late", [([1.0, 1.0], [1.02, 1.02]), ([1.02, 1.02], [1.0, 1.0])])
def test_drift_both_orders(early, late):
    assert measure.drift(early, late) == pytest.approx(0.02 / 1.01, rel=1e-9)


def test_drift_ignores_alternating_jitter():
    assert measure.drift([1.0, 1.01, 1.0], [1.01, 1.0, 1.01]) == pytest.approx(0.01 / 3 / 1.005, rel=1e-9)


def test_period_means_reject_ripple_and_keep_drift():
    time = grid(0.2 * NS, seed=7)
    values = 1e-3 * (1 + 0.1 * np.sin(2 * np.pi * 2 * F1 * time)) + 1e5 * time
    means = measure.period_means(time, values, F1)
    period = 1 / F1
    assert np.diff(means) == pytest.approx(np.full(len(means) - 1, 1e5 * period), rel=0.01)


def tail_record(path, out, amplitude, emitters_ma=(0.15, 0.15), collector_lows_ma=(-0.1, -0.1), columns=None):
    time = grid(0.3 * NS, seed=8)
    phase = np.pi * out * time
    record = {"time": time, "vbase": 0.6 * np.sin(phase), "vout": amplitude * np.sin(2 * phase)}
    # ngspice counts the emitter current into the device, and the displacement current swings it far past its mean
    for index, (emitter, low) in enumerate(zip(emitters_ma, collector_lows_ma)):
        record[f"iemitter{index + 3}"] = 1e-3 * (-emitter + 0.7 * np.sin(phase + index))
        record[f"icollector{index + 3}"] = 1e-3 * (low + 0.4 * (1 + np.sin(phase + index)))
    write_table(path, {name: values for name, values in record.items() if columns is None or name in columns})


def test_post_tail_table(tmp_path, capsys):
    tail_record(tmp_path / "tail_u300.dat", 101.0e9, 0.10, emitters_ma=(0.15, 0.16), collector_lows_ma=(-0.19, -0.05))
    tail_record(tmp_path / "tail_u12000.dat", 125.0e9, 0.20, emitters_ma=(6.1, 5.9), collector_lows_ma=(3.0, 2.5))
    code, figures, _ = run_post(capsys, "tail_table", tmp_path)
    assert code == 0
    assert figures["f_u300_ghz"] == pytest.approx(101.0, abs=0.05)
    assert figures["f_u12000_ghz"] == pytest.approx(125.0, abs=0.05)
    assert figures["h2_u12000_dbm"] - figures["h2_u300_dbm"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures["swing_u300_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["iemitter3_u300_ma"] == pytest.approx(0.15, abs=0.003)
    assert figures["iemitter4_u300_ma"] == pytest.approx(0.16, abs=0.003)
    assert figures["iemitter3_u12000_ma"] == pytest.approx(6.1, abs=0.003)
    assert figures["iemitter4_u12000_ma"] == pytest.approx(5.9, abs=0.003)
    assert figures["icollector_low_u300_ma"] == pytest.approx(-0.19, abs=0.002)
    assert figures["icollector_low_u12000_ma"] == pytest.approx(2.5, abs=0.002)


def test_post_tank_q(tmp_path, capsys):
    time = grid(0.3 * NS, seed=9)
    for current, quality in ((500, 4.0), (16000, 9.0)):
        ring = 0.7 * np.exp(-np.pi * F1 * time / quality) * np.sin(2 * np.pi * F1 * time)
        write_table(tmp_path / f"ring_u{current}.dat", {"time": time, "vring": ring})
    code, figures, _ = run_post(capsys, "tank_q", tmp_path)
    assert code == 0
    assert figures["q_u500"] == pytest.approx(4.0, rel=0.03)
    assert figures["q_u16000"] == pytest.approx(9.0, rel=0.03)


@pytest.mark.parametrize("name", ["tail_ulow.dat", "tail_u0.dat", "tail_u0.5.dat"])
def test_post_tail_table_fails_on_a_bad_name(tmp_path, capsys, name):
    tail_record(tmp_path / "tail_u1000.dat", 105.0e9, 0.1)
    tail_record(tmp_path / name, 105.0e9, 0.1)
    code, figures, error = run_post(capsys, "tail_table", tmp_path)
    assert code == 1 and not figures
    assert "not a whole number of uA" in error


def test_post_tail_table_fails_on_names_in_milliamperes(tmp_path, capsys):
    tail_record(tmp_path / "tail_i3.dat", 105.0e9, 0.1)
    code, figures, error = run_post(capsys, "tail_table", tmp_path)
    assert code == 1 and not figures
    assert "no tail_u*.dat files" in error


def test_post_tail_table_fails_without_a_pair_current(tmp_path, capsys):
    tail_record(tmp_path / "tail_u300.dat", 101.0e9, 0.1, columns=("time", "vbase", "vout", "iemitter3", "iemitter4", "icollector3"))
    code, figures, error = run_post(capsys, "tail_table", tmp_path)
    assert code == 1 and not figures
    assert "missing column icollector4" in error


def test_post_fixed(tmp_path, capsys):
    point_record(tmp_path / "band_c4_v700.dat", 118.3e9, 0.12, 0.004)
    code, figures, _ = run_post(capsys, "fixed", tmp_path)
    assert code == 0
    assert figures["f_out_ghz"] == pytest.approx(118.3, abs=1e-3)
    assert figures["h2_dbm"] == pytest.approx(dbm_of(0.12), abs=0.05)
    # the window holds the last 0.25 ns of a 0.4 ns record whose tail rises by 0.4% over the whole record
    assert figures["itail_ma"] == pytest.approx(3.0 * (1 + 0.004 * (1 - 0.125 / 0.4)), abs=2e-3)
    assert figures["tail_move_pct"] == pytest.approx(window_drift(0.004, 118.3e9), rel=0.02)


def test_post_fixed_reads_code_4_at_700_mv_only(tmp_path, capsys):
    point_record(tmp_path / "band_c3_v700.dat", 118.3e9, 0.12, 0.004)
    point_record(tmp_path / "band_c4_v600.dat", 118.3e9, 0.12, 0.004)
    code, figures, error = run_post(capsys, "fixed", tmp_path)
    assert code == 1 and not figures
    assert "band_c4_v700.dat: no such file" in error


def test_post_fixed_fails_on_a_point_past_its_window(tmp_path, capsys):
    point_record(tmp_path / "band_c4_v700.dat", 118.3e9, 0.12, 0.004, stop=3 * NS)
    code, figures, error = run_post(capsys, "fixed", tmp_path)
    assert code == 1 and not figures
    assert "record ends at 3 ns, not at 2.75 ns" in error


def reference_record(path, unit_residue, scale_residue):
    time = np.linspace(0.5e-9, 20.5e-9, 2001)
    kicked = np.where(time > 1e-9, np.exp(-(time - 1e-9) / 2e-9), 0.0)
    unit = 0.6 + 1e-3 * kicked + unit_residue * np.sin(2 * np.pi * 1e9 * time)
    scale = 0.6 + 1e-3 * kicked + scale_residue * np.sin(2 * np.pi * 1e9 * time)
    itail = 4e-3 * (1 + 1e-2 * kicked)
    return write_table(path / "reference.dat", {"time": time, "unit": unit, "scale": scale, "itail": itail})


def test_post_reference_takes_the_worse_node(tmp_path, capsys):
    # a 1 mV kick against a 10 uV and a 100 uV residue, in both orders
    for unit_residue, scale_residue, worse in ((1e-5, 1e-4, "scale"), (1e-4, 1e-5, "unit")):
        reference_record(tmp_path, unit_residue, scale_residue)
        code, figures, _ = run_post(capsys, "reference", tmp_path)
        assert code == 0
        assert figures["decay_db"] == figures[f"decay_db_{worse}"]
        assert figures["decay_db"] == pytest.approx(20.0, abs=0.3)


def test_post_reference_reads_a_ringing_loop_as_no_decay(tmp_path, capsys):
    time = np.linspace(0.5e-9, 20.5e-9, 2001)
    ring = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    write_table(tmp_path / "reference.dat", {"time": time, "unit": 0.6 + ring, "scale": 0.6 + ring, "itail": 4e-3 + 1e-5 * ring})
    code, figures, _ = run_post(capsys, "reference", tmp_path)
    assert code == 0
    assert abs(figures["decay_db"]) < 0.5


def test_post_reference_fails_on_a_node_that_never_moves(tmp_path, capsys):
    time = np.linspace(0.5e-9, 20.5e-9, 2001)
    ring = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    write_table(tmp_path / "reference.dat", {"time": time, "unit": 0.6 + ring, "scale": 0.6 + ring, "itail": 4e-3 + 0 * time})
    code, figures, error = run_post(capsys, "reference", tmp_path)
    assert code == 1
    assert "itail" in error


def test_post_reference_fails_without_a_column(tmp_path, capsys):
    time = np.linspace(0.5e-9, 20.5e-9, 11)
    write_table(tmp_path / "reference.dat", {"time": time, "unit": 0 * time, "itail": 0 * time})
    code, figures, error = run_post(capsys, "reference", tmp_path)
    assert code == 1
    assert "scale" in error


def capped_growth(time, constant, start, floor=1e-4, final=0.6):
    # exponential growth from floor times the final envelope, clipped at the final envelope
    return final * np.minimum(1.0, floor * np.exp(np.clip(time - start, 0, None) / constant))


@pytest.mark.parametrize("constant", [0.05 * NS, 0.1 * NS])
def test_growth_time_of_an_exponential_envelope(constant):
    time = np.linspace(0, 4 * NS, 4001)
    envelope = capped_growth(time, constant, 0.2 * NS)
    assert measure.growth_time(time, envelope, 0.1 * NS, 0.01, 0.1) == pytest.approx(constant, rel=1e-3)


def test_growth_time_of_a_growing_oscillation():
    # a logistic envelope takes ln 11 time constants from 1% to 10% of its final value
    time = grid(3 * NS, seed=12)
    growth = 1 / (1 + np.exp(-(time - 1 * NS) / (0.1 * NS)))
    middles, swing = measure.envelope(time, 0.4 * growth * np.sin(2 * np.pi * F1 * time), F1)
    found = measure.growth_time(middles, swing, 0.05 * NS, 0.01, 0.1)
    assert found == pytest.approx(0.1 * NS * math.log(11) / math.log(10), rel=0.01)


def test_growth_time_fails():
    time = np.linspace(0, 4 * NS, 4001)
    with pytest.raises(MeasureError, match="starts at 1 of its final value"):
        measure.growth_time(time, np.full(len(time), 0.6), 0.1 * NS, 0.01, 0.1)
    with pytest.raises(MeasureError, match="too short"):
        measure.growth_time(time[::400], capped_growth(time[::400], 0.1 * NS, 0.2 * NS), 0, 0.01, 0.1)
    with pytest.raises(MeasureError, match="no oscillation"):
        measure.growth_time(time, capped_growth(time, 0.1 * NS, 0.2 * NS, final=0.005), 0.1 * NS, 0.01, 0.1, minimum=0.01)
    with pytest.raises(ValueError):
        measure.growth_time(time, capped_growth(time, 0.1 * NS, 0.2 * NS), 0.1 * NS, 0.1, 0.01)


def test_step_error_in_steps_of_the_nearer_code():
    reference = [1.0, 1.2, 1.6, 2.0]
    # 0.01 off at code 1 is 5% of its smaller step (0.2), 0.02 off at code 3 is 5% of its only step (0.4)
    assert measure.step_error(reference, [1.0, 1.21, 1.6, 2.0]) == pytest.approx((0.05, 1))
    assert measure.step_error(reference, [1.0, 1.2, 1.6, 1.98]) == pytest.approx((0.05, 3))
    assert measure.step_error(reference, [1.0, 1.2, 1.58, 2.0]) == pytest.approx((0.05, 2))
    assert measure.step_error(reference, [0.99, 1.2, 1.6, 2.0]) == pytest.approx((0.05, 0))
    assert measure.step_error(reference, reference) == (0.0, 0)


@pytest.mark.parametrize("other, worst", [([1.0, 1.202, 1.6, 2.04], (0.1, 3)), ([1.0, 1.22, 1.6, 2.004], (0.1, 1))])
def test_step_error_takes_the_worse_code_in_both_orders(other, worst):
    assert measure.step_error([1.0, 1.2, 1.6, 2.0], other) == pytest.approx(worst)


@pytest.mark.parametrize(
    "reference, other, message",
    [
        ([1.0, 1.2, 1.6], [1.0, 1.2], "3 reference values against 2"),
        ([1.0], [1.0], "fewer than 2 codes"),
        ([1.0, 1.2, 1.2, 2.0], [1.0, 1.2, 1.2, 2.0], "codes 1 and 2 give the same value"),
        ([1.0, 1.2, 1.6], [1.0, float("nan"), 1.6], "nan"),
    ],
)
def test_step_error_fails(reference, other, message):
    with pytest.raises(MeasureError, match=message):
        measure.step_error(reference, other)


def drift_record(path, late_out=1.0003, late_amplitude=0.15 * 10 ** (0.1 / 20), stop=post.DRIFT_RECORD_NS * NS, late_swing=0.3):
    # fine steps in the two reading windows and coarse ones between them, where nothing is read
    early = 2.2 * NS + grid(0.6 * NS, seed=13)
    late = stop - 0.4 * NS + grid(0.4 * NS, seed=14)
    time = np.concatenate((early, np.arange(early[-1] + 1 * PS, late[0] - 0.5 * PS, 1 * PS), late))
    share = np.clip((time - 3 * NS) / (stop - 0.4 * NS - 3 * NS), 0, 1)
    out = 122.0e9 * (1 + (late_out - 1) * share)
    phase = phase_of(time, out / 2)
    amplitude = 0.15 + (late_amplitude - 0.15) * share
    swing = 0.3 + (late_swing - 0.3) * share
    write_table(
        path / "band_drift.dat",
        {
            "time": time,
            "vbase": swing * np.sin(phase),
            "vout": amplitude * np.sin(2 * phase) + 0.002 * np.sin(phase),
            "itail": 3e-3 * (1 + 0.05 * np.sin(2 * phase) + 0.002 * share),
        },
    )


@pytest.mark.parametrize("late_out, late_amplitude", [(1.0003, 0.15 * 10 ** (0.1 / 20)), (0.9996, 0.15 * 10 ** (-0.3 / 20))])
def test_post_drift(tmp_path, capsys, late_out, late_amplitude):
    drift_record(tmp_path, late_out, late_amplitude)
    code, figures, _ = run_post(capsys, "drift", tmp_path)
    assert code == 0
    assert figures["f_early_ghz"] == pytest.approx(122.0, abs=2e-4)
    assert figures["f_late_ghz"] == pytest.approx(122.0 * late_out, abs=2e-4)
    assert figures["f_drift_pct"] == pytest.approx(100 * (late_out - 1), abs=2e-4)
    assert figures["h2_early_dbm"] == pytest.approx(dbm_of(0.15), abs=0.01)
    assert figures["h2_drift_db"] == pytest.approx(20 * math.log10(late_amplitude / 0.15), abs=0.01)
    assert figures["i_early_ma"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tail_drift_pct"] == pytest.approx(0.2, abs=0.01)


def test_post_drift_fails_on_a_short_run(tmp_path, capsys):
    drift_record(tmp_path, stop=10 * NS)
    code, figures, error = run_post(capsys, "drift", tmp_path)
    assert code == 1 and not figures
    assert "record ends at 10 ns, not at 20 ns" in error


def test_post_drift_fails_when_the_oscillation_dies(tmp_path, capsys):
    drift_record(tmp_path, late_swing=0.01)
    code, figures, error = run_post(capsys, "drift", tmp_path)
    assert code == 1 and not figures
    assert "late window: no oscillation" in error


def pin_records(path, tails_ma, frequencies_ghz=None):
    for pins, tails in tails_ma.items():
        for code, tail in enumerate(tails):
            frequency = (frequencies_ghz or {}).get(pins, [118.0 + code for code in range(8)])[code]
            point_record(path / f"band_c{code}_{pins}.dat", frequency * 1e9, 0.15, 0.0, seed=code)
            table = measure.read_table(path / f"band_c{code}_{pins}.dat", ())
            table["itail"] = table["itail"] / 3e-3 * tail * 1e-3
            write_table(path / f"band_c{code}_{pins}.dat", table)


RAIL_TAILS_MA = [2.0, 2.4, 2.9, 3.5, 4.2, 5.0, 6.0, 7.2]


@pytest.mark.parametrize("code, worse", [(2, 5), (5, 2)])
def test_post_pin_levels(tmp_path, capsys, code, worse):
    logic = list(RAIL_TAILS_MA)
    # 0.01 mA off at one code and 0.005 mA at the other, where the smaller steps are 0.5 mA at code 2 and 0.8 mA at code 5
    logic[code] += 0.01 if code == 2 else -0.01
    logic[worse] += 0.005
    pin_records(tmp_path, {"rail": RAIL_TAILS_MA, "logic": logic})
    status, figures, _ = run_post(capsys, "pin_levels", tmp_path)
    assert status == 0
    assert figures["tail_error_steps"] == pytest.approx(0.01 / {2: 0.5, 5: 0.8}[code], rel=0.01)
    assert figures["tail_error_code"] == code
    assert figures["i_c3_rail_ma"] == pytest.approx(3.5, abs=1e-4)
    assert figures[f"i_c{code}_logic_ma"] == pytest.approx(logic[code], abs=1e-4)
    assert figures["f_c6_logic_ghz"] == pytest.approx(124.0, abs=1e-3)
    assert figures["f_error_steps"] < 1e-3
    assert figures["top_code_rail"] == 7 and figures["top_code_logic"] == 7


def test_post_pin_levels_names_the_largest_code(tmp_path, capsys):
    logic = list(RAIL_TAILS_MA)
    logic[6], logic[7] = 7.3, 7.2
    pin_records(tmp_path, {"rail": RAIL_TAILS_MA, "logic": logic})
    status, figures, _ = run_post(capsys, "pin_levels", tmp_path)
    assert status == 0
    assert figures["top_code_logic"] == 6
    assert figures["top_code_rail"] == 7
    assert figures["tail_error_steps"] == pytest.approx(1.3 / 1.0, rel=0.01)
    assert figures["tail_error_code"] == 6


def test_post_pin_levels_fails_without_a_point(tmp_path, capsys):
    pin_records(tmp_path, {"rail": RAIL_TAILS_MA, "logic": RAIL_TAILS_MA})
    (tmp_path / "band_c4_logic.dat").unlink()
    status, figures, error = run_post(capsys, "pin_levels", tmp_path)
    assert status == 1 and not figures
    assert "band_c4_logic.dat" in error


def seed_records(path, growth_ns):
    for (label, scale), centre in growth_ns.items():
        startup_record(path, growth_ns=centre, name=f"startup_{label}_{scale}.dat")


SEED_GROWTH_NS = {
    (label, scale): centre + {"low": 0.0, "high": 0.1, "kick": 0.05}[label]
    for scale, centre in (("tenth", 1.2), ("product", 1.0), ("tenfold", 0.85))
    for label in ("low", "high", "kick")
}


def test_post_seed(tmp_path, capsys):
    seed_records(tmp_path, SEED_GROWTH_NS)
    code, figures, _ = run_post(capsys, "seed", tmp_path)
    assert code == 0
    # the logistic envelope of startup_record grows with 0.1 ns, read as 0.1 ln 11 / ln 10 between 1% and 10%
    growth = 0.1 * math.log(11) / math.log(10)
    assert figures["growth_ns_low"] == pytest.approx(growth, rel=0.02)
    assert figures["t90_ns_product"] == pytest.approx(1.1 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["t90_ns_tenth"] == pytest.approx(1.3 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["t90_ns_low_tenfold"] == pytest.approx(0.85 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert figures["t90_move_ns_high_tenth"] == pytest.approx(0.2, abs=0.01)
    assert figures["t90_move_ns_kick_tenfold"] == pytest.approx(-0.15, abs=0.01)
    assert figures["move_share_max"] == pytest.approx(0.2 / (growth * math.log(10)), rel=0.05)


def test_post_seed_takes_the_larger_move_either_way(tmp_path, capsys):
    moves = dict(SEED_GROWTH_NS)
    moves["kick", "tenfold"] = 1.05 - 0.3
    seed_records(tmp_path, moves)
    code, figures, _ = run_post(capsys, "seed", tmp_path)
    assert code == 0
    growth = 0.1 * math.log(11) / math.log(10)
    assert figures["t90_move_ns_kick_tenfold"] == pytest.approx(-0.3, abs=0.01)
    assert figures["move_share_max"] == pytest.approx(0.3 / (growth * math.log(10)), rel=0.05)


def test_post_seed_fails_without_a_run(tmp_path, capsys):
    moves = dict(SEED_GROWTH_NS)
    moves.pop(("high", "tenfold"))
    seed_records(tmp_path, moves)
    code, figures, error = run_post(capsys, "seed", tmp_path)
    assert code == 1 and not figures
    assert "startup_high_tenfold.dat" in error


def test_post_seed_leaves_the_frequency_settling_to_startup(tmp_path, capsys):
    seed_records(tmp_path, SEED_GROWTH_NS)
    startup_record(tmp_path, growth_ns=SEED_GROWTH_NS["low", "tenth"], name="startup_low_tenth.dat", pull=0.5, settle_ns=6)
    code, figures, _ = run_post(capsys, "seed", tmp_path)
    assert code == 0
    assert figures["t90_ns_low_tenth"] == pytest.approx(1.2 + 0.1 * math.log(9) - 0.101, abs=0.015)
    assert "f_settle_ns" not in figures
