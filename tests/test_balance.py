import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "colpitts_balance.spice"


def stand_in(base1_ff, base2_ff, collector_ohm=100):
    return f""".param vdd=1.5
.subckt colpitts coll b1 b2 e1 e2 r1 r2 tap vbias dcb vss
cbase1 b1 vss {base1_ff}f
cbase2 b2 vss {base2_ff}f
rcollector coll vss {collector_ohm}
rtap tap vbias 100
remitter1 r1 vss 20
remitter2 r2 vss 20
.ends colpitts
"""


def run_deck(tmp_path, core):
    (tmp_path / "core.spice").write_text(core)
    text = DECK.read_text().replace(".include ../spice/colpitts.spice", ".include core.spice")
    assert ".include core.spice" in text
    (tmp_path / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def test_known_capacitances(tmp_path):
    code, figures, _ = run_deck(tmp_path, stand_in(100, 110))
    assert code == 0
    assert figures["base1_ff"] == pytest.approx(100, rel=0.005)
    assert figures["base2_ff"] == pytest.approx(110, rel=0.005)
    assert figures["base_imbalance_pct"] == pytest.approx(100 * 10 / 105, rel=0.005)


def test_either_base_larger_gives_the_same_figure(tmp_path):
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
    first = run_deck(tmp_path / "first", stand_in(110, 100))
    second = run_deck(tmp_path / "second", stand_in(100, 110))
    assert first[0] == second[0] == 0
    assert first[1]["base_imbalance_pct"] == pytest.approx(second[1]["base_imbalance_pct"], rel=1e-6)
    assert first[1]["base_imbalance_pct"] > 9


def test_equal_bases_read_zero(tmp_path):
    code, figures, _ = run_deck(tmp_path, stand_in(40, 40))
    assert code == 0
    assert figures["base_imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_unbiased_core_fails(tmp_path):
    code, figures, output = run_deck(tmp_path, stand_in(40, 40, collector_ohm="1meg"))
    assert code != 0
    assert "base_imbalance_pct" not in figures
    assert "no collector current" in output


def test_missing_base_capacitance_fails(tmp_path):
    code, figures, output = run_deck(tmp_path, stand_in(0.001, 40))
    assert code != 0
    assert "base_imbalance_pct" not in figures
    assert "no base capacitance" in output
