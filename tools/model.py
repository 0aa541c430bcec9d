import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, fields, replace
from pathlib import Path

import numpy as np

import measure
import post
import records
import workers
from measure import MeasureError
from workers import Point, WorkerError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bowsprit_lo.sv"
TESTBENCH = ROOT / "model" / "bowsprit_lo_tb.sv"

# law runs
# Each band code is swept from 0 V, where the power-up finds the operating point, to past the top of the range.
LAW_STOP_V = 1.3
LAW_STEP_V = 0.01
FIT_LOW_V = post.VTUNE_LOW_MV / 1000
FIT_HIGH_V = post.VTUNE_HIGH_MV / 1000
# The exponent is fitted where the tail stands clear of its floor, and the floor and knee then from every point.
FLOOR_CLEARANCE = 2.5
OFFSETS_MA = np.round(np.arange(0.0, 0.601, 0.01), 3)
KNEES_MA = np.round(np.arange(0.0, 0.301, 0.01), 3)
NEWTON_STEPS = 30

# tank runs
TANK_POINTS = 12
TANK_MARGIN = 1.15
TANK_DEGREE = 6

# whole-circuit sweep of the recorded code
MODEL_LEVELS_MV = tuple(range(post.VTUNE_LOW_MV, post.VTUNE_HIGH_MV + 1, 200))

# maps through the model
MAP_CORNERS = ("tt", "slow_cold", "fast_hot")
MAP_TEMPERATURES_C = (-20, 0, 27, 55, 85)
MAP_LEVELS_MV = tuple(range(post.VTUNE_LOW_MV, post.VTUNE_HIGH_MV + 1, 10))
MAP_RUNS = 3
MAPS = ROOT / "records" / "model_maps.csv"
MAP_PARAMETERS = ROOT / "records" / "model_parameters.csv"
MAP_FOLDER = ROOT / "build" / "model_maps"
MAP_GENERATOR = "python3 tools/model.py maps"

# The testbench checks every output of the model against the same equations evaluated here within this share.
TESTBENCH_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Law:
    x0: float
    x_code: float
    k1: float
    k2: float
    k3: float
    rho1: float
    rho2: float
    offset_ma: float
    floor_ma: float
    knee_ma: float


@dataclass(frozen=True)
class Tank:
    centre: float
    frequency: tuple
    power: tuple


def exponent(law, code, vtune):
    return law.x0 + law.x_code * code + law.k1 * vtune + law.k2 * vtune**2 + law.k3 * vtune**3


def converter(law, target):
    # ln T + rho1 T + rho2 T^2 = target, solved by Newton's method in ln T from the plain exponential
    target = np.asarray(target, dtype=float)
    level = target.copy()
    for _ in range(NEWTON_STEPS):
        current = np.exp(level)
        residual = level + law.rho1 * current + law.rho2 * current**2 - target
        slope = 1 + law.rho1 * current + 2 * law.rho2 * current**2
        if (slope <= 0).any():
            raise MeasureError("the law's converter has no single solution, its compression turns over inside the range")
        level = level - residual / slope
    return np.exp(level)


def law_tail(law, code, vtune):
    # the exponential less its offset, held up by the floor through a knee of width knee_ma
    above = converter(law, exponent(law, np.asarray(code, dtype=float), np.asarray(vtune, dtype=float))) - law.offset_ma
    return 0.5 * (above + law.floor_ma + np.sqrt((above - law.floor_ma) ** 2 + law.knee_ma**2))


