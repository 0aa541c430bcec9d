import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

BAND_CODES = 8
CENTRE_CODE = 4
VTUNE_LOW_MV = 200
VTUNE_CENTRE_MV = 700
VTUNE_HIGH_MV = 1200
BAND_LEVELS_MV = (VTUNE_LOW_MV, VTUNE_CENTRE_MV, VTUNE_HIGH_MV)
TUNING_STEP_MV = 100
TUNING_LEVELS_MV = tuple(range(VTUNE_LOW_MV, VTUNE_HIGH_MV + 1, TUNING_STEP_MV))
# the single point of the fixed bench, run on the band deck
FIXED_LABEL = f"c{CENTRE_CODE}_v{VTUNE_CENTRE_MV}"
# start-up runs at both ends of vtune, and once more at the low end with a common-mode kick
STARTUP_RUNS = {"low": (VTUNE_LOW_MV, 0), "high": (VTUNE_HIGH_MV, 0), "kick": (VTUNE_LOW_MV, 1)}
BAND_LOW_HZ = 122.0e9
BAND_HIGH_HZ = 123.0e9

# reading windows
# From its operating point the tail holds within 0.1% from 2.5 ns at the lowest current (an 8 ns run of code 0 at 0.2 V, tt), so band and tuning read from there.
# tran starts from the operating point too and reads after growth from the seed and bias settling.
POINT_WINDOW_NS = (2.5, 2.75)
TRAN_WINDOW_NS = (1.5, 4.0)
# Band and tuning records start 0.3 ns before their window, so that the window lies inside the record.
POINT_RECORD_START_NS = 2.2
# Start-up rows read the first 3.5 ns. The frequency keeps drifting by about 0.1% at 5 ns as the devices heat, so the run goes on to 15 ns for its settling.
STARTUP_ROWS_NS = 3.5
STARTUP_RECORD_NS = 15.0
# ngspice ends a record within a step of its stop time
RECORD_TOLERANCE_NS = 1e-4

POINT_COLUMNS = ("time", "vbase", "vout", "itail")
TRAN_COLUMNS = ("time", "vbase", "vout")
BASE_CURRENT_COLUMNS = ("ibase_q1a", "ibase_q1b", "ibase_q2a", "ibase_q2b")
STARTUP_COLUMNS = ("time", "vdd", "vout", "vb1", "vb2")
PAIR_CURRENT_COLUMNS = ("iemitter3", "iemitter4", "icollector3", "icollector4")
FREQUENCY_TOLERANCE = 1e-3
# Print this kv ratio when the tuning curve does not rise at every step, so a limit check fails instead of the run.
KV_RATIO_NOT_RISING = 1e9
MINIMUM_SWING_V = 0.01
MINIMUM_BASE_SWING_V = 0.1


def _ghz(hertz):
    return hertz / 1e9


def _mhz(hertz):
    return hertz / 1e6


def _ends_at(path, time, stop_ns):
    if abs(time[-1] * 1e9 - stop_ns) > RECORD_TOLERANCE_NS:
        raise MeasureError(f"{path.name}: record ends at {time[-1] * 1e9:.6g} ns, not at {stop_ns:.6g} ns")


def _point(directory, name):
    path = directory / name
    table = measure.read_table(path, POINT_COLUMNS)
    time = table["time"]
    first_ns, last_ns = POINT_WINDOW_NS
    _ends_at(path, time, last_ns)
    stop = time[-1]
    start = stop - (last_ns - first_ns) * 1e-9
    try:
        inside = time >= start
        _oscillating(time[inside], table["vbase"][inside])
        fundamental = measure.frequency(time, table["vbase"], start, stop)
        second = measure.harmonic_amplitude(time, table["vout"], fundamental, 2, start, stop)
        move = _tail_move(table, fundamental, start, stop)
        tail = float(np.mean(measure.period_means(time, table["itail"], fundamental, start, stop)))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    return 2 * fundamental, measure.dbm(second), move, tail


def _tail_move(table, fundamental, start, stop):
    # Average over whole periods first, because the tail carries the second harmonic of the pair's emitters.
    # Compare the two halves of the window, because the start-up noise source jitters single periods.
    means = measure.period_means(table["time"], table["itail"], fundamental, start, stop)
    half = len(means) // 2
    return 100.0 * measure.drift(means[:half], means[len(means) - half :])


