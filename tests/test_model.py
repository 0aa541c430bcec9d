import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model
import records
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

LAW = model.Law(
    x0=-1.17, x_code=0.16, k1=2.16, k2=0.19, k3=0.022, rho1=0.033, rho2=-0.0008, offset_ma=0.05, floor_ma=0.46, knee_ma=0.02
)
TANK = model.Tank(centre=0.9, frequency=(116.7, 7.4, 1.36, -0.51, -0.27, 0.022, 0.025), power=(-6.2, 2.0, 0.78, -0.03, -0.09, 0.0, 0.0))


def law_sweep(law):
    vtunes = np.round(np.arange(0.2, 1.2001, 0.01), 3)
    codes = np.repeat(np.arange(8), len(vtunes))
    vtunes = np.tile(vtunes, 8)
    return codes, vtunes, model.law_tail(law, codes, vtunes)


def write_law(path, vtune, tail_ma):
    lines = [" v-sweep itail vtail"] + [f" {v:.9e} {i * 1e-3:.9e} 0.7" for v, i in zip(vtune, tail_ma)]
    path.write_text("\n".join(lines) + "\n")


def test_plain_exponential_above_the_floor():
    law = model.Law(x0=0.0, x_code=0.1, k1=1.0, k2=0.0, k3=0.0, rho1=0.0, rho2=0.0, offset_ma=0.0, floor_ma=0.1, knee_ma=0.0)
    assert model.law_tail(law, 3, 0.5) == pytest.approx(np.exp(0.8), rel=1e-12)
    assert model.law_tail(law, 0, -5.0) == pytest.approx(0.1, rel=1e-12)


def test_offset_comes_off_the_exponential():
    law = model.Law(x0=np.log(2.0), x_code=0.0, k1=0.0, k2=0.0, k3=0.0, rho1=0.0, rho2=0.0, offset_ma=0.3, floor_ma=0.01, knee_ma=0.0)
    assert model.law_tail(law, 0, 0.0) == pytest.approx(1.7, rel=1e-9)


def test_converter_compresses():
    law = model.Law(x0=0.0, x_code=0.0, k1=0.0, k2=0.0, k3=0.0, rho1=0.1, rho2=0.0, offset_ma=0.0, floor_ma=0.0, knee_ma=0.0)
    current = model.converter(law, np.log(10.0))
    assert np.log(current) + 0.1 * current == pytest.approx(np.log(10.0), abs=1e-12)
    assert current < 10.0


def test_converter_that_turns_over_fails():
    law = model.Law(x0=0.0, x_code=0.0, k1=0.0, k2=0.0, k3=0.0, rho1=-0.5, rho2=0.0, offset_ma=0.0, floor_ma=0.0, knee_ma=0.0)
    with pytest.raises(MeasureError, match="no single solution"):
        model.converter(law, np.log(10.0))


def test_law_fit_finds_a_known_law():
    codes, vtunes, tails = law_sweep(LAW)
    law, error = model.fit_law(codes, vtunes, tails)
    assert error < 0.005
    assert law.x_code == pytest.approx(LAW.x_code, rel=0.02)
    assert model.law_tail(law, 7, 1.2) == pytest.approx(model.law_tail(LAW, 7, 1.2), rel=0.005)


def test_law_fit_sees_a_halved_code_step():
    codes, vtunes, tails = law_sweep(model.replace(LAW, x_code=LAW.x_code / 2))
    law, _ = model.fit_law(codes, vtunes, tails)
    assert law.x_code == pytest.approx(LAW.x_code / 2, rel=0.05)


def test_law_fit_needs_two_codes_and_positive_tails():
    with pytest.raises(MeasureError, match="two band codes"):
        model.fit_law([0, 0, 0], [0.2, 0.7, 1.2], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="positive"):
        model.fit_law([0, 1, 1], [0.2, 0.7, 1.2], [1.0, -2.0, 3.0])


def test_tank_fit_finds_a_known_tank():
    tails = np.geomspace(0.4, 15.0, 12)
    frequency, power = model.tank_output(TANK, tails)
    tank, error = model.fit_tank(tails, frequency, power)
    assert error < 1e-9
    assert model.tank_output(tank, 3.3)[0] == pytest.approx(model.tank_output(TANK, 3.3)[0], rel=1e-9)
    assert model.tank_output(tank, 3.3)[1] == pytest.approx(model.tank_output(TANK, 3.3)[1], abs=1e-9)


def test_tank_fit_needs_more_points_than_its_degree():
    with pytest.raises(MeasureError, match="more than"):
        model.fit_tank([1, 2, 3], [110, 115, 118], [-7, -6, -5])


def test_tank_grid_spans_the_law_with_margin():
    grid = model.tank_grid(LAW)
    assert len(grid) == model.TANK_POINTS
    assert grid == sorted(grid)
    assert grid[0] == pytest.approx(1000 * model.law_tail(LAW, 0, 0.2) / model.TANK_MARGIN, abs=1)
    assert grid[-1] == pytest.approx(1000 * model.law_tail(LAW, 7, 1.2) * model.TANK_MARGIN, abs=1)


def test_agreement_takes_the_largest_error_in_both_orders():
    assert model.agreement([100.0, 102.0], [100.0, 100.0]) == (pytest.approx(2.0), 1)
    assert model.agreement([98.0, 100.0], [100.0, 100.0]) == (pytest.approx(2.0), 0)
    assert model.agreement([121.0, 122.0], [121.0, 122.0 * 1.001])[0] == pytest.approx(100 * (1 - 1 / 1.001))


