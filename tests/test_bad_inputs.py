import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bad_inputs
import post
import workers
from bad_inputs import BadInputError
from measure import MeasureError

F1 = 61.3e9
NS = 1e-9
CORE = """.subckt colpitts coll b1 b2 e1 e2 r1 r2 tap vbias dcb vss
xq1a coll b1 e1 vss npn13G2 Nx=4
xq1b coll b1 e1 vss npn13G2 Nx=4
xq2a coll b2 e2 vss npn13G2 Nx=4
xq2b coll b2 e2 vss npn13G2 Nx=4
.ends
"""
STRESS_LOG = "vce_peak_v = 1.62598\nvbe_reverse_v = -0.554599\nstripe_peak_ma = 2.54538\n"


def test_case_list():
    assert list(bad_inputs.CASES) == [
        "recorded", "vtune_zero", "vtune_vdd", "band2_half", "iref_low", "iref_high", "vdd_low", "vdd_high"
    ]
    assert all(len(changes) <= 1 for changes in bad_inputs.CASES.values())


@pytest.mark.parametrize(
    "case, expected",
    [
        ("recorded", (1.4, 1.015, 1.4, 100)),
        ("vtune_zero", (1.4, 0, 1.4, 100)),
        ("vtune_vdd", (1.4, 1.4, 1.4, 100)),
        ("band2_half", (1.4, 1.015, 0.7, 100)),
        ("iref_low", (1.4, 1.015, 1.4, 80)),
        ("iref_high", (1.4, 1.015, 1.4, 120)),
        ("vdd_low", (1.35, 1.015, 1.35, 100)),
        ("vdd_high", (1.65, 1.015, 1.65, 100)),
    ],
)
def test_inputs_of_each_case(case, expected):
    levels = bad_inputs.inputs(case, 1.4, 7, 1015, 100.0)
    assert tuple(levels[name] for name in bad_inputs.INPUTS) == pytest.approx(expected)


@pytest.mark.parametrize("code, band2", [(5, 1.6), (4, 1.6), (3, 0.0), (0, 0.0)])
def test_band2_follows_the_msb_of_the_code(code, band2):
    assert bad_inputs.inputs("recorded", 1.6, code, 449, 100.0)["band2_v"] == band2
    assert bad_inputs.inputs("vdd_low", 1.6, code, 449, 100.0)["band2_v"] == (1.35 if band2 else 0.0)
    assert bad_inputs.inputs("band2_half", 1.6, code, 449, 100.0)["band2_v"] == 0.7


def test_points_write_only_what_the_case_changes():
    points = {}
    for case in bad_inputs.CASES:
        levels = bad_inputs.inputs(case, 1.6, 5, 449, 100.0)
        points[case] = bad_inputs.point(case, levels, 5, 100.0)
    window = workers.window(*post.TRAN_WINDOW_NS)
    for case, point in points.items():
        assert point.parameters["code"] == 5
        assert point.parameters["seed_scale"] == 1
        assert ("vdd" in point.parameters) == case.startswith("vdd_")
        assert point.variables == (window | {"band2_v": 0.7} if case == "band2_half" else window)
    assert [points[case].parameters["tune_mv"] for case in ("recorded", "vtune_zero", "vtune_vdd")] == [449, 0, 1600]
    assert [points[case].parameters["iref_change_ua"] for case in ("recorded", "iref_low", "iref_high")] == [0, -20, 20]
    assert [points[case].parameters["vdd"] for case in ("vdd_low", "vdd_high")] == [1.35, 1.65]