def _oscillating(time, vbase):
    swing = float(np.max(vbase) - np.min(vbase))
    if swing < MINIMUM_BASE_SWING_V:
        raise MeasureError(f"no oscillation, vbase swings {swing:.4g} V peak to peak")


def _base_current(table, fundamental):
    # Average over whole periods, because the base current swings by milliamperes about a mean of microamperes.
    # ngspice counts a terminal current positive into the device, so a negative mean is base current driven out by avalanche.
    means = [measure.whole_period_average(table["time"], table[name], fundamental) * 1e6 for name in BASE_CURRENT_COLUMNS]
    return measure.worst(means, "min")[0]


def _harmonics(table):
    time, vout = table["time"], table["vout"]
    _oscillating(time, table["vbase"])
    try:
        fundamental = measure.frequency(time, table["vbase"])
    except MeasureError as error:
        raise MeasureError(f"vbase: {error}") from None
    first = measure.dbm(measure.harmonic_amplitude(time, vout, fundamental, 1))
    second = measure.dbm(measure.harmonic_amplitude(time, vout, fundamental, 2))
    middle = (time[0] + time[-1]) / 2
    early = measure.dbm(measure.harmonic_amplitude(time, vout, fundamental, 2, stop=middle))
    late = measure.dbm(measure.harmonic_amplitude(time, vout, fundamental, 2, start=middle))
    return fundamental, [
        ("f_out_ghz", _ghz(2 * fundamental)),
        ("h2_dbm", second),
        ("h1_rejection_db", second - first),
        ("drift_db", abs(late - early)),
    ]


def tran(directory):
    path = directory / "tran.dat"
    table = measure.read_table(path, TRAN_COLUMNS + BASE_CURRENT_COLUMNS)
    time = table["time"]
    first_ns, last_ns = TRAN_WINDOW_NS
    if abs(time[0] * 1e9 - first_ns) > RECORD_TOLERANCE_NS:
        raise MeasureError(f"{path.name}: record starts at {time[0] * 1e9:.6g} ns, not at {first_ns:.6g} ns")
    _ends_at(path, time, last_ns)
    fundamental, figures = _harmonics(table)
    return figures + [("base_current_min_ua", _base_current(table, fundamental))]


def spread(directory):
    return _harmonics(measure.read_table(directory / "tran.dat", TRAN_COLUMNS))[1]


def band(directory):
    out = {}
    tails = {}
    moves = []
    for code in range(BAND_CODES):
        for level_mv in BAND_LEVELS_MV:
            frequency, _, move, tail = _point(directory, f"band_c{code}_v{level_mv}.dat")
            out[code, level_mv] = frequency
            tails[code, level_mv] = tail
            moves.append(move)

    low, middle, high = BAND_LEVELS_MV
    spans = [(out[code, high] - out[code, low]) / out[code, middle] * 100 for code in range(BAND_CODES)]
    steps = [
        abs(out[code + 1, middle] - out[code, middle]) / out[code, middle] * 100
        for code in range(BAND_CODES - 1)
    ]
    margins = [
        min(_mhz(BAND_LOW_HZ - out[code, low]), _mhz(out[code, high] - BAND_HIGH_HZ))
        for code in range(BAND_CODES)
    ]
    cover, best = measure.worst(margins, "max")
    figures = [
        ("span_min_pct", measure.worst(spans, "min")[0]),
        ("step_max_pct", measure.worst(steps, "max")[0]),
        ("cover_mhz", cover),
        ("code", best),
        ("f_mid_ghz", _ghz(out[CENTRE_CODE, middle])),
        ("tail_move_pct", measure.worst(moves, "max")[0]),
    ]
    for code in range(BAND_CODES):
        for level_mv in BAND_LEVELS_MV:
            figures.append((f"f_c{code}_v{level_mv}_ghz", _ghz(out[code, level_mv])))
            figures.append((f"i_c{code}_v{level_mv}_ma", tails[code, level_mv] * 1e3))
    return figures


def fixed(directory):
    frequency, power, move, tail = _point(directory, f"band_{FIXED_LABEL}.dat")
    return [
        ("f_out_ghz", _ghz(frequency)),
        ("h2_dbm", power),
        ("itail_ma", tail * 1e3),
        ("tail_move_pct", move),
    ]


def _band_powers(out, power):
    inside = [p for f, p in zip(out, power) if BAND_LOW_HZ <= f <= BAND_HIGH_HZ]
    for index in range(len(out) - 1):
        for edge in (BAND_LOW_HZ, BAND_HIGH_HZ):
            below, above = out[index] - edge, out[index + 1] - edge
            if below * above < 0:
                share = below / (below - above)
                inside.append(power[index] + share * (power[index + 1] - power[index]))
    return inside