def fit_law(codes, vtunes, tails_ma):
    codes, vtunes, tails_ma = (np.asarray(values, dtype=float) for values in (codes, vtunes, tails_ma))
    if len(set(codes)) < 2 or (tails_ma <= 0).any():
        raise MeasureError("the law fit needs positive tail currents at two band codes at least")
    floor = float(tails_ma.min())
    clear = tails_ma > FLOOR_CLEARANCE * floor
    if clear.sum() < 8:
        raise MeasureError(f"only {clear.sum()} law points stand {FLOOR_CLEARANCE} times clear of the {floor:.3f} mA floor")
    best = None
    for offset in OFFSETS_MA:
        total = tails_ma + offset
        design = np.column_stack([np.ones_like(vtunes), codes, vtunes, vtunes**2, vtunes**3, -total, -(total**2)])
        solution = np.linalg.lstsq(design[clear], np.log(total[clear]), rcond=None)[0]
        law = Law(*map(float, solution), offset_ma=float(offset), floor_ma=floor, knee_ma=0.0)
        for knee in KNEES_MA:
            candidate = replace(law, knee_ma=float(knee))
            try:
                error = float(np.max(np.abs(law_tail(candidate, codes, vtunes) / tails_ma - 1)))
            except MeasureError:
                continue
            if best is None or error < best[1]:
                best = (candidate, error)
    if best is None:
        raise MeasureError("no law fit has a single solution over the law runs")
    return best


def fit_tank(tails_ma, frequencies_ghz, powers_dbm):
    tails_ma = np.asarray(tails_ma, dtype=float)
    if len(tails_ma) <= TANK_DEGREE or (tails_ma <= 0).any():
        raise MeasureError(f"the tank fit needs more than {TANK_DEGREE} positive tail currents")
    level = np.log(tails_ma)
    centre = float(np.mean(level))
    frequency = np.polynomial.polynomial.polyfit(level - centre, frequencies_ghz, TANK_DEGREE)
    power = np.polynomial.polynomial.polyfit(level - centre, powers_dbm, TANK_DEGREE)
    tank = Tank(centre, tuple(map(float, frequency)), tuple(map(float, power)))
    fitted = tank_output(tank, tails_ma)[0]
    return tank, float(np.max(np.abs(fitted / np.asarray(frequencies_ghz) - 1)))


def tank_output(tank, tail_ma):
    level = np.log(np.asarray(tail_ma, dtype=float)) - tank.centre
    return (
        np.polynomial.polynomial.polyval(level, tank.frequency),
        np.polynomial.polynomial.polyval(level, tank.power),
    )


def tank_grid(law):
    low = float(law_tail(law, 0, FIT_LOW_V)) / TANK_MARGIN
    high = float(law_tail(law, post.BAND_CODES - 1, FIT_HIGH_V)) * TANK_MARGIN
    return [int(round(value * 1000)) for value in np.geomspace(low, high, TANK_POINTS)]


def parameters(law, tank):
    values = {f"LAW_{field.name.upper()}": value for field, value in zip(fields(law), astuple(law))}
    values["TANK_CENTRE"] = tank.centre
    values |= {f"TANK_F{index}": value for index, value in enumerate(tank.frequency)}
    values |= {f"TANK_P{index}": value for index, value in enumerate(tank.power)}
    return values


def read_law(path):
    table = measure.read_table(path, ("itail",), scale="v-sweep")
    vtune, tail = table["v-sweep"], table["itail"] * 1e3
    if abs(vtune[0]) > 1e-9 or abs(vtune[-1] - LAW_STOP_V) > 1e-6:
        raise MeasureError(f"{path.name}: sweep runs from {vtune[0]:.4g} to {vtune[-1]:.4g} V, not 0 to {LAW_STOP_V} V")
    inside = (vtune >= FIT_LOW_V - 1e-9) & (vtune <= FIT_HIGH_V + 1e-9)
    return vtune[inside], tail[inside]