def test_deck_of_each_case(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    for case in bad_inputs.CASES:
        point = bad_inputs.point(case, bad_inputs.inputs(case, 1.4, 7, 1015, 100.0), 7, 100.0)
        lines = workers.deck("bad_inputs", point, "/run/header.spice", str(netlist)).splitlines()
        assert lines.index(".include /run/header.spice") < lines.index(".param " + " ".join(f"{k}={v}" for k, v in point.parameters.items()))
        assert "iref_change vdd iref {iref_change_ua*1e-6}" in lines
        assert "set num_threads=1" in lines
        assert ("set band2_v = 0.7" in lines) == (case == "band2_half")
        assert "wrdata tran.dat vbase vout ibase_q1a ibase_q1b ibase_q2a ibase_q2b" in lines
    assert "vdd=1.65" in [line for line in lines if line.startswith(".param code=")][0].split()


def test_reference_current_from_the_fixture(tmp_path):
    assert bad_inputs.reference_ua() == 100.0
    path = tmp_path / "fixture.spice"
    path.write_text("iref_source vdd iref pwl(0 {80u*supply_start} 10p {80u*supply_start} 60p 80u)\n")
    assert bad_inputs.reference_ua(path) == 80.0


@pytest.mark.parametrize("text", ["iref_source vdd iref 100u\n", "", "iref_source vdd iref pwl(0 0 60p 100u)\n" * 2])
def test_reference_current_fails_on_a_garbled_fixture(tmp_path, text):
    path = tmp_path / "fixture.spice"
    path.write_text(text)
    with pytest.raises(BadInputError, match="iref_source"):
        bad_inputs.reference_ua(path)


def record_time(start_ns=1.5, stop_ns=4.0, step_ps=0.1):
    time = np.arange(start_ns * NS, stop_ns * NS, step_ps * 1e-12)
    return np.append(time, stop_ns * NS)


def test_end_swing_of_a_known_sine():
    time = record_time()
    swing = bad_inputs.end_swing(time, 0.25 * np.sin(2 * np.pi * F1 * time))
    assert swing == pytest.approx(0.5, rel=1e-3)
    assert bad_inputs.holds(swing)


@pytest.mark.parametrize("peak_to_peak, holding", [(0.12, True), (0.08, False), (1.2, True), (0.001, False)])
def test_threshold_on_both_sides(peak_to_peak, holding):
    time = record_time()
    swing = bad_inputs.end_swing(time, peak_to_peak / 2 * np.sin(2 * np.pi * F1 * time))
    assert bad_inputs.holds(swing) == holding


@pytest.mark.parametrize("decay, holding", [(-1, False), (1, True)])
def test_threshold_reads_the_end_of_the_run(decay, holding):
    # a swing of 1 V at one end of the record and 0.02 V at the other
    time = record_time()
    share = (time - time[0]) / (time[-1] - time[0])
    envelope = 0.5 * 0.02 ** (share if decay < 0 else 1 - share)
    assert bad_inputs.holds(bad_inputs.end_swing(time, envelope * np.sin(2 * np.pi * F1 * time))) == holding


def test_end_swing_fails_on_a_short_record():
    time = record_time(stop_ns=3.0)
    with pytest.raises(BadInputError, match="ends at 3 ns"):
        bad_inputs.end_swing(time, np.sin(2 * np.pi * F1 * time))


def write_case(folder, base_amplitude, second_amplitude=0.2, log=STRESS_LOG):
    folder.mkdir()
    time = record_time()
    columns = {
        "time": time,
        "vbase": base_amplitude * np.sin(2 * np.pi * F1 * time),
        "vout": second_amplitude * np.sin(4 * np.pi * F1 * time),
        **{name: np.full_like(time, 5e-6) for name in post.BASE_CURRENT_COLUMNS},
    }
    data = np.column_stack(list(columns.values()))
    np.savetxt(folder / "tran.dat", data, fmt="%.12e", header=" ".join(columns), comments="")
    (folder / "run.log").write_text("Circuit: bowsprit-lo bad_inputs\n" + log)
    return folder


def test_case_figures_of_an_oscillating_run(tmp_path):
    figures = dict(bad_inputs.case_figures(write_case(tmp_path / "case", 0.6)))
    assert figures["oscillating"] == 1
    assert figures["swing_end_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["f_out_ghz"] == pytest.approx(2 * F1 / 1e9, rel=1e-4)
    assert figures["h2_dbm"] == pytest.approx(20 * math.log10(0.2) + 10, abs=0.05)
    assert (figures["vce_peak_v"], figures["vbe_reverse_v"], figures["stripe_peak_ma"]) == (1.62598, -0.554599, 2.54538)


def test_case_figures_of_a_stopped_run(tmp_path):
    figures = dict(bad_inputs.case_figures(write_case(tmp_path / "case", 0.01)))
    assert figures["oscillating"] == 0
    assert "f_out_ghz" not in figures and "h2_dbm" not in figures
    assert figures["vce_peak_v"] == 1.62598


@pytest.mark.parametrize(
    "log, error, message",
    [
        (STRESS_LOG.replace("stripe_peak_ma = 2.54538\n", ""), workers.WorkerError, "prints no stripe_peak_ma"),
        (STRESS_LOG.replace("2.54538", "nan"), workers.WorkerError, "prints no stripe_peak_ma"),
        ("", workers.WorkerError, "prints no vce_peak_v"),
    ],
)
def test_case_figures_fail_on_a_garbled_log(tmp_path, log, error, message):
    with pytest.raises(error, match=message):
        bad_inputs.case_figures(write_case(tmp_path / "case", 0.6, log=log))


def test_case_figures_fail_without_a_record(tmp_path):
    folder = write_case(tmp_path / "case", 0.6)
    (folder / "tran.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        bad_inputs.case_figures(folder)


def corner_values(stopped=(), code=7):
    values = {"code": code}
    for case in bad_inputs.CASES:
        levels = bad_inputs.inputs(case, 1.4, code, 1015, 100.0)
        values |= {f"{case}_{name}": value for name, value in levels.items()}
        values[f"{case}_oscillating"] = 0 if case in stopped else 1
        values[f"{case}_swing_end_v"] = 0.004 if case in stopped else 1.2
        if case not in stopped:
            values[f"{case}_f_out_ghz"] = 122.5
            values[f"{case}_h2_dbm"] = -5.4
        values |= {f"{case}_vce_peak_v": 1.5, f"{case}_vbe_reverse_v": -0.6, f"{case}_stripe_peak_ma": 2.3}
    return values


def test_corner_rows_record_a_stopped_case():
    rows = bad_inputs.corner_rows("slow_cold", corner_values(stopped=("vdd_low",)))
    assert [row[1] for row in rows] == list(bad_inputs.CASES)
    table = {row[1]: dict(zip(bad_inputs.COLUMNS, row)) for row in rows}
    assert table["vdd_low"]["oscillating"] == "no"
    assert table["vdd_low"]["f_out_ghz"] == table["vdd_low"]["h2_dbm"] == ""
    assert table["vdd_low"]["vce_peak_v"] == "1.500"
    assert table["vdd_low"]["vdd_v"] == "1.35"
    assert table["iref_low"]["iref_ua"] == "80"
    assert table["recorded"] == dict(
        zip(
            bad_inputs.COLUMNS,
            ["slow_cold", "recorded", "7", "1.40", "1.015", "1.40", "100", "yes", "1.200", "122.500", "-5.40", "1.500", "-0.600", "2.300"],
        )
    )


def drop(values, name):
    return {key: value for key, value in values.items() if key != name}


@pytest.mark.parametrize(
    "values, message",
    [
        (drop(corner_values(), "vdd_high_vce_peak_v"), "no vce_peak_v for case vdd_high"),
        (drop(corner_values(), "iref_low_f_out_ghz"), "no f_out_ghz for case iref_low"),
        (drop(corner_values(), "band2_half_oscillating"), "band2_half_oscillating at slow_cold is None"),
        (corner_values() | {"vtune_zero_oscillating": 0.5}, "is 0.5, not 0 or 1"),
        (corner_values(stopped=("vtune_zero",)) | {"vtune_zero_f_out_ghz": 100.0}, "prints vtune_zero_f_out_ghz"),
        (drop(corner_values(), "code"), "no whole band code"),
        (corner_values(code=6.5), "no whole band code"),
    ],
)
def test_corner_rows_fail_on_a_garbled_run(values, message):
    with pytest.raises(BadInputError, match=message):
        bad_inputs.corner_rows("slow_cold", values)


def test_read_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 7\nrecorded_vdd_v = 1.4000\n\nrecorded_h2_dbm = -5.4161\n")
    assert bad_inputs.read_log(path) == {"code": 7, "recorded_vdd_v": 1.4, "recorded_h2_dbm": -5.4161}


@pytest.mark.parametrize(
    "text, message",
    [
        ("code = 7\nTraceback (most recent call last):\n", "line 2"),
        ("code = 7\nrecorded_h2_dbm = nan\n", "line 2"),
        ("code = 7\nrecorded_h2_dbm = -5.4x\n", "line 2"),
        ("code = 7\ncode = 7\n", "prints code twice"),
    ],
)
def test_read_log_fails_on_a_garbled_log(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(BadInputError, match=message):
        bad_inputs.read_log(path)


def test_read_log_fails_without_a_log(tmp_path):
    with pytest.raises(BadInputError, match="is missing"):
        bad_inputs.read_log(tmp_path / "command.log")


def fake_signoff(logs, code=0, cpu=True):
    def run(bench, corner, out):
        folder = Path(out) / "spec" / bench / corner
        folder.mkdir(parents=True)
        if corner in logs:
            (folder / "command.log").write_text(logs[corner])
        for case in bad_inputs.CASES:
            (folder / f"{bench}_{case}").mkdir()
            if cpu:
                (folder / f"{bench}_{case}" / "cpu_s").write_text("48.3\n")
        return subprocess.CompletedProcess(["signoff"], code, f"{bench} {corner}: ...\n", "")

    return run


def log_of(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_record_writes_both_corners(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bad_inputs, "FOLDER", tmp_path / "runs")
    logs = {"slow_cold": log_of(corner_values()), "fast_hot": log_of(corner_values(stopped=("vdd_low",), code=5))}
    path = tmp_path / "bad_inputs.csv"
    bad_inputs.record(run_signoff=fake_signoff(logs), path=path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 tools/bad_inputs.py record")
    table = list(csv.reader(lines[1:]))
    assert table[0] == list(bad_inputs.COLUMNS)
    assert [(row[0], row[1]) for row in table[1:]] == [(corner, case) for corner in ("slow_cold", "fast_hot") for case in bad_inputs.CASES]
    stopped = table[1 + len(bad_inputs.CASES) + list(bad_inputs.CASES).index("vdd_low")]
    assert stopped[:3] == ["fast_hot", "vdd_low", "5"] and stopped[7] == "no"
    assert "recorded 48.3 s" in capsys.readouterr().out


@pytest.mark.parametrize(
    "logs, code, cpu, message",
    [
        ({"slow_cold": log_of(corner_values())}, 0, True, "command.log is missing"),
        ({"slow_cold": log_of(corner_values()), "fast_hot": log_of(corner_values())}, 1, True, "failed"),
        ({"slow_cold": log_of(corner_values()), "fast_hot": "bad_inputs.py bench: ngspice failed\n"}, 0, True, "not a figure"),
        ({"slow_cold": log_of(corner_values()), "fast_hot": log_of(corner_values())}, 0, False, "holds no CPU time"),
    ],
)
def test_record_fails_on_a_missing_or_failed_run(tmp_path, monkeypatch, logs, code, cpu, message):
    monkeypatch.setattr(bad_inputs, "FOLDER", tmp_path / "runs")
    path = tmp_path / "bad_inputs.csv"
    with pytest.raises(BadInputError, match=message):
        bad_inputs.record(run_signoff=fake_signoff(logs, code, cpu), path=path)
    assert not path.exists()
