import argparse
import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import post
import records

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "bowsprit_lo.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# the deck that each bench runs, where it is another bench's
DECKS = {"spur": "tran", "aim": "tran", "fixed": "band", "seed": "startup", "settle": "startup", "drift": "band", "pin_levels": "band", "pushing": "band"}
# figures that a deck prints itself, beside those of post.py
DECK_FIGURES = {"tran": ("vce_peak_v", "vbe_reverse_v", "stripe_peak_ma")}
# Every ngspice run of the workers holds one of as many slot files as this process may use cores, so that the corners that signoff runs at once and their workers together never queue on the cores.
SLOTS = ROOT / "build" / "slots"
SLOT_POLL_S = 0.2
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter|no such command|failed!",
    re.IGNORECASE,
)


class WorkerError(Exception):
    pass


@dataclass
class Point:
    label: str
    parameters: dict
    variables: dict = field(default_factory=dict)
    supply: float | None = None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WorkerError(f"{name} is not set; run this through signoff")
    return value


def _corner_record(read):
    try:
        return read(environment("SIGNOFF_CORNER"))
    except records.RecordError as error:
        raise WorkerError(str(error)) from None


def corner_code():
    return _corner_record(records.recorded_code)


def corner_tune():
    return _corner_record(records.recorded_tune)


SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", re.MULTILINE)


def _supply_line(header):
    text = Path(header).read_text()
    found = list(SUPPLY.finditer(text))
    if len(found) != 1:
        raise WorkerError(f"{header} sets vdd {len(found)} times, not once")
    return text, found[0]


def corner_supply():
    _, line = _supply_line(environment("SIGNOFF_HEADER"))
    return float(line.group(1))


def supply_header(header, folder, supply):
    # The point runs the corner's own header with only its supply moved, written into the point's folder.
    text, line = _supply_line(header)
    path = folder / "header.spice"
    path.write_text(text[: line.start()] + f".param vdd={supply:.4f}" + text[line.end() :])
    return path


def aim_setting(name, limit):
    # The aim runs of make sweep set the code and vtune with signoff sim --at, which passes them on as numbers such as 7.0.
    value = environment(f"SIGNOFF_{name.upper()}")
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not (number.is_integer() and 0 <= number <= limit):
        raise WorkerError(f"{name} is {value}, not a whole number from 0 to {limit}")
    return int(number)


def nanoseconds(value):
    return f"{value:g}n"


def window(start_ns, stop_ns):
    return {"record_start": nanoseconds(start_ns), "record_stop": nanoseconds(stop_ns)}


def fixture(seed="product", pins="rail"):
    high, low = post.PIN_LEVELS[pins]
    return {"seed_scale": post.SEED_SCALES[seed], "pin_high": high, "pin_low": low}


def points(bench):
    point_window = window(post.POINT_RECORD_START_NS, post.POINT_WINDOW_NS[1])
    if bench == "band":
        return [
            Point(f"c{code}_v{level}", {"code": code, "tune_mv": level, **fixture()}, point_window)
            for code in range(post.BAND_CODES)
            for level in post.BAND_LEVELS_MV
        ]
    if bench == "fixed":
        return [Point(post.FIXED_LABEL, {"code": post.CENTRE_CODE, "tune_mv": post.VTUNE_CENTRE_MV, **fixture()}, point_window)]
    if bench == "pin_levels":
        return [
            Point(f"c{code}_{pins}", {"code": code, "tune_mv": post.VTUNE_CENTRE_MV, **fixture(pins=pins)}, point_window)
            for code in range(post.BAND_CODES)
            for pins in post.PIN_LEVELS
        ]
    if bench == "aim":
        code, level = aim_setting("aim_code", post.BAND_CODES - 1), aim_setting("aim_tune_mv", post.VTUNE_HIGH_MV)
        return [Point("", {"code": code, "tune_mv": level, **fixture()}, window(*post.TRAN_WINDOW_NS))]
    code = corner_code()
    if bench == "pushing":
        nominal = corner_supply()
        return [
            Point(f"s{round(supply * 1000)}", {"code": code, "tune_mv": corner_tune(), **fixture()}, point_window, supply)
            for supply in (nominal, post.stepped_supply(nominal))
        ]
    if bench == "tuning":
        return [Point(f"v{level}", {"code": code, "tune_mv": level, **fixture()}, point_window) for level in post.TUNING_LEVELS_MV]
    if bench in ("tran", "spur"):
        return [Point("", {"code": code, "tune_mv": corner_tune(), **fixture()}, window(*post.TRAN_WINDOW_NS))]
    if bench == "drift":
        drift_window = window(post.POINT_RECORD_START_NS, post.DRIFT_RECORD_NS)
        return [Point("drift", {"code": code, "tune_mv": post.VTUNE_CENTRE_MV, **fixture()}, drift_window)]
    if bench in ("startup", "seed"):
        # the seed runs repeat every start-up run at each seed scale
        seeds = post.SEED_SCALES if bench == "seed" else ["product"]
        return [
            Point(
                f"{label}_{seed}" if bench == "seed" else label,
                {"code": code, "tune_mv": level, "common_kick": kick, **fixture(seed=seed)},
                {"record_stop": nanoseconds(post.STARTUP_ROWS_NS)},
            )
            for seed in seeds
            for label, (level, kick) in post.STARTUP_RUNS.items()
        ]
    if bench == "settle":
        return [
            Point(label, {"code": code, "tune_mv": level, "common_kick": kick, **fixture()}, {"record_stop": nanoseconds(post.SETTLE_RECORD_NS)})
            for label, (level, kick) in post.STARTUP_RUNS.items()
            if label in post.SETTLE_RUNS
        ]
    raise WorkerError(f"no workers for bench {bench}")


