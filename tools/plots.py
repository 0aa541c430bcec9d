import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

import measure
import post
import records
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "bowsprit_lo.limits.toml"
MAPS_RECORD = ROOT / "records" / "model_maps.csv"
ENVELOPE_RECORD = ROOT / "records" / "startup_envelope.csv"
STARTUP_FOLDER = ROOT / "build" / "plots" / "startup"
ENVELOPE_GENERATOR = "python3 tools/plots.py envelope"

MAPS_COLUMNS = ("corner", "temp_c", "code", "vtune_v", "itail_ma", "f_out_ghz", "p_out_dbm")
ENVELOPE_COLUMNS = ("temp_c", "run", "time_ns", "base_swing_v", "out_swing_v")
ENVELOPE_CORNER = "tt"
ENVELOPE_RUNS = ("low", "high")
# Each run keeps at most this many of its periods, a few hundred points for the record.
ENVELOPE_POINTS = 120
VTUNE_LOW_V = post.VTUNE_LOW_MV / 1000
VTUNE_HIGH_V = post.VTUNE_HIGH_MV / 1000
VTUNE_TOLERANCE_V = 1e-6
MINIMUM_CURVE_POINTS = 3

# picture size
DPI = 80
PNG_LIMIT_BYTES = 60_000
PALETTE_COLOURS = 64
PANEL_SIZE_IN = (3.3, 3.0)

PLOTS = {
    "tuning_curves": "tuning_curves.png",
    "power_and_gain": "power_and_gain.png",
    "startup_envelope": "startup_envelope.png",
}


class PlotError(Exception):
    pass


class Curve(NamedTuple):
    vtune_v: np.ndarray
    itail_ma: np.ndarray
    f_out_ghz: np.ndarray
    p_out_dbm: np.ndarray