def testbench(law, tank, cases, folder):
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "stimulus.txt"
    lines = []
    for code, vtune in cases:
        tail = float(law_tail(law, code, vtune))
        frequency, power = (float(value) for value in tank_output(tank, tail))
        lines.append(f"{code} {vtune:.6f} {tail:.12e} {frequency:.12e} {power:.12e}")
    stimulus.write_text("\n".join(lines) + "\n")
    overrides = [f"-Pbowsprit_lo_tb.{name}={value:.15e}" for name, value in parameters(law, tank).items()]
    overrides += [f"-Pbowsprit_lo_tb.TOLERANCE={TESTBENCH_TOLERANCE:.3e}", f"-Pbowsprit_lo_tb.CASES={len(cases)}"]
    compiled = folder / "model.vvp"
    for command in (
        ["iverilog", "-g2012", "-o", str(compiled), *overrides, str(MODEL), str(TESTBENCH)],
        ["vvp", "-n", str(compiled)],
    ):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} failed in {folder}: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_outputs(folder / "model.txt", len(cases))


def read_outputs(path, count):
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if len(rows) != count or any(len(row) != 5 for row in rows):
        raise MeasureError(f"{path}: expected {count} rows of code, vtune, tail, frequency and power")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.isfinite(values).all():
        raise MeasureError(f"{path}: a model output is not finite")
    return values


def agreement(model_ghz, circuit_ghz):
    model_ghz, circuit_ghz = np.asarray(model_ghz, dtype=float), np.asarray(circuit_ghz, dtype=float)
    if model_ghz.shape != circuit_ghz.shape or not len(model_ghz):
        raise MeasureError("the model and the circuit have different sweeps")
    errors = 100 * np.abs(model_ghz / circuit_ghz - 1)
    return measure.worst(errors, "max")


def _simulate(name, points, directory):
    header, netlist = workers.environment("SIGNOFF_HEADER"), workers.environment("SIGNOFF_NETLIST")
    folders = [workers.prepare(directory / f"{name}_{point.label}", name, point, header, netlist) for point in points]
    workers.simulate_all(folders)
    return folders


def _law(directory):
    points = [
        Point(f"c{band}", {"code": band}, {"tune_stop": f"{LAW_STOP_V:g}", "tune_step": f"{LAW_STEP_V:g}"})
        for band in range(post.BAND_CODES)
    ]
    codes, vtunes, tails = [], [], []
    for band, folder in enumerate(_simulate("law", points, directory)):
        vtune, tail = read_law(folder / "law.dat")
        codes += [band] * len(vtune)
        vtunes += list(vtune)
        tails += list(tail)
    return fit_law(codes, vtunes, tails)


def _tank(folders):
    tails, frequencies, powers = [], [], []
    for folder in folders:
        frequency, power, _, tail = post._point(folder, "tank.dat")
        tails.append(tail * 1e3)
        frequencies.append(frequency / 1e9)
        powers.append(power)
    return fit_tank(tails, frequencies, powers)


def _tank_points(law):
    point_window = workers.window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])
    return [Point(f"u{current}", {"tail_ua": current, "seed_scale": post.SEED_SCALES["product"]}, point_window) for current in tank_grid(law)]


def _fit_figures(law, law_error, tank, tank_error):
    figures = [("law_fit_pct", law_error * 100), ("tank_fit_pct", tank_error * 100)]
    return figures + [(name.lower(), value) for name, value in parameters(law, tank).items()]


def fit():
    directory = Path(workers.environment("SIGNOFF_DIR"))
    law, law_error = _law(directory)
    tank, tank_error = _tank(_simulate("tank", _tank_points(law), directory))
    return _fit_figures(law, law_error, tank, tank_error)