def top_level():
    # The leaves come from signoff's netlist, so only the top-level subcircuit is taken from the file.
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def _included(lines):
    texts = []
    for line in lines:
        if line.startswith(".include ") and not line.startswith(".include ../"):
            path = BENCHES / line.split()[1]
            included = path.read_text().splitlines()
            texts += included + _included(included)
    return texts


def core_devices(netlist):
    # An extracted colpitts names its parallel devices by number, so the probes of the schematic names are mapped by their nets.
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "colpitts"]]
    if len(starts) != 1:
        raise WorkerError("the netlist has no single colpitts subcircuit")
    sides = {("coll", "b1", "e1"): [], ("coll", "b2", "e2"): []}
    for line in lines[starts[0] + 1 :]:
        words = line.lower().split()
        if words[:1] == [".ends"]:
            break
        if len(words) > 5 and words[0].startswith("x") and words[5] == "npn13g2":
            side = sides.get(tuple(words[1:4]))
            if side is not None:
                side.append(words[0])
    found = sides[("coll", "b1", "e1")] + sides[("coll", "b2", "e2")]
    if [len(side) for side in sides.values()] != [2, 2]:
        raise WorkerError(f"colpitts has core devices {found}, not two per side")
    return dict(zip(("xq1a", "xq1b", "xq2a", "xq2b"), found))


def deck(name, point, header, netlist):
    path = BENCHES / f"{name}.spice"
    lines = path.read_text().splitlines()
    body = lines[1:]
    circuit = body + _included(body)
    for parameter in point.parameters:
        if any(re.match(rf"\.param\b.*\b{parameter}\s*=", line) for line in circuit):
            raise WorkerError(f"{path.name} sets {parameter} itself, which the worker writes")
        if not any(re.search(rf"\b{parameter}\b", line) for line in circuit if not line.startswith("*")):
            raise WorkerError(f"{path.name} never uses the parameter {parameter}")
    for variable in point.variables:
        if not any(f"${variable}" in line for line in body):
            raise WorkerError(f"{path.name} never uses the variable ${variable}")
    if point.variables and ".control" not in body:
        raise WorkerError(f"{path.name} has no .control line for the variables of the worker")

    devices = core_devices(Path(netlist).read_text()) if "xdut.xcore.xq" in "\n".join(body) else {}
    out = [lines[0], f".include {header}", f".include {netlist}", top_level()]
    if point.parameters:
        out.append(".param " + " ".join(f"{setting}={value}" for setting, value in point.parameters.items()))
    for line in body:
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include "):
            line = f".include {BENCHES / line.split()[1]}"
        for schematic, drawn in devices.items():
            line = line.replace(f"xdut.xcore.{schematic}.", f"xdut.xcore.{drawn}.")
        out.append(line)
        if line == ".control":
            out += [f"set {setting} = {value}" for setting, value in point.variables.items()]
    return "\n".join(out) + "\n"


def initialisation():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise WorkerError(f"{path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def cores():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def slot(folder=None, count=None):
    folder = folder or SLOTS
    folder.mkdir(parents=True, exist_ok=True)
    count = count or cores()
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def simulate(folder):
    # The run is reaped with wait4, so that its CPU time can be kept beside its log for the CI budget.
    with slot(), open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    (folder / "cpu_s").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text()
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or errors:
        raise WorkerError(f"ngspice failed in {folder}: {errors[:3] or code}")


def prepare(folder, name, point, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    if point.supply is not None:
        header = supply_header(header, folder, point.supply)
    (folder / ".spiceinit").write_text(initialisation())
    (folder / "run.sp").write_text(deck(name, point, header, netlist))
    return folder


def simulate_all(folders, limit=None):
    # one thread per ngspice run and one folder per worker
    count = worker_count(len(folders))
    with ThreadPoolExecutor(max_workers=count if limit is None else min(limit, count)) as pool:
        list(pool.map(simulate, folders))


def deck_figures(name, log):
    found = [match.groups() for match in map(FIGURE.match, log.read_text().splitlines()) if match]
    missing = [figure for figure in DECK_FIGURES[name] if figure not in dict(found)]
    if missing:
        raise WorkerError(f"{log} prints no {', '.join(missing)}")
    return found


def worker_count(count):
    # BOWSPRIT_WORKERS bounds the ngspice runs at a time on a shared machine
    limit = os.environ.get("BOWSPRIT_WORKERS", "")
    if not limit:
        return min(count, cores())
    if not limit.isdigit() or int(limit) < 1:
        raise WorkerError(f"BOWSPRIT_WORKERS is {limit}, not a positive whole number")
    return min(count, int(limit))


def run(bench):
    name = DECKS.get(bench, bench)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = Path(environment("SIGNOFF_DIR"))
    chosen = points(bench)
    folders = [prepare(directory / "_".join(filter(None, (name, point.label))), name, point, header, netlist) for point in chosen]
    simulate_all(folders)
    for point, folder in zip(chosen, folders):
        record = folder / f"{name}.dat"
        if not record.is_file():
            raise WorkerError(f"ngspice wrote no {record}")
        record.replace(directory / f"{folder.name}.dat")
    printed = deck_figures(name, folders[0] / "run.log") if name in DECK_FIGURES else []
    return printed, post.figures(bench, directory)


def main():
    parser = argparse.ArgumentParser(description="Run a bench as parallel ngspice workers under signoff.")
    parser.add_argument("bench", choices=["band", "fixed", "tuning", "tran", "spur", "aim", "startup", "seed", "settle", "drift", "pin_levels", "pushing"])
    options = parser.parse_args()
    try:
        printed, figures = run(options.bench)
    except (WorkerError, post.MeasureError) as error:
        print(f"workers.py {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value}")
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
