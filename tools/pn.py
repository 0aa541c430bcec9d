import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
import post
import workers
from measure import MeasureError
from workers import WorkerError

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
OFFSET_HZ = 1e6
# The output is the second harmonic of the tank, which doubles the phase deviation and adds 6 dB.
HARMONIC_DB = 6.0
# plan's Q with the pair uncoupled
PLAIN_TANK_Q = 8.8
# The ring-down is read until it falls to this share of its peak, because after that the slow settling of the kicked nodes sets the crossings.
RING_SHARE = 1e-4
POLY_TOLERANCE = 0.05
SWEEP_COLUMNS = ("frequency", "zreal", "zimag")
RING_COLUMNS = ("time", "vring")
NOISE_FIGURES = ("inoise_spectrum", "onoise_spectrum", "rsil_product", "rppd_product")
# noise table lines, whose part names hold spaces
PRINTED = re.compile(r"^(\S+(?: [^=]+)?) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
# r3_cmc devices of rsil and rppd
POLY_DEVICE = re.compile(r"onoise_(n\.\S+\.nr1)")
SOLVER = re.compile(r"Using (\S+) .*as Direct Linear Solver")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+]?\d+\.?\d*)")
TRANSIENT_OPERATING_POINT = "Transient op started"


def phase_noise_dbc(noise_factor, temperature, power, fundamental, quality, offset=OFFSET_HZ):
    for name, value in (("noise factor", noise_factor), ("temperature", temperature), ("signal power", power),
                        ("fundamental", fundamental), ("tank Q", quality), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} is {value}, not a positive number")
    leeson = 2 * noise_factor * BOLTZMANN * temperature / power * (fundamental / (2 * quality * offset)) ** 2
    return 10 * math.log10(leeson) + HARMONIC_DB


def signal_power(amplitude, resistance):
    return amplitude**2 / (2 * resistance)


def noise_factor(noise_current, resistance, temperature):
    # the noise current into the tank over the thermal noise of its parallel resistance alone
    return noise_current**2 * resistance / (4 * BOLTZMANN * temperature)


def band_point(path):
    table = measure.read_table(path, post.POINT_COLUMNS)
    time = table["time"]
    first_ns, last_ns = post.POINT_WINDOW_NS
    if abs(time[-1] * 1e9 - last_ns) > post.RECORD_TOLERANCE_NS:
        raise MeasureError(f"{path.name}: record ends at {time[-1] * 1e9:.6g} ns, not at {last_ns:.6g} ns")
    stop = time[-1]
    start = stop - (last_ns - first_ns) * 1e-9
    inside = (time >= start) & (time <= stop)
    swing = float(np.ptp(table["vbase"][inside]))
    if swing < post.MINIMUM_BASE_SWING_V:
        raise MeasureError(f"{path.name}: no oscillation, vbase swings {swing:.4g} V peak to peak")
    try:
        fundamental = measure.frequency(time, table["vbase"], start, stop)
        amplitude = measure.harmonic_amplitude(time, table["vbase"], fundamental, 1, start, stop)
        tail = float(np.mean(measure.period_means(time, table["itail"], fundamental, start, stop)))
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if not tail > 0:
        raise MeasureError(f"{path.name}: tail current {tail:.4g} A is not positive")
    return fundamental, amplitude, tail