def tuning(directory):
    out, power, moves = [], [], []
    for level_mv in TUNING_LEVELS_MV:
        frequency, level_power, move, _ = _point(directory, f"tuning_v{level_mv}.dat")
        out.append(frequency)
        power.append(level_power)
        moves.append(move)

    if min(out) > BAND_LOW_HZ or max(out) < BAND_HIGH_HZ:
        raise MeasureError(
            f"tuning covers {_ghz(min(out)):.4f} to {_ghz(max(out)):.4f} GHz, "
            f"not {_ghz(BAND_LOW_HZ):.1f} to {_ghz(BAND_HIGH_HZ):.1f} GHz"
        )
    rises = np.diff(out)
    gains = rises / (TUNING_STEP_MV / 1000)
    if (gains <= 0).any():
        ratio = KV_RATIO_NOT_RISING
    else:
        ratio = gains.max() / gains.min()
    inside = _band_powers(out, power)
    figures = [
        ("rise_min_mhz", _mhz(measure.worst(rises, "min")[0])),
        ("kv_ratio", ratio),
        ("p_min_dbm", min(inside)),
        ("p_var_db", max(inside) - min(inside)),
        ("tail_move_pct", measure.worst(moves, "max")[0]),
    ]
    for level_mv, frequency_hz, level_power in zip(TUNING_LEVELS_MV, out, power):
        figures.append((f"f_v{level_mv}_ghz", _ghz(frequency_hz)))
        figures.append((f"p_v{level_mv}_dbm", level_power))
    return figures


def _startup_record(path):
    record = measure.read_table(path, STARTUP_COLUMNS)
    _ends_at(path, record["time"], STARTUP_RECORD_NS)
    # the rows read the first part of the record, and only the frequency settling reads all of it
    early = record["time"] <= STARTUP_ROWS_NS * 1e-9 * (1 + 1e-12)
    table = {name: values[early] for name, values in record.items()}
    time, vdd, vout = table["time"], table["vdd"], table["vout"]
    supply = vdd[-1]
    if not supply > 0:
        raise MeasureError(f"vdd ends at {supply:.4g} V")
    if vdd[0] > 0.01 * supply:
        begin = time[0]
    else:
        begin = measure.crossings(time, vdd, 0.01 * supply, "rise")[0]

    tail = time[-1] - 0.2 * (time[-1] - time[0])
    try:
        fundamental = measure.frequency(time, table["vb1"] - table["vb2"], start=tail)
    except MeasureError as error:
        raise MeasureError(f"no oscillation on vb1 - vb2 ({error})") from None
    middles, swing = measure.envelope(time, vout, fundamental)
    try:
        rise = measure.rise_time(middles, swing, begin, 0.9, minimum=MINIMUM_SWING_V)
    except MeasureError as error:
        raise MeasureError(f"vout: {error}") from None

    first = measure.harmonic_amplitude(time, vout, fundamental, 1, start=tail)
    second = measure.harmonic_amplitude(time, vout, fundamental, 2, start=tail)
    base1 = measure.phasor(time, table["vb1"], fundamental, 1, start=tail)
    base2 = measure.phasor(time, table["vb2"], fundamental, 1, start=tail)
    if base1 == 0 or base2 == 0:
        raise MeasureError("vb1 or vb2 has no component at the fundamental")
    phase = math.degrees(np.angle(base1 / base2)) % 360.0

    try:
        settle = measure.frequency_settle_time(record["time"], record["vb1"] - record["vb2"], begin, FREQUENCY_TOLERANCE)
    except MeasureError as error:
        raise MeasureError(f"frequency of vb1 - vb2: {error}") from None

    figures = {
        "t90_ns": (rise - begin) * 1e9,
        "f_settle_ns": (settle - begin) * 1e9,
        "h1_rejection_db": measure.dbm(second) - measure.dbm(first),
        "base_phase_error_deg": abs(phase - 180.0),
    }
    for name in table:
        if name not in STARTUP_COLUMNS:
            try:
                settle = measure.settle_time(time, table[name], begin, 0.9)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            figures[f"{name}_t90_ns"] = (settle - begin) * 1e9
    return figures


