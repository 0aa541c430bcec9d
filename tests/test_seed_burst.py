import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import seed_burst


def test_committed_burst_is_the_generator_output():
    assert seed_burst.OUTPUT.read_text() == seed_burst.deck()


def test_burst_steps_once_per_picosecond_and_ends_at_zero():
    text = seed_burst.deck()
    points = re.findall(r"(\d+)e-12, (-?\d+(?:\.\d+)?)", text)
    times = [int(time) for time, _ in points]
    assert times == list(range(1, seed_burst.STEPS + 2))
    assert float(points[-1][1]) == 0.0
    values = [float(value) for _, value in points[:-1]]
    # unit gaussian values, so the scale sits on the current source alone
    assert 0.9 < (sum(value * value for value in values) / len(values)) ** 0.5 < 1.1
    assert "{2.2u*seed_scale}" in text
