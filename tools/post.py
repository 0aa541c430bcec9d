import argparse
import math
import os
import re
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
# the settle runs of make recorded repeat the low and high runs for the settling of the frequency
SETTLE_RUNS = ("low", "high")
BAND_LOW_HZ = 122.0e9
BAND_HIGH_HZ = 123.0e9
# The recorded code is the highest whose margin covers a 1% drift of the output, because the higher codes run the tail where the tank moves most evenly with current. With no such code it is the code of the largest margin.
DRIFT_MARGIN_MHZ = 1225

# fixture settings
# Every bench runs the product's seed with the band pins at vdd and 0. The recorded runs of make recorded scale the seed and drive the pins at the specified logic levels.
SEED_SCALES = {"tenth": 0.1, "product": 1, "tenfold": 10}
PIN_LEVELS = {"rail": ("{vdd}", 0), "logic": (1.08, 0.2)}

# reading windows
# From its operating point the tail holds within 0.1% from 2.5 ns at the lowest current (an 8 ns run of code 0 at 0.2 V, tt), so band and tuning read from there.
# tran starts from the operating point too and reads after growth from the seed and bias settling.
POINT_WINDOW_NS = (2.5, 2.75)
TRAN_WINDOW_NS = (1.5, 4.0)
# Band and tuning records start 0.3 ns before their window, so that the window lies inside the record.
POINT_RECORD_START_NS = 2.2
# Start-up runs end with their rows at 3.5 ns. The frequency keeps drifting by about 0.1% at 5 ns as the devices heat, so the settle runs go on to 15 ns.
STARTUP_ROWS_NS = 3.5
SETTLE_RECORD_NS = 15.0
# The drift run reads the band window and the same width at the end of its record.
DRIFT_RECORD_NS = 20.0
# growth of the base swing is timed between these shares of its final value, where it is still exponential
GROWTH_SHARES = (0.01, 0.1)
# ngspice ends a record within a step of its stop time
RECORD_TOLERANCE_NS = 1e-4

# the specification's supply range, and the step of the pushing bench inside it
SUPPLY_RANGE_V = (1.4, 1.6)
PUSHING_STEP_V = 0.05
PUSHING_FILE = re.compile(r"band_s(\d+)\.dat$")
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
# two npn13G2 of Nx=10 in spice/tuning_pair.spice share the tail
PAIR_STRIPES = 20


def _ghz(hertz):
    return hertz / 1e9


def _mhz(hertz):
    return hertz / 1e6


def _ends_at(path, time, stop_ns):
    if abs(time[-1] * 1e9 - stop_ns) > RECORD_TOLERANCE_NS:
        raise MeasureError(f"{path.name}: record ends at {time[-1] * 1e9:.6g} ns, not at {stop_ns:.6g} ns")