def startup(directory):
    paths = sorted(directory.glob("startup_*.dat"))
    if not paths:
        raise MeasureError(f"no startup_*.dat files in {directory}")
    records = {}
    for path in paths:
        try:
            records[path.stem[len("startup_"):]] = _startup_record(path)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    names = list(next(iter(records.values())))
    figures = []
    for name in names:
        kind = "min" if name == "h1_rejection_db" else "max"
        values = []
        for label, record in records.items():
            if name not in record:
                raise MeasureError(f"startup_{label}.dat has no {name}")
            values.append(record[name])
        figures.append((name, measure.worst(values, kind)[0]))
    for label, record in records.items():
        figures.append((f"t90_ns_{label}", record["t90_ns"]))
    return figures


def pair(directory):
    paths = sorted(directory.glob("pair_*.dat"))
    if not paths:
        raise MeasureError(f"no pair_*.dat files in {directory}")
    figures = []
    decays = []
    for path in paths:
        table = measure.read_table(path, ("time", "vkick"))
        try:
            decay = measure.decay_db(table["time"], table["vkick"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        decays.append(decay)
        figures.append((f"decay_db_{path.stem[len('pair_'):]}", decay))
    return [("decay_db", measure.worst(decays, "min")[0])] + figures


def _current_files(directory, prefix):
    # tail currents are named in whole microamperes, so that currents under 1 mA have names too
    found = []
    for path in directory.glob(f"{prefix}_u*.dat"):
        label = path.stem[len(prefix) + 2:]
        if not label.isdigit() or int(label) == 0:
            raise MeasureError(f"{path.name}: the tail current in the name is not a whole number of uA")
        found.append((int(label), path))
    if not found:
        raise MeasureError(f"no {prefix}_u*.dat files in {directory}")
    return sorted(found)


def tail_table(directory):
    figures = []
    for current, path in _current_files(directory, "tail"):
        table = measure.read_table(path, ("time", "vbase", "vout") + PAIR_CURRENT_COLUMNS)
        time, vbase = table["time"], table["vbase"]
        try:
            _oscillating(time, vbase)
            fundamental = measure.frequency(time, vbase)
            second = measure.harmonic_amplitude(time, table["vout"], fundamental, 2)
            # ngspice counts a terminal current positive into the device, so the emitter current is negated
            emitters = [-measure.whole_period_average(time, table[name], fundamental) for name in ("iemitter3", "iemitter4")]
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        collector_low = measure.worst([np.min(table["icollector3"]), np.min(table["icollector4"])], "min")[0]
        figures.append((f"f_u{current}_ghz", _ghz(2 * fundamental)))
        figures.append((f"h2_u{current}_dbm", measure.dbm(second)))
        figures.append((f"swing_u{current}_v", float(np.max(vbase) - np.min(vbase))))
        figures.append((f"iemitter3_u{current}_ma", emitters[0] * 1e3))
        figures.append((f"iemitter4_u{current}_ma", emitters[1] * 1e3))
        figures.append((f"icollector_low_u{current}_ma", collector_low * 1e3))
    return figures


def tank_q(directory):
    figures = []
    for current, path in _current_files(directory, "ring"):
        table = measure.read_table(path, ("time", "vring"))
        try:
            quality, _ = measure.ring_quality(table["time"], table["vring"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        figures.append((f"q_u{current}", quality))
    return figures


def reference(directory):
    table = measure.read_table(directory / "reference.dat", ("time", "unit", "scale", "itail"))
    decays = []
    for name in ("unit", "scale", "itail"):
        try:
            decays.append(measure.decay_db(table["time"], table[name]))
        except MeasureError as error:
            raise MeasureError(f"reference.dat {name}: {error}") from None
    figures = [("decay_db", measure.worst(decays, "min")[0])]
    return figures + [(f"decay_db_{name}", value) for name, value in zip(("unit", "scale", "itail"), decays)]


BENCHES = {
    "tran": tran,
    "spur": tran,
    "reference": reference,
    "band": band,
    "fixed": fixed,
    "tuning": tuning,
    "startup": startup,
    "pair": pair,
    "spread": spread,
    "tail_table": tail_table,
    "tank_q": tank_q,
}


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def print_figures(found):
    for name, value in found:
        print(f"{name} = {_format(value)}")


def figures(bench, directory):
    found = BENCHES[bench](Path(directory))
    for name, value in found:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="post.py", description="Turn bench waveform files into figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("directory", nargs="?", help="directory holding the waveform files (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    directory = options.directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("post.py: give a directory or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        found = figures(options.bench, directory)
    except MeasureError as error:
        print(f"post.py {options.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