def corner_temperatures(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read the corners ({error})") from None
    temperatures = {corner.get("name"): corner.get("temp") for corner in corners}
    missing = [corner for corner in records.CORNERS if not isinstance(temperatures.get(corner), (int, float))]
    if missing:
        raise PlotError(f"{path} gives no temperature for corner {', '.join(missing)}")
    return {corner: temperatures[corner] for corner in records.CORNERS}


def startup_temperatures(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read the start-up row ({error})") from None
    found = [row.get("at", {}).get("temp") for row in rows if row.get("figure") == "startup.t90_ns"]
    if len(found) != 1 or not found[0]:
        raise PlotError(f"{path} has no single start-up row with its temperatures")
    return tuple(found[0])


def _number(text, path, number, column):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {number}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {number}: {column} is {text}")
    return value


def _table(path, columns):
    # leading comment lines say how the record was made, and the first other line names the columns
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    rows = list(csv.reader(lines[start:]))
    if not rows:
        raise PlotError(f"{path} has no header line")
    header, body = rows[0], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: missing column {', '.join(missing)} (header has {','.join(header)})")
    table = []
    for offset, fields in enumerate(body, start + 2):
        if not fields:
            raise PlotError(f"{path} line {offset}: empty line")
        if len(fields) != len(header):
            raise PlotError(f"{path} line {offset}: {len(fields)} fields, expected {len(header)}")
        table.append((offset, dict(zip(header, fields))))
    if not table:
        raise PlotError(f"{path} has no rows")
    return table


def read_maps(path=MAPS_RECORD):
    points = {}
    for number, row in _table(path, MAPS_COLUMNS):
        corner = row["corner"].strip()
        if not re.fullmatch(r"\w+", corner):
            raise PlotError(f"{path} line {number}: '{corner}' is not a corner name")
        values = [_number(row[name], path, number, name) for name in MAPS_COLUMNS[1:]]
        temperature, code = values[0], values[1]
        if not (code.is_integer() and 0 <= code < post.BAND_CODES):
            raise PlotError(f"{path} line {number}: code {row['code']} is not a band code")
        points.setdefault((corner, temperature, int(code)), []).append(values[2:])
    maps = {}
    for key, values in points.items():
        table = np.array(sorted(values))
        if (np.diff(table[:, 0]) <= 0).any():
            raise PlotError(f"{path}: {key[0]} at {key[1]:g} C, code {key[2]} repeats a vtune level")
        maps[key] = Curve(*table.T)
    return maps


def curve(maps, corner, temperature, code):
    found = maps.get((corner, float(temperature), code))
    if found is None:
        raise PlotError(f"the model record has no code {code} for {corner} at {temperature:g} C")
    vtune = found.vtune_v
    if len(vtune) < MINIMUM_CURVE_POINTS:
        raise PlotError(f"{corner} at {temperature:g} C, code {code} has {len(vtune)} vtune levels")
    if abs(vtune[0] - VTUNE_LOW_V) > VTUNE_TOLERANCE_V or abs(vtune[-1] - VTUNE_HIGH_V) > VTUNE_TOLERANCE_V:
        raise PlotError(
            f"{corner} at {temperature:g} C, code {code} runs from {vtune[0]:g} to {vtune[-1]:g} V, not {VTUNE_LOW_V:g} to {VTUNE_HIGH_V:g} V"
        )
    return found


def tuning_gain(vtune_v, f_out_ghz):
    return np.gradient(np.asarray(f_out_ghz, dtype=float), np.asarray(vtune_v, dtype=float), edge_order=2)


def recorded_curves(maps, temperatures, codes_path=None):
    curves = {}
    for corner, temperature in temperatures.items():
        try:
            code = records.recorded_code(corner, codes_path)
        except records.RecordError as error:
            raise PlotError(str(error)) from None
        curves[corner] = (code, curve(maps, corner, temperature, code))
    return curves


def save(figure, path):
    # The picture is cut to a palette of PALETTE_COLOURS, which brings a line plot to about a quarter of its full-colour size.
    path = Path(path)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise PlotError(f"{path.name} is {size} bytes, over the {PNG_LIMIT_BYTES} that a document picture may take")
    return size


def _panels(count, sharey=False):
    figure, axes = plt.subplots(
        1, count, figsize=(PANEL_SIZE_IN[0] * count, PANEL_SIZE_IN[1]), sharey=sharey, constrained_layout=True
    )
    return figure, np.atleast_1d(axes)


def frequency_plot(maps, temperatures, path):
    figure, axes = _panels(len(temperatures), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, post.BAND_CODES))
    for axis, (corner, temperature) in zip(axes, temperatures.items()):
        axis.axhspan(post.BAND_LOW_HZ / 1e9, post.BAND_HIGH_HZ / 1e9, color="0.85", linewidth=0)
        for code in range(post.BAND_CODES):
            line = curve(maps, corner, temperature, code)
            axis.plot(line.vtune_v, line.f_out_ghz, color=colours[code], linewidth=1.2, label=f"code {code}")
        axis.set_title(f"{corner}, {temperature:g} C", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("output frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=2, loc="upper left")
    figure.suptitle(f"Output frequency against vtune, model view ({_shown(MAPS_RECORD)})", fontsize=10)
    return save(figure, path)


def power_and_gain_plot(maps, temperatures, path, codes_path=None):
    curves = recorded_curves(maps, temperatures, codes_path)
    figure, (power, gain) = _panels(2)
    for corner, (code, line) in curves.items():
        label = f"{corner}, {temperatures[corner]:g} C, code {code}"
        power.plot(line.vtune_v, line.p_out_dbm, linewidth=1.2, label=label)
        gain.plot(line.vtune_v, tuning_gain(line.vtune_v, line.f_out_ghz), linewidth=1.2, label=label)
    power.set_ylabel("output power (dBm)")
    gain.set_ylabel("tuning gain dF/dVtune (GHz/V)")
    for axis in (power, gain):
        axis.set_xlabel("vtune (V)")
        axis.grid(linewidth=0.3)
    power.legend(fontsize=7)
    figure.suptitle(f"Output power and tuning gain at each corner's recorded code\nmodel view ({_shown(MAPS_RECORD)})", fontsize=10)
    return save(figure, path), {corner: code for corner, (code, _) in curves.items()}


def read_envelope(path=ENVELOPE_RECORD):
    runs = {}
    for number, row in _table(path, ENVELOPE_COLUMNS):
        run = row["run"].strip()
        if run not in ENVELOPE_RUNS:
            raise PlotError(f"{path} line {number}: run '{run}' is not one of {', '.join(ENVELOPE_RUNS)}")
        values = [_number(row[name], path, number, name) for name in ("temp_c", "time_ns", "base_swing_v", "out_swing_v")]
        runs.setdefault((values[0], run), []).append(values[1:])
    envelopes = {}
    for key, values in runs.items():
        table = np.array(values)
        if len(table) < 2 or (np.diff(table[:, 0]) <= 0).any():
            raise PlotError(f"{path}: the {key[1]} run at {key[0]:g} C has no increasing time")
        envelopes[key] = table.T
    temperatures = sorted({temperature for temperature, _ in envelopes})
    missing = [f"{run} at {temperature:g} C" for temperature in temperatures for run in ENVELOPE_RUNS if (temperature, run) not in envelopes]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return envelopes


def envelope_plot(envelopes, path):
    figure, (base, out) = _panels(2)
    styles = {"low": "tab:blue", "high": "tab:red"}
    dashes = ["-", "--", ":", "-."]
    temperatures = sorted({temperature for temperature, _ in envelopes})
    for index, temperature in enumerate(temperatures):
        for run in ENVELOPE_RUNS:
            time, base_swing, out_swing = envelopes[temperature, run]
            label = f"{run} vtune, {temperature:g} C"
            style = {"color": styles[run], "linestyle": dashes[index % len(dashes)], "linewidth": 1.1, "label": label}
            base.plot(time, base_swing, **style)
            out.plot(time, out_swing, **style)
    base.set_ylabel("differential base swing (V peak to peak)")
    out.set_ylabel("output swing (V peak to peak)")
    for axis in (base, out):
        axis.set_xlabel("time after the supply step (ns)")
        axis.grid(linewidth=0.3)
    base.legend(fontsize=7)
    figure.suptitle(f"Start-up envelope at {ENVELOPE_CORNER} after the supply step\nextracted core ({_shown(ENVELOPE_RECORD)})", fontsize=10)
    return save(figure, path)


def _shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def supply_start(time, vdd):
    supply = vdd[-1]
    if not supply > 0:
        raise PlotError(f"vdd ends at {supply:.4g} V")
    if vdd[0] > 0.01 * supply:
        return time[0]
    return measure.crossings(time, vdd, 0.01 * supply, "rise")[0]


def run_envelope(path):
    # the envelope over each whole period from the supply step on, as post.py reads t90
    try:
        table = measure.read_table(path, post.STARTUP_COLUMNS)
        time = table["time"]
        begin = supply_start(time, table["vdd"])
        base = table["vb1"] - table["vb2"]
        fundamental = measure.frequency(time, base, start=time[-1] - 0.2 * (time[-1] - time[0]))
        middles, base_swing = measure.envelope(time, base, fundamental)
        _, out_swing = measure.envelope(time, table["vout"], fundamental)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    kept = middles >= begin
    return (middles[kept] - begin) * 1e9, base_swing[kept], out_swing[kept]


def decimate(count, points=ENVELOPE_POINTS):
    stride = max(1, math.ceil(count / points))
    index = np.arange(count - 1, -1, -stride)[::-1]
    return index


def startup_folders(folder, corner=ENVELOPE_CORNER, temperatures=None):
    temperatures = temperatures or startup_temperatures()
    runs = Path(folder) / "spec" / "startup"
    found = {}
    for place in sorted(runs.glob(f"{corner}_temp_*")) if runs.is_dir() else []:
        match = re.fullmatch(rf"{corner}_temp_(-?\d+(?:\.\d+)?)", place.name)
        if match and place.is_dir():
            found[float(match[1])] = place
    missing = [temperature for temperature in temperatures if float(temperature) not in found]
    if missing:
        raise PlotError(f"{runs} has no start-up run at {corner} and {', '.join(f'{value:g} C' for value in missing)}")
    return {temperature: found[float(temperature)] for temperature in temperatures}


def envelope_rows(folders):
    rows = []
    for temperature, place in folders.items():
        for run in ENVELOPE_RUNS:
            time, base_swing, out_swing = run_envelope(place / f"startup_{run}.dat")
            for index in decimate(len(time)):
                rows.append([f"{temperature:g}", run, f"{time[index]:.4f}", f"{base_swing[index]:.4f}", f"{out_swing[index]:.4f}"])
    return rows


def write_envelope(rows, path=ENVELOPE_RECORD, corner=ENVELOPE_CORNER):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {ENVELOPE_GENERATOR} from signoff sim startup at {corner}, extracted core; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(ENVELOPE_COLUMNS)
        writer.writerows(rows)


def record_envelope(run_signoff=records.run_signoff, folder=STARTUP_FOLDER, path=ENVELOPE_RECORD, temperatures=None):
    result = run_signoff("startup", ENVELOPE_CORNER, out=folder)
    try:
        folders = startup_folders(folder, temperatures=temperatures)
    except PlotError as error:
        raise PlotError(f"{error}\n{result.stdout}{result.stderr}") from None
    rows = envelope_rows(folders)
    write_envelope(rows, path)
    return rows


def plots(doc=DOC, maps_path=MAPS_RECORD, envelope_path=ENVELOPE_RECORD, codes_path=None):
    # every plot is tried, so that one missing record does not hide the state of the others
    temperatures = corner_temperatures()
    written, failures = {}, {}

    def maps():
        return read_maps(maps_path)

    makers = {
        "tuning_curves": lambda target: frequency_plot(maps(), temperatures, target),
        "power_and_gain": lambda target: power_and_gain_plot(maps(), temperatures, target, codes_path)[0],
        "startup_envelope": lambda target: envelope_plot(read_envelope(envelope_path), target),
    }
    for name, make in makers.items():
        target = Path(doc) / PLOTS[name]
        try:
            written[target] = make(target)
        except PlotError as error:
            failures[target] = str(error)
    return written, failures


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the committed records, or record the start-up envelope.")
    parser.add_argument("action", nargs="?", choices=["plots", "envelope"], default="plots")
    options = parser.parse_args()
    try:
        if options.action == "envelope":
            rows = record_envelope()
            print(f"{_shown(ENVELOPE_RECORD)}: {len(rows)} points")
            return 0
        written, failures = plots()
    except (PlotError, records.RecordError) as error:
        print(f"plots.py {options.action}: {error}", file=sys.stderr)
        return 1
    for target, size in written.items():
        print(f"{_shown(target)}: {size} bytes")
    for target, message in failures.items():
        print(f"plots.py: {_shown(target)} not drawn: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
