import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
import post
import records
import workers

DECK = "bad_inputs"
FIXTURE = workers.BENCHES / "fixture.spice"
CORNERS = ("slow_cold", "fast_hot")
RECORD = workers.ROOT / "records" / "bad_inputs.csv"
FOLDER = workers.ROOT / "build" / "bad_inputs"
GENERATOR = "python3 tools/bad_inputs.py record"
# ngspice runs at a time
CASE_WORKERS = 2
# what each case changes at the corner's recorded code and vtune, where "vdd" stands for the case's supply
CASES = {
    "recorded": {},
    "vtune_zero": {"vtune_v": 0.0},
    "vtune_vdd": {"vtune_v": "vdd"},
    "band2_half": {"band2_v": 0.7},
    "iref_low": {"iref_ua": 80.0},
    "iref_high": {"iref_ua": 120.0},
    "vdd_low": {"vdd_v": 1.35},
    "vdd_high": {"vdd_v": 1.65},
}
INPUTS = ("vdd_v", "vtune_v", "band2_v", "iref_ua")
STRESS = workers.DECK_FIGURES["tran"]
OUTPUT = ("f_out_ghz", "h2_dbm")
# The oscillation holds where the differential base swing over the last 0.25 ns of the record reaches post.py's least base swing, so a swing that dies out during the record does not count.
END_WINDOW_NS = 0.25
COLUMNS = ("corner", "case", "code", *INPUTS, "oscillating", "swing_end_v", *OUTPUT, *STRESS)
DIGITS = {
    "vdd_v": 2,
    "vtune_v": 3,
    "band2_v": 2,
    "iref_ua": 0,
    "swing_end_v": 3,
    "f_out_ghz": 3,
    "h2_dbm": 2,
    "vce_peak_v": 3,
    "vbe_reverse_v": 3,
    "stripe_peak_ma": 3,
}


class BadInputError(Exception):
    pass


def reference_ua(path=FIXTURE):
    # the reference current that the fixture's iref source reaches at the end of its power-up step
    text = Path(path).read_text()
    found = re.findall(r"(?m)^iref_source vdd iref pwl\(.* (\d+(?:\.\d+)?)u\)\s*$", text)
    if len(found) != 1:
        raise BadInputError(f"{Path(path).name} has {len(found)} iref_source lines ending in microamperes, expected one")
    return float(found[0])


def inputs(case, vdd, code, tune_mv, reference):
    changes = CASES[case]
    supply = changes.get("vdd_v", vdd)

    def level(value):
        return supply if value == "vdd" else value

    # band2 is the MSB of the code, driven at vdd when set
    band2 = "vdd" if code >= post.BAND_CODES // 2 else 0.0
    return {
        "vdd_v": supply,
        "vtune_v": level(changes.get("vtune_v", tune_mv / 1000)),
        "band2_v": level(changes.get("band2_v", band2)),
        "iref_ua": changes.get("iref_ua", reference),
    }


def point(case, levels, code, reference):
    changes = CASES[case]
    parameters = {
        "code": code,
        "tune_mv": round(levels["vtune_v"] * 1000),
        **workers.fixture(),
        "iref_change_ua": levels["iref_ua"] - reference,
    }
    # The case's supply is written after the header's vdd, and ngspice takes the last .param of a name.
    if "vdd_v" in changes:
        parameters["vdd"] = changes["vdd_v"]
    variables = workers.window(*post.TRAN_WINDOW_NS)
    if "band2_v" in changes:
        variables["band2_v"] = changes["band2_v"]
    return workers.Point(case, parameters, variables)


def end_swing(time, vbase):
    stop_ns = post.TRAN_WINDOW_NS[1]
    if abs(time[-1] * 1e9 - stop_ns) > post.RECORD_TOLERANCE_NS:
        raise BadInputError(f"the record ends at {time[-1] * 1e9:.6g} ns, not at {stop_ns:.6g} ns")
    inside = time >= time[-1] - END_WINDOW_NS * 1e-9
    if np.count_nonzero(inside) < 2:
        raise BadInputError(f"the record has fewer than two samples in its last {END_WINDOW_NS} ns")
    return float(np.max(vbase[inside]) - np.min(vbase[inside]))


def holds(swing):
    return swing >= post.MINIMUM_BASE_SWING_V


