import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import workers


def test_deck_sets_the_worker_parameter():
    text = workers.deck("band", "code", 5, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".param code=5 tune_mv=200 supply_start=1" in lines
    assert not any(line.startswith(".include ../spice/") for line in lines)
    assert any(line.endswith("benches/fixture.spice") for line in lines)
    assert ".subckt bowsprit_lo vdd vss vtune band0 band1 band2 iref out" in text


def test_deck_fails_without_the_parameter():
    with pytest.raises(workers.WorkerError, match="no .param line"):
        workers.deck("band", "tune_level", 300, "/run/header.spice", "/run/cells.spice")


def test_workers_fail_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(workers.WorkerError, match="SIGNOFF_HEADER"):
        workers.band()