def read_sweep(path):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not lines or tuple(lines[0]) != SWEEP_COLUMNS:
        raise MeasureError(f"{path}: header is not {' '.join(SWEEP_COLUMNS)}")
    rows = lines[1:]
    if len(rows) < 3 or any(len(row) != len(SWEEP_COLUMNS) for row in rows):
        raise MeasureError(f"{path}: needs at least 3 rows of {len(SWEEP_COLUMNS)} numbers")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is nan or infinite")
    if (np.diff(data[:, 0]) <= 0).any():
        raise MeasureError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def tank_impedance(path):
    frequency, impedance = read_sweep(path)
    if (impedance == 0).any():
        raise MeasureError(f"{Path(path).name}: the impedance is zero at a point")
    admittance = 1 / impedance
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise MeasureError(f"{Path(path).name}: {len(rising)} parallel resonances in the sweep, expected one")
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    resonance = frequency[index] + share * (frequency[index + 1] - frequency[index])
    conductance = admittance[index].real + share * (admittance[index + 1].real - admittance[index].real)
    if not conductance > 0:
        raise MeasureError(f"{Path(path).name}: the tank conductance at resonance is {conductance:.4g} S, not positive")
    slope = abs(admittance[index + 1] - admittance[index]) / (frequency[index + 1] - frequency[index])
    # open-loop Q from the slope of the admittance, which is what turns the noise near the carrier into phase
    quality = resonance * slope / (2 * conductance)
    return resonance, 1 / conductance, quality


def ring_down(path):
    table = measure.read_table(path, RING_COLUMNS)
    time, ring = table["time"], table["vring"]
    peak = np.max(np.abs(ring))
    if not peak > 0:
        raise MeasureError(f"{Path(path).name}: the ring-down does not move")
    above = np.nonzero(np.abs(ring) > RING_SHARE * peak)[0]
    try:
        return measure.ring_quality(time, ring, time[0], time[above[-1]])
    except MeasureError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None


def plain_operating_point(log):
    text = _text(log)
    if TRANSIENT_OPERATING_POINT in text:
        raise MeasureError(f"{Path(log).parent.name}: the operating point came from optran, which spoils ac and noise")
    return text