def case_figures(folder):
    printed = dict(workers.deck_figures("tran", folder / "run.log"))
    table = measure.read_table(folder / "tran.dat", post.TRAN_COLUMNS + post.BASE_CURRENT_COLUMNS)
    try:
        swing = end_swing(table["time"], table["vbase"])
    except BadInputError as error:
        raise BadInputError(f"{folder / 'tran.dat'}: {error}") from None
    figures = [("oscillating", int(holds(swing))), ("swing_end_v", swing)]
    if holds(swing):
        found = dict(post.tran(folder))
        figures += [(name, found[name]) for name in OUTPUT]
    return figures + [(name, float(printed[name])) for name in STRESS]


def run():
    header = workers.environment("SIGNOFF_HEADER")
    netlist = workers.environment("SIGNOFF_NETLIST")
    directory = Path(workers.environment("SIGNOFF_DIR"))
    vdd = float(workers.environment("SIGNOFF_VDD"))
    code, tune = workers.corner_code(), workers.corner_tune()
    reference = reference_ua()
    levels = {case: inputs(case, vdd, code, tune, reference) for case in CASES}
    folders = {case: workers.prepare(directory / f"{DECK}_{case}", DECK, point(case, levels[case], code, reference), header, netlist) for case in CASES}
    workers.simulate_all(list(folders.values()), CASE_WORKERS)
    figures = [("code", code)]
    for case, folder in folders.items():
        found = [*levels[case].items(), *case_figures(folder)]
        figures += [(f"{case}_{name}", value) for name, value in found]
    return figures


def read_log(path):
    # every line of the bench's log is a figure, and anything else is a garbled run
    path = Path(path)
    if not path.is_file():
        raise BadInputError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BadInputError(f"{path} line {number}: '{line.strip()}' is not a figure")
        if match[1] in values:
            raise BadInputError(f"{path} prints {match[1]} twice")
        values[match[1]] = value
    return values


def corner_rows(corner, values):
    code = float(values.get("code", math.nan))
    if not code.is_integer():
        raise BadInputError(f"the run at {corner} prints no whole band code")
    expected = {"code"}
    rows = []
    for case in CASES:
        oscillating = values.get(f"{case}_oscillating")
        if oscillating not in (0, 1):
            raise BadInputError(f"{case}_oscillating at {corner} is {oscillating}, not 0 or 1")
        # a case that stops oscillating has no output frequency or power
        names = [*INPUTS, "swing_end_v", *(OUTPUT if oscillating else ()), *STRESS]
        missing = [name for name in names if f"{case}_{name}" not in values]
        if missing:
            raise BadInputError(f"the run at {corner} has no {', '.join(missing)} for case {case}")
        expected |= {f"{case}_{name}" for name in [*names, "oscillating"]}
        row = {"corner": corner, "case": case, "code": str(int(code)), "oscillating": "yes" if oscillating else "no"}
        row |= {name: f"{values[f'{case}_{name}']:.{DIGITS[name]}f}" for name in names}
        rows.append([row.get(column, "") for column in COLUMNS])
    extra = sorted(set(values) - expected)
    if extra:
        raise BadInputError(f"the run at {corner} prints {', '.join(extra)}, which no case of it gives")
    return rows


def write_record(rows, path=RECORD):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR} from signoff sim {DECK} at {' and '.join(CORNERS)}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def cpu_seconds(folder):
    times = {}
    for case in CASES:
        path = Path(folder) / f"{DECK}_{case}" / "cpu_s"
        try:
            times[case] = float(path.read_text())
        except (FileNotFoundError, ValueError):
            raise BadInputError(f"{path} holds no CPU time") from None
    return times


def record(corners=CORNERS, run_signoff=records.run_signoff, path=RECORD):
    # The corners run one after the other, so that no more than CASE_WORKERS ngspice runs share the machine.
    rows = []
    for corner in corners:
        out = FOLDER / corner
        result = run_signoff(DECK, corner, out=out)
        if result.returncode != 0:
            raise BadInputError(f"signoff sim {DECK} at {corner} failed:\n{result.stdout}{result.stderr}")
        folder = records.run_folder(result, DECK, corner, out=out)
        rows += corner_rows(corner, read_log(folder / "command.log"))
        times = cpu_seconds(folder)
        print(f"{corner}: " + ", ".join(f"{case} {seconds:.1f} s" for case, seconds in times.items()) + " of CPU")
    write_record(rows, path)


def main():
    parser = argparse.ArgumentParser(description="Run the whole circuit with one input outside its operating range, or record those runs.")
    parser.add_argument("action", nargs="?", choices=["bench", "record"], default="bench")
    options = parser.parse_args()
    try:
        if options.action == "record":
            record()
            return 0
        figures = run()
    except (BadInputError, workers.WorkerError, post.MeasureError, records.RecordError) as error:
        print(f"bad_inputs.py {options.action}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
