import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns, minimum=2, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (write the file with wr_vecnames set)")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (header has {' '.join(names)})")

    width = len(names)
    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {width}")
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} samples, need at least {minimum}")

    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{path} line {number}: {field} is not a number") from None
        raise
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path} line {number}: value is nan or infinite")

    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path} line {number}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(t, start, stop):
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    return start, stop


def _span(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    first = np.searchsorted(t, start, "left")
    last = np.searchsorted(t, stop, "right")
    if last - first < 2:
        raise MeasureError(f"fewer than 2 samples between {start:.6g} and {stop:.6g} s")
    return t[first:last], v[first:last]


def _mean(t, v):
    return np.trapezoid(v, t) / (t[-1] - t[0])


def average(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, v)
    return float(_mean(np.concatenate(([start], t[inside], [stop])), np.concatenate(([edges[0]], v[inside], [edges[1]]))))


def whole_period_average(t, v, fundamental):
    t = np.asarray(t, dtype=float)
    period = 1.0 / fundamental
    count = math.floor((t[-1] - t[0]) / period + 1e-9)
    if count < 1:
        raise MeasureError("record is shorter than one period")
    return average(t, v, t[-1] - count * period, t[-1])


def crossings(t, v, level, edge):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    index = np.nonzero(found)[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start=None, stop=None, cycles=5):
    t, v = _span(t, v, start, stop)
    times = crossings(t, v, _mean(t, v), "rise")
    if len(times) < cycles + 1:
        raise MeasureError(
            f"{len(times)} rising crossings between {t[0]:.6g} and {t[-1]:.6g} s, need {cycles + 1}"
        )
    return (len(times) - 1) / (times[-1] - times[0])


def phasor(t, v, fundamental, harmonic, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (isinstance(harmonic, (int, np.integer)) and harmonic >= 1):
        raise ValueError(f"harmonic must be a positive integer, not {harmonic}")
    if not fundamental > 0:
        raise MeasureError(f"fundamental {fundamental} Hz is not positive")
    start, stop = _window(t, start, stop)
    period = 1.0 / fundamental
    # Add 1e-9 so that a window of exactly n periods is not rounded down to n - 1.
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 3:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s holds {periods} whole periods, need 3"
        )
    points = 64 * harmonic * periods
    step = periods * period / points
    grid = stop - periods * period + step * np.arange(points)
    samples = np.interp(grid, t, v)
    turns = harmonic * periods * np.arange(points) / points
    return 2.0 * np.dot(samples, np.exp(-2j * np.pi * turns)) / points


def harmonic_amplitude(t, v, fundamental, harmonic, start=None, stop=None):
    return float(abs(phasor(t, v, fundamental, harmonic, start, stop)))


def dbm(amplitude, resistance=50.0):
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} V has no power in dBm")
    return 10.0 * math.log10(amplitude**2 / (2.0 * resistance) / 1e-3)


def envelope(t, v, fundamental):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / fundamental
    count = math.floor((t[-1] - t[0]) / period)
    if count < 1:
        raise MeasureError("record is shorter than one period")
    edges = t[0] + period * np.arange(count + 1)
    index = np.searchsorted(t, edges)
    if (np.diff(index) < 2).any():
        raise MeasureError("fewer than 2 samples in a period")
    head = v[: index[-1]]
    swing = np.maximum.reduceat(head, index[:-1]) - np.minimum.reduceat(head, index[:-1])
    return edges[:-1] + period / 2, swing


def _final(values):
    count = max(math.ceil(0.1 * len(values)), 5)
    return float(np.mean(values[-count:])), count


def rise_time(t, envelope_values, start, fraction=0.9, minimum=0.0):
    t = np.asarray(t, dtype=float)
    values = np.asarray(envelope_values, dtype=float)
    final, count = _final(values)
    if len(values) < 4 * count:
        raise MeasureError(f"envelope has {len(values)} periods, too short to find a final value")
    if not final > minimum:
        raise MeasureError(f"no oscillation, final envelope {final:.4g} is below {minimum:.4g}")
    threshold = fraction * final
    first = np.searchsorted(t, start, "left")
    if first >= len(t):
        raise MeasureError(f"start {start:.6g} s is after the envelope ends")
    below = np.nonzero(values[first:] < threshold)[0]
    if below.size == 0:
        return float(t[first])
    last = first + below[-1]
    if last == len(values) - 1:
        raise MeasureError("envelope ends below its threshold")
    share = (threshold - values[last]) / (values[last + 1] - values[last])
    return float(t[last] + share * (t[last + 1] - t[last]))


def growth_time(t, envelope_values, start, low, high, minimum=0.0):
    # For exponential growth the envelope takes ln(high / low) time constants to rise from one share of its final value to the other.
    if not 0 < low < high < 1:
        raise ValueError(f"shares {low} and {high} must rise between 0 and 1")
    t = np.asarray(t, dtype=float)
    values = np.asarray(envelope_values, dtype=float)
    final, _ = _final(values)
    first = np.searchsorted(t, start, "left")
    if first < len(values) and values[first] >= low * final:
        raise MeasureError(f"envelope starts at {values[first] / final:.3g} of its final value, above {low:.3g}")
    early = rise_time(t, values, start, low, minimum)
    late = rise_time(t, values, start, high, minimum)
    if not late > early:
        raise MeasureError(f"envelope does not rise from {low:.3g} to {high:.3g} of its final value")
    return (late - early) / math.log(high / low)