def noise_record(values, log):
    text = plain_operating_point(log)
    # KLU breaks .noise, so every analysis of the noise deck must report the default solver.
    solvers = SOLVER.findall(text)
    if not solvers or any(solver != "SPARSE" for solver in solvers):
        raise MeasureError(f"{Path(log).name}: the noise runs used {', '.join(solvers) or 'no reported'} solver, not SPARSE alone")
    temperatures = set(TEMPERATURE.findall(text))
    if len(temperatures) != 1:
        raise MeasureError(f"{Path(log).name}: {len(temperatures)} analysis temperatures, expected one")
    printed = {}
    for number, line in enumerate(_text(values).splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise MeasureError(f"{Path(values).name} line {number}: not a name and a number")
        printed.setdefault(match[1], []).append(float(match[2]))
    figures = {"temperature": float(temperatures.pop()) + KELVIN_OFFSET}
    for name in NOISE_FIGURES:
        found = printed.get(name, [])
        if len(found) != 1:
            raise MeasureError(f"{Path(values).name}: {len(found)} values of {name}, expected one")
        if not found[0] > 0:
            raise MeasureError(f"{Path(values).name}: {name} is {found[0]:.4g}, not positive")
        figures[name] = found[0]
    poly = [found[0] for name, found in printed.items() if POLY_DEVICE.fullmatch(name)]
    if not poly:
        raise MeasureError(f"{Path(values).name}: the noise table lists no poly resistor")
    figures["poly_share"] = sum(value**2 for value in poly) / figures["onoise_spectrum"] ** 2
    if not figures["poly_share"] > 0:
        raise MeasureError(f"{Path(values).name}: the {len(poly)} poly resistors of the core make no noise")
    return figures


def poly_ratios(record, temperature):
    ratios = {}
    for kind in ("rsil", "rppd"):
        # onoise times inoise of a lone resistor is 4kT
        ratio = record[f"{kind}_product"] / (4 * BOLTZMANN * temperature)
        if abs(ratio - 1) > POLY_TOLERANCE:
            raise MeasureError(f"a lone {kind} gives {ratio:.3f} of its thermal noise 4kT/R")
        ratios[kind] = ratio
    return ratios


def view(netlist):
    # Magic writes the extracted wire capacitances as C elements, which the hand-written schematics do not have.
    lines = Path(netlist).read_text().lower().splitlines()
    views = []
    for cell in ("colpitts", "tuning_pair"):
        starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if len(starts) != 1:
            raise WorkerError(f"the netlist has no single {cell} subcircuit")
        body = []
        for line in lines[starts[0] + 1 :]:
            if line.startswith(".ends"):
                break
            body.append(line)
        views.append("extracted" if any(line.startswith("c") for line in body) else "schematic")
    if len(set(views)) != 1:
        raise WorkerError("colpitts and tuning_pair come from different views")
    return views[0]


def run():
    header = workers.environment("SIGNOFF_HEADER")
    netlist = workers.environment("SIGNOFF_NETLIST")
    directory = Path(workers.environment("SIGNOFF_DIR"))
    core_view = view(netlist)

    # whole circuit at the recorded code and vtune
    settings = {"code": workers.corner_code(), "tune_mv": workers.corner_tune(), **workers.fixture()}
    band_window = workers.window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])
    band = workers.prepare(directory / "band", "band", workers.Point("", settings, band_window), header, netlist)
    workers.simulate(band)
    fundamental, amplitude, tail = band_point(band / "band.dat")

    # tank and core noise at the operating tail
    tail_setting = {"tail_current": f"{tail:.6e}"}
    tank = workers.prepare(directory / "pn_tank", "pn_tank", workers.Point("", tail_setting), header, netlist)
    noise = workers.prepare(directory / "pn_noise", "pn_noise", workers.Point("", tail_setting, {"frequency": f"{fundamental:.6e}"}), header, netlist)
    workers.simulate_all([tank, noise])
    plain_operating_point(tank / "run.log")
    resonance, resistance, quality = tank_impedance(tank / "pn_tank_ac.dat")
    ring_quality, ring_frequency = ring_down(tank / "pn_tank_ring.dat")
    record = noise_record(noise / "pn_noise.txt", noise / "run.log")
    temperature = record["temperature"]
    ratios = poly_ratios(record, temperature)

    factor = noise_factor(record["inoise_spectrum"], resistance, temperature)
    power = signal_power(amplitude, resistance)
    estimate = phase_noise_dbc(factor, temperature, power, fundamental, quality)
    # The plain tank keeps the reactance of the extracted one, so its parallel resistance grows with its Q at the same swing.
    plain_power = signal_power(amplitude, resistance * PLAIN_TANK_Q / quality)
    plain = phase_noise_dbc(factor, temperature, plain_power, fundamental, PLAIN_TANK_Q)
    figures = [
        ("pn_1mhz_dbc", estimate),
        ("pn_plain_tank_dbc", plain),
        ("q_tank", quality),
        ("q_ring", ring_quality),
        ("swing_v", amplitude),
        ("psig_mw", power * 1e3),
        ("rp_ohm", resistance),
        ("noise_factor", factor),
        ("f0_ghz", fundamental / 1e9),
        ("f_tank_ghz", resonance / 1e9),
        ("f_ring_ghz", ring_frequency / 1e9),
        ("itail_ma", tail * 1e3),
        ("poly_noise_share_pct", 100 * record["poly_share"]),
        ("rsil_noise_ratio", ratios["rsil"]),
        ("rppd_noise_ratio", ratios["rppd"]),
    ]
    statement = (
        f"pn_1mhz_dbc is an estimate from Leeson's formula and not a simulated spectrum. It is taken on the {core_view} core "
        f"with the open-loop tank Q of {quality:.2f} from the impedance across the bases (core unbiased, tail at {tail * 1e3:.2f} mA), "
        f"the base swing of the whole circuit and the noise factor of the core's .noise run at its operating point."
    )
    return figures, statement


def main():
    try:
        figures, statement = run()
    except (WorkerError, MeasureError) as error:
        print(f"pn.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"pn.py: {name} is not a finite number", file=sys.stderr)
            return 1
    post.print_figures(figures)
    print(statement)
    return 0


if __name__ == "__main__":
    sys.exit(main())
