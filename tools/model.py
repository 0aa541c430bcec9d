import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, fields, replace
from pathlib import Path

import numpy as np

import measure
import post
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
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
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
    folders = []
    for point in points:
        folder = directory / f"{name}_{point.label}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(workers.initialisation())
        (folder / "run.sp").write_text(workers.deck(name, point, workers.environment("SIGNOFF_HEADER"), workers.environment("SIGNOFF_NETLIST")))
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=workers.worker_count(len(folders))) as pool:
        list(pool.map(workers.simulate, folders))
    return folders


def run():
    directory = Path(workers.environment("SIGNOFF_DIR"))
    code = workers.corner_code()

    # law from vtoi, band_dac and core_bias
    law_points = [
        Point(f"c{band}", {"code": band}, {"tune_stop": f"{LAW_STOP_V:g}", "tune_step": f"{LAW_STEP_V:g}"})
        for band in range(post.BAND_CODES)
    ]
    codes, vtunes, tails = [], [], []
    for band, folder in enumerate(_simulate("law", law_points, directory)):
        vtune, tail = read_law(folder / "law.dat")
        codes += [band] * len(vtune)
        vtunes += list(vtune)
        tails += list(tail)
    law, law_error = fit_law(codes, vtunes, tails)

    # tank on a fixed tail, and the whole circuit over the model's sweep
    grid = tank_grid(law)
    tank_points = [Point(f"u{current}", {"tail_ua": current, "seed_scale": post.SEED_SCALES["product"]}, workers.window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])) for current in grid]
    circuit_points = [Point(f"v{level}", {"code": code, "tune_mv": level, **workers.fixture()}, workers.window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])) for level in MODEL_LEVELS_MV]
    with ThreadPoolExecutor(max_workers=2) as pool:
        tank_run = pool.submit(_simulate, "tank", tank_points, directory)
        circuit_run = pool.submit(_simulate, "tuning", circuit_points, directory)
        tank_folders, circuit_folders = tank_run.result(), circuit_run.result()

    tank_tails, tank_frequencies, tank_powers = [], [], []
    for folder in tank_folders:
        frequency, power, _, tail = post._point(folder, "tank.dat")
        tank_tails.append(tail * 1e3)
        tank_frequencies.append(frequency / 1e9)
        tank_powers.append(power)
    tank, tank_error = fit_tank(tank_tails, tank_frequencies, tank_powers)

    circuit = [post._point(folder, "tuning.dat") for folder in circuit_folders]
    circuit_ghz = [frequency / 1e9 for frequency, _, _, _ in circuit]
    cases = [(code, level / 1000) for level in MODEL_LEVELS_MV]
    outputs = testbench(law, tank, cases, directory / "icarus")
    error, worst = agreement(outputs[:, 3], circuit_ghz)

    figures = [
        ("f_error_pct", error),
        ("f_error_worst_mv", MODEL_LEVELS_MV[worst]),
        ("p_error_db", float(np.max(np.abs(outputs[:, 4] - [power for _, power, _, _ in circuit])))),
        ("tail_error_pct", float(np.max(np.abs(outputs[:, 2] / [tail * 1e3 for _, _, _, tail in circuit] - 1)) * 100)),
        ("law_fit_pct", law_error * 100),
        ("tank_fit_pct", tank_error * 100),
        ("code", code),
    ]
    figures += [(name.lower(), value) for name, value in parameters(law, tank).items()]
    for level, model_ghz, circuit_value in zip(MODEL_LEVELS_MV, outputs[:, 3], circuit_ghz):
        figures.append((f"f_model_v{level}_ghz", model_ghz))
        figures.append((f"f_circuit_v{level}_ghz", circuit_value))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Fit the real-number model from block runs and compare it with the whole circuit under signoff.")
    parser.parse_args()
    try:
        figures = run()
    except (WorkerError, MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