def settle_time(t, v, start, fraction=0.9):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _window(t, start, None)
    initial = float(np.interp(start, t, v))
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    final = _mean(t[tail], v[tail])
    step = final - initial
    if abs(step) <= 1e-6 * max(abs(initial), abs(final)):
        raise MeasureError(f"node does not step (from {initial:.6g} to {final:.6g})")
    threshold = initial + fraction * step
    first = np.searchsorted(t, start, "left")
    short = (v[first:] < threshold) if step > 0 else (v[first:] > threshold)
    outside = np.nonzero(short)[0]
    if outside.size == 0:
        return float(t[first])
    last = first + outside[-1]
    if last == len(v) - 1:
        raise MeasureError("node ends short of its threshold")
    share = (threshold - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]))


def frequency_settle_time(t, v, start, tolerance):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _window(t, start, None)
    # Cross at the mean over whole periods at the end, because a partial period's offset moves the crossings while the swing grows.
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    rough = crossings(t[tail], v[tail], _mean(t[tail], v[tail]), "rise")
    if len(rough) < 2:
        raise MeasureError(f"{len(rough)} rising crossings in the last tenth of the record, need 2")
    level = average(t, v, rough[0], rough[-1])
    first = np.searchsorted(t, start, "left")
    times = crossings(t[first:], v[first:], level, "rise")
    if len(times) < 21:
        raise MeasureError(f"{len(times)} rising crossings after {start:.6g} s, need 21")
    frequencies = 1.0 / np.diff(times)
    final, count = _final(frequencies)
    if len(frequencies) < 4 * count:
        raise MeasureError(f"{len(frequencies)} periods, too few to find a final frequency")
    outside = np.nonzero(np.abs(frequencies / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == len(frequencies) - 1:
        raise MeasureError(f"the last period lies outside {tolerance:.3g} of the final frequency {final:.6g} Hz")
    # the end of the last period outside the band is the start of the first one that stays inside
    return float(times[outside[-1] + 1])


def drift(early, late):
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.size == 0 or late.size == 0:
        raise MeasureError("no samples for drift")
    reference = float(np.mean(np.concatenate((early, late))))
    if reference == 0:
        raise MeasureError("mean is zero, drift has no reference")
    return float(abs(np.mean(late) - np.mean(early)) / abs(reference))


def period_means(t, v, fundamental, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    period = 1.0 / fundamental
    count = math.floor((stop - start) / period + 1e-9)
    if count < 2:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds {count} whole periods, need 2")
    edges = stop - period * np.arange(count, -1, -1)
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        grid = np.linspace(begin, end, 65)
        means.append(_mean(grid, np.interp(grid, t, v)))
    return np.array(means)


def ring_quality(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    # Cross at the settled level of the last quarter, because the mean of a decaying ring is pulled towards its start.
    settled = t >= stop - (stop - start) / 4
    times = crossings(t[inside], v[inside], _mean(t[settled], v[settled]), "rise")
    if len(times) < 6:
        raise MeasureError(f"{len(times)} rising crossings in the ring-down, need 6")
    fundamental = (len(times) - 1) / (times[-1] - times[0])
    middles, swing = envelope(t[inside], v[inside], fundamental)
    if len(swing) < 4 or (swing <= 0).any():
        raise MeasureError("ring-down envelope is too short or touches zero")
    slope = np.polyfit(middles, np.log(swing), 1)[0]
    if not slope < 0:
        raise MeasureError(f"ring-down does not decay (log slope {slope:.4g} per second)")
    return float(-math.pi * fundamental / slope), float(fundamental)


def decay_db(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    start, stop = _window(t, start, stop)
    quarter = (stop - start) / 4
    head_time, head = _span(t, v, start, start + quarter)
    tail_time, tail = _span(t, v, stop - quarter, stop)
    final = _mean(tail_time, tail)
    kick = float(np.max(np.abs(head - final)))
    residue = float(np.max(np.abs(tail - final)))
    if kick == 0:
        raise MeasureError("node does not move in the first quarter")
    if residue == 0:
        raise MeasureError("node is exactly flat in the last quarter")
    return 20.0 * math.log10(kick / residue)


def step_error(reference, other):
    # largest difference between two runs over the codes, in units of the smaller step from the reference to a neighbouring code
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.ndim != 1:
        raise MeasureError(f"{reference.size} reference values against {other.size} others")
    if reference.size < 2:
        raise MeasureError("fewer than 2 codes, so there is no step")
    steps = np.abs(np.diff(reference))
    if not (steps > 0).all():
        code = int(np.argmin(steps > 0))
        raise MeasureError(f"codes {code} and {code + 1} give the same value, so there is no step")
    nearest = np.minimum(np.append(steps, np.inf), np.insert(steps, 0, np.inf))
    return worst(np.abs(other - reference) / nearest, "max")


def worst(values, kind):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to compare")
    if not np.isfinite(values).all():
        raise MeasureError("value is nan or infinite")
    if kind == "min":
        index = int(np.argmin(values))
    elif kind == "max":
        index = int(np.argmax(values))
    else:
        raise ValueError(f"kind must be min or max, not {kind}")
    return float(values[index]), index