def _reading(table, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    _oscillating(time[inside], table["vbase"][inside])
    fundamental = measure.frequency(time, table["vbase"], start, stop)
    second = measure.harmonic_amplitude(time, table["vout"], fundamental, 2, start, stop)
    # Average the tail over whole periods, because it carries the second harmonic of the pair's emitters.
    tails = measure.period_means(time, table["itail"], fundamental, start, stop)
    return fundamental, second, tails


def _point(directory, name):
    path = directory / name
    table = measure.read_table(path, POINT_COLUMNS)
    time = table["time"]
    first_ns, last_ns = POINT_WINDOW_NS
    _ends_at(path, time, last_ns)
    stop = time[-1]
    start = stop - (last_ns - first_ns) * 1e-9
    try:
        fundamental, second, tails = _reading(table, start, stop)
        move = _tail_move(tails)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    return 2 * fundamental, measure.dbm(second), move, float(np.mean(tails))


def _tail_move(means):
    # Compare the two halves of the window, because the start-up noise source jitters single periods.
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


def select_code(margins):
    covering = [code for code, margin in enumerate(margins) if margin >= DRIFT_MARGIN_MHZ]
    if covering:
        return max(covering)
    return measure.worst(margins, "max")[1]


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
    cover, _ = measure.worst(margins, "max")
    selected = select_code(margins)
    figures = [
        ("span_min_pct", measure.worst(spans, "min")[0]),
        ("step_max_pct", measure.worst(steps, "max")[0]),
        ("cover_mhz", cover),
        ("code", selected),
        ("code_margin_mhz", margins[selected]),
        ("f_mid_ghz", _ghz(out[CENTRE_CODE, middle])),
        ("tail_move_pct", measure.worst(moves, "max")[0]),
        ("tail_stripe_max_ma", measure.worst(list(tails.values()), "max")[0] * 1e3 / PAIR_STRIPES),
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


def stepped_supply(nominal):
    # step up from the corner's supply unless that leaves the specification's range
    if nominal + PUSHING_STEP_V <= SUPPLY_RANGE_V[1] + 1e-9:
        return round(nominal + PUSHING_STEP_V, 4)
    return round(nominal - PUSHING_STEP_V, 4)


def pushing(directory):
    found = sorted((int(match.group(1)), path.name) for path in directory.iterdir() if (match := PUSHING_FILE.match(path.name)))
    if len(found) != 2 or found[0][0] == found[1][0]:
        raise MeasureError(f"pushing needs band records at two supplies, found {[name for _, name in found]}")
    (low_mv, low_name), (high_mv, high_name) = found
    low_frequency, _, _, low_tail = _point(directory, low_name)
    high_frequency, _, _, high_tail = _point(directory, high_name)
    step_v = (high_mv - low_mv) / 1000
    slope = _ghz(high_frequency - low_frequency) / step_v
    return [
        ("pushing_ghz_per_v", abs(slope)),
        ("pushing_signed_ghz_per_v", slope),
        ("tail_pushing_pct_per_v", 100 * (high_tail - low_tail) / low_tail / step_v),
        ("f_low_supply_ghz", _ghz(low_frequency)),
        ("f_high_supply_ghz", _ghz(high_frequency)),
    ]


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


def drift(directory):
    path = directory / "band_drift.dat"
    table = measure.read_table(path, POINT_COLUMNS)
    time = table["time"]
    _ends_at(path, time, DRIFT_RECORD_NS)
    first_ns, last_ns = POINT_WINDOW_NS
    windows = {"early": (first_ns * 1e-9, last_ns * 1e-9), "late": (time[-1] - (last_ns - first_ns) * 1e-9, time[-1])}
    readings = {}
    for name, (start, stop) in windows.items():
        try:
            fundamental, second, tails = _reading(table, start, stop)
        except MeasureError as error:
            raise MeasureError(f"{path.name}, {name} window: {error}") from None
        readings[name] = (2 * fundamental, measure.dbm(second), float(np.mean(tails)))
    (f_early, p_early, i_early), (f_late, p_late, i_late) = readings["early"], readings["late"]
    return [
        ("f_early_ghz", _ghz(f_early)),
        ("f_late_ghz", _ghz(f_late)),
        ("f_drift_pct", 100.0 * (f_late / f_early - 1)),
        ("h2_early_dbm", p_early),
        ("h2_late_dbm", p_late),
        ("h2_drift_db", p_late - p_early),
        ("i_early_ma", i_early * 1e3),
        ("i_late_ma", i_late * 1e3),
        ("tail_drift_pct", 100.0 * (i_late / i_early - 1)),
    ]


def pin_levels(directory):
    frequencies = {pins: [] for pins in PIN_LEVELS}
    tails = {pins: [] for pins in PIN_LEVELS}
    for pins in PIN_LEVELS:
        for code in range(BAND_CODES):
            frequency, _, _, tail = _point(directory, f"band_c{code}_{pins}.dat")
            frequencies[pins].append(frequency)
            tails[pins].append(tail)
    # differences in units of the smaller step to a neighbouring code with the pins at the rails
    tail_error, tail_code = measure.step_error(tails["rail"], tails["logic"])
    frequency_error, frequency_code = measure.step_error(frequencies["rail"], frequencies["logic"])
    figures = [
        ("tail_error_steps", tail_error),
        ("tail_error_code", tail_code),
        ("f_error_steps", frequency_error),
        ("f_error_code", frequency_code),
    ]
    for pins in PIN_LEVELS:
        figures.append((f"top_code_{pins}", measure.worst(tails[pins], "max")[1]))
    for code in range(BAND_CODES):
        for pins in PIN_LEVELS:
            figures.append((f"i_c{code}_{pins}_ma", tails[pins][code] * 1e3))
            figures.append((f"f_c{code}_{pins}_ghz", _ghz(frequencies[pins][code])))
    return figures


def _startup_record(path, stop_ns, settling=False, growth=False):
    record = measure.read_table(path, STARTUP_COLUMNS)
    _ends_at(path, record["time"], stop_ns)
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

    figures = {"t90_ns": (rise - begin) * 1e9}
    if settling:
        try:
            settle = measure.frequency_settle_time(record["time"], record["vb1"] - record["vb2"], begin, FREQUENCY_TOLERANCE)
        except MeasureError as error:
            raise MeasureError(f"frequency of vb1 - vb2: {error}") from None
        figures["f_settle_ns"] = (settle - begin) * 1e9
    figures["h1_rejection_db"] = measure.dbm(second) - measure.dbm(first)
    figures["base_phase_error_deg"] = abs(phase - 180.0)
    for name in table:
        if name not in STARTUP_COLUMNS:
            try:
                settle = measure.settle_time(time, table[name], begin, 0.9)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            figures[f"{name}_t90_ns"] = (settle - begin) * 1e9
    if growth:
        middles, base_swing = measure.envelope(time, table["vb1"] - table["vb2"], fundamental)
        try:
            constant = measure.growth_time(middles, base_swing, begin, *GROWTH_SHARES, minimum=MINIMUM_BASE_SWING_V)
        except MeasureError as error:
            raise MeasureError(f"vb1 - vb2: {error}") from None
        figures["growth_ns"] = constant * 1e9
    return figures


def startup(directory):
    paths = sorted(directory.glob("startup_*.dat"))
    if not paths:
        raise MeasureError(f"no startup_*.dat files in {directory}")
    records = {}
    for path in paths:
        label = path.stem[len("startup_"):]
        if label not in STARTUP_RUNS:
            raise MeasureError(f"{path.name}: {label} is not a start-up run")
        try:
            records[label] = _startup_record(path, STARTUP_ROWS_NS)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    names = list(dict.fromkeys(name for record in records.values() for name in record))
    figures = []
    for name in names:
        kind = "min" if name == "h1_rejection_db" else "max"
        missing = [label for label, record in records.items() if name not in record]
        if missing:
            raise MeasureError(f"startup_{missing[0]}.dat has no {name}")
        figures.append((name, measure.worst([record[name] for record in records.values()], kind)[0]))
    for label, record in records.items():
        figures.append((f"t90_ns_{label}", record["t90_ns"]))
    return figures


def settle(directory):
    settles = []
    for label in SETTLE_RUNS:
        path = directory / f"startup_{label}.dat"
        try:
            settles.append(_startup_record(path, SETTLE_RECORD_NS, settling=True)["f_settle_ns"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    figures = [("f_settle_ns", measure.worst(settles, "max")[0])]
    return figures + [(f"f_settle_ns_{label}", value) for label, value in zip(SETTLE_RUNS, settles)]


def seed(directory):
    runs = {}
    for scale in SEED_SCALES:
        for label in STARTUP_RUNS:
            path = directory / f"startup_{label}_{scale}.dat"
            try:
                runs[label, scale] = _startup_record(path, STARTUP_ROWS_NS, growth=scale == "product")
            except MeasureError as error:
                raise MeasureError(f"{path.name}: {error}") from None
    figures = []
    for scale in SEED_SCALES:
        figures.append((f"t90_ns_{scale}", measure.worst([runs[label, scale]["t90_ns"] for label in STARTUP_RUNS], "max")[0]))
    # a tenfold seed starts the exponential growth one factor of ten higher, so t90 should move by at most ln 10 growth time constants
    shares = []
    for label in STARTUP_RUNS:
        product = runs[label, "product"]
        bound = product["growth_ns"] * math.log(10)
        figures.append((f"growth_ns_{label}", product["growth_ns"]))
        for scale in SEED_SCALES:
            figures.append((f"t90_ns_{label}_{scale}", runs[label, scale]["t90_ns"]))
        for scale in SEED_SCALES:
            if scale != "product":
                move = runs[label, scale]["t90_ns"] - product["t90_ns"]
                figures.append((f"t90_move_ns_{label}_{scale}", move))
                shares.append(abs(move) / bound)
    figures.append(("move_share_max", measure.worst(shares, "max")[0]))
    return figures


# Each pair record holds one tail setting with a differential and then a common-mode kick, and the shape of each kick beside the two modes.
PAIR_TAILS = ("lowest", "highest")
PAIR_KICKS = ("differential", "common")
PAIR_COLUMNS = ("time", "vdifferential", "vcommon", "differential_kick", "common_kick")
# a kick acts where its shape is above this share of its peak
PAIR_KICK_ACTING = 1e-9


def _kick_windows(table):
    # each kick is read from the sample after its shape ends to the sample before the next kick's shape begins, or to the end of the record
    time = table["time"]
    spans = []
    for kind in PAIR_KICKS:
        shape = np.abs(table[f"{kind}_kick"])
        acting = np.flatnonzero(shape > PAIR_KICK_ACTING * shape.max())
        if acting.size == 0:
            raise MeasureError(f"the {kind} kick never acts")
        spans.append((int(acting[0]), int(acting[-1]), kind))
    spans.sort()
    windows = {}
    for (_, last, kind), following in zip(spans, spans[1:] + [None]):
        stop = len(time) - 1 if following is None else following[0] - 1
        if stop <= last + 1:
            before = "the end of the record" if following is None else f"the {following[2]} kick"
            raise MeasureError(f"the {kind} kick leaves no window before {before}")
        windows[kind] = (time[last + 1], time[stop])
    return windows


def pair(directory):
    figures = []
    decays = []
    for tail in PAIR_TAILS:
        path = directory / f"pair_{tail}.dat"
        table = measure.read_table(path, PAIR_COLUMNS)
        try:
            windows = _kick_windows(table)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        for kind in PAIR_KICKS:
            try:
                decay = measure.decay_db(table["time"], table[f"v{kind}"], *windows[kind])
            except MeasureError as error:
                raise MeasureError(f"{path.name}, {kind} kick: {error}") from None
            decays.append(decay)
            figures.append((f"decay_db_{tail}_{kind}", decay))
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
    "aim": tran,
    "reference": reference,
    "band": band,
    "fixed": fixed,
    "tuning": tuning,
    "pushing": pushing,
    "startup": startup,
    "settle": settle,
    "seed": seed,
    "drift": drift,
    "pin_levels": pin_levels,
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