def test_agreement_needs_the_same_sweep():
    with pytest.raises(MeasureError, match="different sweeps"):
        model.agreement([100.0], [100.0, 101.0])


def test_law_record_is_read_inside_the_range(tmp_path):
    vtune = np.round(np.arange(0.0, 1.3001, 0.01), 3)
    write_law(tmp_path / "law.dat", vtune, 1 + vtune)
    inside, tail = model.read_law(tmp_path / "law.dat")
    assert inside[0] == pytest.approx(0.2) and inside[-1] == pytest.approx(1.2)
    assert tail[0] == pytest.approx(1.2)


def test_short_law_record_fails(tmp_path):
    vtune = np.round(np.arange(0.0, 0.7001, 0.01), 3)
    write_law(tmp_path / "law.dat", vtune, 1 + vtune)
    with pytest.raises(MeasureError, match="not 0 to 1.3"):
        model.read_law(tmp_path / "law.dat")


def test_garbled_law_record_fails(tmp_path):
    (tmp_path / "law.dat").write_text(" v-sweep itail vtail\n 0.0 1e-3 0.7\n 0.01 x 0.7\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_law(tmp_path / "law.dat")
    with pytest.raises(MeasureError, match="no such file"):
        model.read_law(tmp_path / "missing.dat")


def test_model_outputs_that_are_short_or_not_numbers_fail(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("7 0.2 1.4 113.0 -7.0\n")
    with pytest.raises(MeasureError, match="expected 2 rows"):
        model.read_outputs(path, 2)
    path.write_text("7 0.2 1.4 nan -7.0\n")
    with pytest.raises(MeasureError, match="not finite"):
        model.read_outputs(path, 1)
    with pytest.raises(MeasureError, match="no such file"):
        model.read_outputs(tmp_path / "missing.txt", 1)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@needs_icarus
def test_testbench_runs_the_model_on_the_equations(tmp_path):
    cases = [(7, 0.2), (7, 0.77), (0, 0.0), (3, 1.2)]
    outputs = model.testbench(LAW, TANK, cases, tmp_path)
    for (code, vtune), row in zip(cases, outputs):
        assert row[0] == code
        assert row[2] == pytest.approx(model.law_tail(LAW, code, vtune), rel=1e-9)
        assert row[3] == pytest.approx(model.tank_output(TANK, model.law_tail(LAW, code, vtune))[0], rel=1e-9)
    assert "unknown band code passed" in (tmp_path / "vvp.log").read_text()


@needs_icarus
def test_testbench_fails_on_a_wrong_expected_output(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "tank_output", lambda tank, tail: (2 * np.polynomial.polynomial.polyval(np.log(tail) - tank.centre, tank.frequency), 0.0))
    with pytest.raises(MeasureError, match="vvp failed"):
        model.testbench(LAW, TANK, [(7, 0.7)], tmp_path)


@needs_icarus
@pytest.mark.parametrize("bug", sorted(CASES.glob("model_*.patch")), ids=lambda path: path.stem)
def test_testbench_catches_a_planted_model_bug(tmp_path, monkeypatch, bug):
    copy = tmp_path / "model"
    shutil.copytree(model.MODEL.parent, copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(bug)], check=True)
    monkeypatch.setattr(model, "MODEL", copy / "bowsprit_lo.sv")
    with pytest.raises(MeasureError, match="vvp failed"):
        model.testbench(LAW, TANK, [(7, 0.2), (5, 0.9)], tmp_path / "run")


def test_printed_fit_reads_back(tmp_path, capsys):
    model.print_figures([("law_fit_pct", 0.77), ("code", 7)] + [(name.lower(), value) for name, value in model.parameters(LAW, TANK).items()])
    (tmp_path / "command.log").write_text(capsys.readouterr().out)
    law, tank = model._fitted(tmp_path)
    assert model.astuple(law) == pytest.approx(model.astuple(LAW), rel=1e-8)
    assert tank.centre == pytest.approx(TANK.centre, rel=1e-8)
    assert tank.frequency == pytest.approx(TANK.frequency, rel=1e-8)


def test_fit_without_a_parameter_fails(tmp_path, capsys):
    model.print_figures([(name.lower(), value) for name, value in model.parameters(LAW, TANK).items() if name != "LAW_RHO2"])
    (tmp_path / "command.log").write_text(capsys.readouterr().out)
    with pytest.raises(records.RecordError, match="law_rho2 0 times"):
        model._fitted(tmp_path)


def test_record_says_it_is_generated(tmp_path):
    path = tmp_path / "maps.csv"
    model.write_record(path, ["corner", "code"], [["tt", "7"]])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 tools/model.py maps")
    assert lines[1:] == ["corner,code", "tt,7"]


@pytest.mark.parametrize("path", [model.MODEL, model.TESTBENCH], ids=lambda path: path.name)
def test_defaults_are_the_recorded_tt_fit(path):
    rows = [line.split(",") for line in model.MAP_PARAMETERS.read_text().splitlines() if not line.startswith("#")]
    header, typical = rows[0], next(row for row in rows[1:] if row[:2] == ["tt", "27"])
    text = path.read_text()
    for name, value in zip(header[2:], typical[2:]):
        found = re.findall(rf"parameter real {name.upper()} = ([-+0-9.eE]+)", text)
        assert found == [value], name