def run():
    directory = Path(workers.environment("SIGNOFF_DIR"))
    code = workers.corner_code()

    # law from vtoi, band_dac and core_bias
    law, law_error = _law(directory)

    # tank on a fixed tail, and the whole circuit over the model's sweep
    point_window = workers.window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])
    circuit_points = [Point(f"v{level}", {"code": code, "tune_mv": level, **workers.fixture()}, point_window) for level in MODEL_LEVELS_MV]
    with ThreadPoolExecutor(max_workers=2) as pool:
        tank_run = pool.submit(_simulate, "tank", _tank_points(law), directory)
        circuit_run = pool.submit(_simulate, "tuning", circuit_points, directory)
        tank_folders, circuit_folders = tank_run.result(), circuit_run.result()
    tank, tank_error = _tank(tank_folders)

    # the model in Icarus against the whole circuit
    circuit = [post._point(folder, "tuning.dat") for folder in circuit_folders]
    circuit_ghz = [frequency / 1e9 for frequency, _, _, _ in circuit]
    outputs = testbench(law, tank, [(code, level / 1000) for level in MODEL_LEVELS_MV], directory / "icarus")
    error, worst = agreement(outputs[:, 3], circuit_ghz)

    figures = [
        ("f_error_pct", error),
        ("f_error_worst_mv", MODEL_LEVELS_MV[worst]),
        ("p_error_db", float(np.max(np.abs(outputs[:, 4] - [power for _, power, _, _ in circuit])))),
        ("tail_error_pct", float(np.max(np.abs(outputs[:, 2] / [tail * 1e3 for _, _, _, tail in circuit] - 1)) * 100)),
        ("code", code),
    ]
    figures += _fit_figures(law, law_error, tank, tank_error)
    for level, model_ghz, circuit_value in zip(MODEL_LEVELS_MV, outputs[:, 3], circuit_ghz):
        figures.append((f"f_model_v{level}_ghz", model_ghz))
        figures.append((f"f_circuit_v{level}_ghz", circuit_value))
    return figures


def _fitted(folder):
    law = Law(*(records.printed_figure(folder, f"law_{field.name}") for field in fields(Law)))
    frequency = tuple(records.printed_figure(folder, f"tank_f{index}") for index in range(TANK_DEGREE + 1))
    power = tuple(records.printed_figure(folder, f"tank_p{index}") for index in range(TANK_DEGREE + 1))
    return law, Tank(records.printed_figure(folder, "tank_centre"), frequency, power)


def _map(job):
    corner, temperature = job
    out = MAP_FOLDER / f"{corner}_{temperature}"
    shutil.rmtree(out, ignore_errors=True)
    at = f"temp={temperature}"
    result = records.run_signoff("model_fit", corner, at, out=out)
    folder = records.run_folder(result, "model_fit", corner, at, out=out)
    law, tank = _fitted(folder)
    cases = [(code, level / 1000) for code in range(post.BAND_CODES) for level in MAP_LEVELS_MV]
    return law, tank, testbench(law, tank, cases, out / "icarus")


def write_record(path, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by {MAP_GENERATOR} from the model bench's fits and the model in Icarus; do not edit\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")


def maps():
    jobs = [(corner, temperature) for corner in MAP_CORNERS for temperature in MAP_TEMPERATURES_C]
    with ThreadPoolExecutor(max_workers=MAP_RUNS) as pool:
        results = list(pool.map(_map, jobs))
    names = list(parameters(*results[0][:2]))
    fitted, mapped = [], []
    for (corner, temperature), (law, tank, outputs) in zip(jobs, results):
        fitted.append([corner, str(temperature)] + [f"{value:.9g}" for value in parameters(law, tank).values()])
        for code, vtune, tail, frequency, power in outputs:
            mapped.append([corner, str(temperature), str(int(code)), f"{vtune:.2f}", f"{tail:.4f}", f"{frequency:.4f}", f"{power:.3f}"])
    write_record(MAP_PARAMETERS, ["corner", "temp_c", *(name.lower() for name in names)], fitted)
    write_record(MAPS, ["corner", "temp_c", "code", "vtune_v", "itail_ma", "f_out_ghz", "p_out_dbm"], mapped)


def print_figures(found):
    # the parameters print with nine digits, which the maps read back
    for name, value in found:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")


def main():
    parser = argparse.ArgumentParser(description="Fit the real-number model from block runs and compare it with the whole circuit under signoff, or write its maps.")
    parser.add_argument("task", nargs="?", choices=["bench", "fit", "maps"], default="bench")
    options = parser.parse_args()
    try:
        if options.task == "maps":
            maps()
            return 0
        figures = fit() if options.task == "fit" else run()
    except (WorkerError, MeasureError, records.RecordError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
