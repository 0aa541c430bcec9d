import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import post

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "bowsprit_lo.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class WorkerError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WorkerError(f"{name} is not set; run this through signoff")
    return value


def top_level():
    # The leaves come from signoff's netlist, so only the top-level subcircuit is taken from the file.
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def deck(bench, parameter, value, header, netlist):
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    lines = text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", top_level()]
    found = False
    for line in lines[1:]:
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include "):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        if line.startswith(f".param {parameter}="):
            words = line.split()
            words = [f"{parameter}={value}" if word.startswith(f"{parameter}=") else word for word in words]
            line = " ".join(words)
            found = True
        out.append(line)
    if not found:
        raise WorkerError(f"benches/{bench}.spice has no .param line starting with {parameter}=")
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


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise WorkerError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")


def run_workers(bench, parameter, values, label):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = Path(environment("SIGNOFF_DIR"))
    folders = []
    for value in values:
        folder = directory / f"{parameter}{value}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(initialisation())
        (folder / "run.sp").write_text(deck(bench, parameter, value, header, netlist))
        folders.append(folder)
    # one thread per ngspice run and one folder per worker
    with ThreadPoolExecutor(max_workers=min(len(folders), os.cpu_count() or 1)) as pool:
        list(pool.map(simulate, folders))
    for value, folder in zip(values, folders):
        for path in folder.glob(f"{bench}_v*.dat"):
            path.replace(directory / label(value, path.name))
    return post.figures(bench, directory)


def band():
    return run_workers("band", "code", range(post.BAND_CODES), lambda code, name: f"band_c{code}_{name[len('band_'):]}")


def tuning():
    return run_workers("tuning", "tune_mv", post.TUNING_LEVELS_MV, lambda level, name: f"tuning_v{level}.dat")


def main():
    parser = argparse.ArgumentParser(description="Run a bench as parallel ngspice workers under signoff.")
    parser.add_argument("bench", choices=["band", "tuning"])
    options = parser.parse_args()
    try:
        figures = {"band": band, "tuning": tuning}[options.bench]()
    except (WorkerError, post.MeasureError) as error:
        print(f"workers.py {options.bench}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
