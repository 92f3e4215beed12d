import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_response import draw_corners, draw_limits  # noqa: E402
from wrdata import TableError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RUN = ROOT / "build" / "signoff" / "lna"
SPEC = RUN / "spec"
VALUES = SPEC / "values.csv"
REPORT = RUN / "report.json"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OUTPUTS = ["datasheet_results.rst", "datasheet_comparison.rst", "datasheet_band.png", "datasheet_iip3.png"]

LABELS = {
    "gain": "gain, lowest in band",
    "s11": "S11, highest in band",
    "nf": "noise figure, highest in band",
    "nf_mismatch": "noise figure, ten mismatch samples",
    "gain_mismatch": "gain, ten mismatch samples",
    "iip3": "input IP3, tones at 7.4 and 7.8 GHz",
    "stability_k": "Rollett k, lowest from 0.1 to 30 GHz",
    "stability_delta": "\\|delta\\|, highest from 0.1 to 30 GHz",
    "power": "power, bias and buffer included",
    "model_gain": "model gain error at 6.5 GHz",
    "function": "tone gain from a supply ramp",
    "function_typical": "UWB pulse gain from a supply ramp",
    "nf_typical": "noise figure at tt, stretch",
    "iip3_band": "input IP3, lowest across the band, stretch",
    "wake_ready": "en sampled high to ready",
    "wake_gain": "6.5 GHz gain from ready on",
    "wake_settled": "gain from ready against settled gain",
    "pd_current": "vdd current in power-down",
    "logic_bench": "sequencer bench failures",
    "logic_reset": "sequencer outputs unknown after reset",
    "flow_violations": "sequencer flow violations",
    "flow_setup_slow": "sequencer setup slack, slow",
    "flow_hold_slow": "sequencer hold slack, slow",
    "flow_setup_fast": "sequencer setup slack, fast",
    "flow_hold_fast": "sequencer hold slack, fast",
}
SEQUENCER_BENCH = "logic"
FLOW_BENCH = "flow"
TRANSISTORS = "transistors, extracted core and buffer"
SOURCES = {"model.gain_error_db": "model against transistors"}
MODEL_BENCH = "model"
AGREEMENT = 1e-5                        # relative, for a figure that a run prints twice (meas and echo)


class DatasheetError(Exception):
    pass


# READING

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_text(path, hint=""):
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}{hint}") from None


def read_limits(path=LIMITS):
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = limits.get("corner", [])
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no spec rows")
    names = [corner["name"] for corner in corners]
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row.get('name')} has neither min nor max")
        for corner in row.get("corners", []):
            if corner not in names:
                raise DatasheetError(f"{path}: row {row['name']} names corner {corner}, which is not defined")
    return corners, rows


def read_values(path=VALUES):
    text = read_text(path, " (run signoff run signoff/lna.toml)")
    lines = list(csv.DictReader(text.splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: no figures")

    # (row, corner, sample) to value, sample None for the nominal run
    values = {}
    for line_number, line in enumerate(lines, start=2):
        where = f"{path}:{line_number}"
        if any(line.get(column) in (None, "") for column in ("row", "where", "value")):
            raise DatasheetError(f"{where}: a column is missing")
        place = line["where"].split()
        if len(place) == 1:
            key = (line["row"], place[0], None)
        elif len(place) == 3 and place[1] == "sample" and place[2].isdigit():
            key = (line["row"], place[0], int(place[2]))
        else:
            raise DatasheetError(f"{where}: cannot read the place '{line['where']}'")
        value = number(line["value"], where)
        if key in values and not math.isclose(values[key], value, rel_tol=AGREEMENT, abs_tol=1e-12):
            raise DatasheetError(f"{where}: {line['row']} at {line['where']} reads both {values[key]} and {value}")
        values.setdefault(key, value)
    return values


def read_report(path=REPORT):
    try:
        report = json.loads(read_text(path, " (the run has not finished)"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not report.get("verdict"):
        raise DatasheetError(f"{path}: no verdict, so the run has not finished")
    spec = report.get("checks", {}).get("spec")
    if not spec or not spec.get("items"):
        raise DatasheetError(f"{path}: the run has no spec check")
    return report


def printed(path, name):
    found = set(re.findall(rf"^{re.escape(name)} = (\S+)$", read_text(path), re.MULTILINE))
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times, expected once")
    return number(found.pop(), f"{path}: {name}")


def read_csv(path, columns):
    lines = list(csv.DictReader(read_text(path).splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: no data rows")
    return [tuple(number(line.get(column), f"{path}:{index}") for column in columns)
            for index, line in enumerate(lines, start=2)]


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


# The run must have read the committed files that this tree holds, or the
# table would describe another circuit. Built netlists and GDS are not compared.
def check_inputs(report):
    tracked = set(git("ls-files").split())
    compared = 0
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name not in tracked:
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} differs from the file that the last signoff run read; "
                                 "run signoff run signoff/lna.toml again")
        compared += 1
    if not compared:
        raise DatasheetError(f"{REPORT}: names no committed input, so the run cannot be matched to this tree")
    return compared


def tree_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] not in [f"doc/{name}" for name in OUTPUTS])
    if not changed:
        return f"commit {commit}, with no uncommitted changes"
    return f"commit {commit}, with uncommitted changes to {', '.join(changed)}"


def comment(report, compared):
    failed = sorted(name for name, check in report["checks"].items() if check.get("status") in ("fail", "error"))
    verdict = f"verdict {report['verdict']}"
    if failed:
        verdict += f", failed: {', '.join(failed)}"
    return [
        ".. Generated by make datasheet (doc/datasheet.py) from the last signoff run of",
        f"   signoff/lna.toml in build/signoff/lna/ ({verdict}; spec check {report['checks']['spec']['status']}),",
        f"   on the tree at {tree_state()}.",
        f"   The {compared} committed files that the run read match this tree. Edits are lost on the next run.",
        "",
    ]


# FORMATTING

def show(value):
    places = 2 if value == 0 else max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def spread(values):
    low, high = min(values), max(values)
    return show(low) if show(low) == show(high) else f"{show(low)} to {show(high)}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def grid_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]

    def rule(character):
        return "+" + "+".join(character * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    lines = [rule("-"), line(header), rule("=")]
    for cells in body:
        lines += [line(cells), rule("-")]
    return lines


# RESULTS TABLE

def row_figures(row, corners, values):
    name = row["name"]
    row_corners = row.get("corners", corners)
    samples = row.get("samples")
    figures = {}
    # a row whose bench is not built yet has no figure anywhere, and the run lists it as pending
    if not any(key[0] == name for key in values):
        return None
    for corner in row_corners:
        if samples:
            keys = [(name, corner, sample) for sample in range(1, samples + 1)]
            missing = [str(key[2]) for key in keys if key not in values]
            if missing:
                raise DatasheetError(f"{VALUES}: row {name} at {corner} has no figure for sample {', '.join(missing)}")
            figures[corner] = [values[key] for key in keys]
        elif (name, corner, None) in values:
            figures[corner] = [values[(name, corner, None)]]
        else:
            raise DatasheetError(f"{VALUES}: row {name} has no figure at {corner}")

    strays = sorted({key[1] for key in values if key[0] == name} - set(row_corners))
    if strays:
        raise DatasheetError(f"{VALUES}: row {name} has figures at {', '.join(strays)}, "
                             "which its limits do not name, so the run is not of these limits")
    return figures


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


# The run judges every row, so its word stands, and the figures must agree with it.
# A stretch row's verdict is the word of its note in the spec check.
def status_of(row, figures, report):
    missed = any(outside(row, value) for sample in figures.values() for value in sample)
    if row.get("stretch"):
        notes = [note for note in report["checks"]["spec"].get("notes", [])
                 if note.startswith(f"stretch row {row['name']}, ")]
        if len(notes) != 1:
            raise DatasheetError(f"{REPORT}: no single note for stretch row {row['name']}")
        words = notes[0].split(", ", 1)[1].split()[0]
        if words not in ("met", "missed"):
            raise DatasheetError(f"{REPORT}: the note for stretch row {row['name']} says neither met nor missed")
        if (words == "missed") != missed:
            raise DatasheetError(f"stretch row {row['name']}: the run notes it {words}, "
                                 f"which the figures in {VALUES} do not give")
        return f"stretch {words}"
    items = [item for item in report["checks"]["spec"]["items"] if item.get("name") == row["name"]]
    if len(items) != 1 or items[0].get("status") not in ("pass", "fail"):
        raise DatasheetError(f"{REPORT}: no single pass or fail for row {row['name']}")
    if (items[0]["status"] == "fail") != missed:
        raise DatasheetError(f"row {row['name']}: the run reports {items[0]['status']}, "
                             f"which the figures in {VALUES} do not give")
    return "missed" if missed else "met"


def source_of(row):
    bench = row["figure"].split(".")[0]
    if row["figure"] in SOURCES:
        return SOURCES[row["figure"]]
    if bench == SEQUENCER_BENCH:
        return "RTL in Icarus"
    if bench == FLOW_BENCH:
        return "OpenROAD flow"
    return "model" if bench == MODEL_BENCH else TRANSISTORS


def results(corners, rows, values, report):
    names = [corner["name"] for corner in corners]
    table = []
    for row in rows:
        figures = row_figures(row, names, values)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        cells = [LABELS.get(row["name"], row["name"]) + unit, limit_text(row), source_of(row)]
        if figures is None:
            cells += ["-" for corner in names]
            table.append({"row": row, "cells": cells + ["pending, no bench"], "figures": {}, "status": "pending"})
            continue
        cells += [spread(figures[corner]) if corner in figures else "-" for corner in names]
        status = status_of(row, figures, report)
        table.append({"row": row, "cells": cells + [status], "figures": figures, "status": status})
    return table


def not_met(table):
    lines = []
    for entry in table:
        if entry["status"] in ("met", "stretch met"):
            continue
        row, figures = entry["row"], entry["figures"]
        if entry["status"] == "pending":
            lines.append(f"- The row {row['name']} has no bench yet and stands in signoff/pending.")
            continue
        flat = [(value, corner) for corner, sample in figures.items() for value in sample]
        value, corner = min(flat) if "min" in row else max(flat)
        count = sum(any(outside(row, value) for value in sample) for sample in figures.values())
        unit = f" {row['unit']}" if row.get("unit") else ""
        kind = "stretch row" if row.get("stretch") else "row"
        if len(figures) == 1:
            reading = f"at {corner}, with {show(value)}{unit}"
        else:
            extreme = "lowest" if "min" in row else "highest"
            reading = f"at {count} of its {len(figures)} corners, {extreme} {show(value)}{unit} at {corner}"
        lines.append(f"- The {kind} {row['name']} is missed {reading} against {limit_text(row)}{unit}.")
    return lines or ["- Every row is met, the stretch rows included."]


def unrowed(corners):
    names = [corner["name"] for corner in corners]
    power = [printed(SPEC / "tone" / corner / "run.log", "power_mw") for corner in names]
    margin = [printed(SPEC / "tone" / corner / "post.log", "margin_min_mv") for corner in names]
    compression = []
    for corner in names:
        points = dict(read_csv(SPEC / "model" / corner / "model_compression.csv", ("frequency_ghz", "p1db_dbm")))
        if 6.5 not in points:
            raise DatasheetError(f"model_compression.csv at {corner}: no point at 6.5 GHz")
        compression.append(points[6.5])
    two_tone = [printed(SPEC / "model" / corner / "command.log", "transistor_iip3_dbm") if corner == "tt" else None
                for corner in names]
    return [
        ["power (mW)", "tone bench, idle window", [show(value) for value in power]],
        ["smallest vds over vdsat (mV)", "tone bench, every mirror and RF device", [show(value) for value in margin]],
        ["input 1 dB compression at 6.5 GHz (dBm)", "model", [show(value) for value in compression]],
        ["input IP3, transistor two-tone at 7.4 and 7.8 GHz (dBm)", TRANSISTORS,
         [show(value) if value is not None else "-" for value in two_tone]],
    ]


def results_text(corners, table, report, compared):
    names = [corner["name"] for corner in corners]
    lines = comment(report, compared)
    lines += grid_table(["row", "limit", "from"] + names + ["status"], [entry["cells"] for entry in table])
    lines += ["", "Rows not met:", ""] + not_met(table)
    lines += ["", "Figures of the same run that no row judges:", ""]
    lines += grid_table(["figure", "from"] + names,
                        [[label, source] + cells for label, source, cells in unrowed(corners)])
    return "\n".join(lines) + "\n"


# COMPARISON WITH THE PUBLISHED DESIGN

# A Low Power CMOS UWB LNA with Sub-1V Supply Voltage and Noise Cancellation Technique,
# typed in with the table or section that each figure comes from.
PUBLISHED = {
    "band (GHz)": "2 to 12 (Table 4)",
    "supply (V)": "0.8, with the buffer at 1.0 (section 3-1)",
    "power (mW)": "4.89 schematic and 4.42 after layout, buffer excluded (Table 4), "
                  "and 7.93 in the buffer (section 3-1)",
    "gain (dB)": "S21 17.49 schematic and 17.2 after layout, into 50 ohm (Table 4), "
                 "12 to 19.5 over its corners (Table 3)",
    "S11 (dB)": "below -9.24 schematic and below -9 after layout (Table 4)",
    "noise figure (dB)": "3.59 schematic and 4.18 after layout (Table 4), "
                         "2.6 to 4.18 over its corners (Table 3)",
    "input IP3 (dBm)": "-3.49, tones at 7.4 and 7.8 GHz (section 3-1)",
    "Rollett k": "above 1 across the band (sections 3-1 and 3-2)",
    "G BW / (P (F - 1))": None,
}


def figure_of_merit(gain_db, band_ghz, power_mw, nf_db):
    # gain and noise factor as power ratios, bandwidth in GHz, power in mW
    return 10 ** (gain_db / 10) * band_ghz / (power_mw * (10 ** (nf_db / 10) - 1))


# The published figures of merit, from the figures typed in above and, for
# "Design of a low-power CMOS ultra-wideband low-noise amplifier with a
# noise-cancelling technique", its section 3: 10.4 dB lowest gain from 3.1 to
# 10.6 GHz, 5.4 dB highest noise figure and 15.2 mW with its output buffer.
PUBLISHED["G BW / (P (F - 1))"] = (
    f"{figure_of_merit(17.2, 10, 4.42, 4.18):.1f} after layout with the buffer excluded (Table 4), "
    f"{figure_of_merit(17.2, 10, 4.42 + 7.93, 4.18):.1f} with the buffer's 7.93 mW (section 3-1), "
    f"and {figure_of_merit(10.4, 7.5, 15.2, 5.4):.1f} for the current-reuse design of Design of a low-power CMOS "
    "ultra-wideband low-noise amplifier with a noise-cancelling technique (section 3)")


def comparison(table, corners):
    figures = {entry["row"]["name"]: entry["figures"] for entry in table}

    def typical(name):
        if "tt" not in figures.get(name, {}):
            raise DatasheetError(f"{VALUES}: row {name} has no figure at tt for the comparison")
        return show(figures[name]["tt"][0])

    def over_corners(name):
        if name not in figures:
            raise DatasheetError(f"{LIMITS}: no row {name} for the comparison")
        return spread([value for sample in figures[name].values() for value in sample])

    vdd = [corner["vdd"] for corner in corners]
    power = [printed(SPEC / "tone" / corner["name"] / "run.log", "power_mw") for corner in corners]
    ours = {
        "band (GHz)": "3.1 to 10.6",
        "supply (V)": f"{min(vdd):g} to {max(vdd):g}, one supply",
        "power (mW)": f"{typical('power')} at tt, bias and buffer included, and {spread(power)} over the corners",
        "gain (dB)": f"{typical('gain')} at tt and {over_corners('gain')} over the corners, "
                     "lowest in band into the mixer load",
        "S11 (dB)": f"{typical('s11')} at tt and {over_corners('s11')} over the corners, highest in band",
        "noise figure (dB)": f"{typical('nf')} at tt and {over_corners('nf')} over the corners, highest in band",
        "input IP3 (dBm)": f"{typical('iip3')} at tt and {over_corners('iip3')} over the corners (model), "
                           "tones at 7.4 and 7.8 GHz",
        "Rollett k": f"at least {show(min(value for sample in figures['stability_k'].values() for value in sample))} "
                     "from 0.1 to 30 GHz",
        "G BW / (P (F - 1))": merit_text(figures, corners, power),
    }
    return [[name, published, ours[name]] for name, published in PUBLISHED.items()]


def merit_text(figures, corners, power):
    # lowest gain and highest noise figure in band at each corner, with that corner's power
    merits = {}
    for corner, corner_power in zip(corners, power):
        name = corner["name"]
        if name not in figures["gain"] or name not in figures["nf"]:
            raise DatasheetError(f"{VALUES}: no gain or noise figure at {name} for the figure of merit")
        merits[name] = figure_of_merit(figures["gain"][name][0], 7.5, corner_power, figures["nf"][name][0])
    worst = min(merits, key=merits.get)
    return (f"{merits['tt']:.1f} at tt and {merits[worst]:.1f} at {worst}, from the rows gain and nf and the tone "
            "bench's power, with the gain into the mixer load")


def comparison_text(table, corners, report, compared):
    lines = comment(report, compared)
    lines += grid_table(["figure", "published design", "this design"], comparison(table, corners))
    return "\n".join(lines) + "\n"


def png(figure, dpi):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    plt.close(figure)
    return buffer.getvalue()


# PLOTS

def model_gain(corner):
    path = SPEC / "model" / corner / "model_ac.dat"
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != ["frequency", "gain_db"]:
        raise DatasheetError(f"{path}: expected the columns frequency and gain_db")
    points = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != 2:
            raise DatasheetError(f"{path}:{index}: expected two fields")
        points.append([number(field, f"{path}:{index}") for field in line])
    return [point[0] / 1e9 for point in points], [point[1] for point in points]


def plot_band(corners, rows):
    names = [corner["name"] for corner in corners]
    limits = {row["name"]: row for row in rows}
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.9))
    try:
        draw_corners(axes, names, SPEC)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    for index, corner in enumerate(names):
        frequency, gain = model_gain(corner)
        axes[0].plot(frequency, gain, color=f"C{index}", linestyle="--", linewidth=0.9)
    draw_limits(axes, {"gain": limits["gain"]["min"], "s11": limits["s11"]["max"], "nf": limits["nf"]["max"]})
    for axis in axes:
        axis.set_xlim(3.1, 10.6)
    axes[0].set_ylim(bottom=limits["gain"]["min"] - 8)
    axes[0].plot([], [], color="0.3", linestyle="--", linewidth=0.9, label="model")
    axes[0].legend(fontsize=7, ncol=2, loc="lower left")

    figure.suptitle("Generated by make datasheet from the last signoff run: transistors with the core and buffer extracted, "
                    "the fitted model's gain dashed", fontsize=9)
    figure.tight_layout()
    return png(figure, 90)


def plot_iip3(corners, rows):
    names = [corner["name"] for corner in corners]
    limits = {row["name"]: row for row in rows}
    figure, axis = plt.subplots(figsize=(8, 5))
    for index, corner in enumerate(names):
        pairs = sorted(read_csv(SPEC / "model" / corner / "model_band.csv", ("f1_ghz", "f2_ghz", "iip3_dbm")))
        axis.plot([(first + second) / 2 for first, second, _ in pairs], [iip3 for _, _, iip3 in pairs],
                  "o-", color=f"C{index}", markersize=3, label=corner)
        main = [iip3 for first, second, iip3 in pairs if (first, second) == (7.4, 7.8)]
        if len(main) != 1:
            raise DatasheetError(f"model_band.csv at {corner}: no single tone pair at 7.4 and 7.8 GHz")
        axis.plot(7.6, main[0], "o", color=f"C{index}", markersize=9, markerfacecolor="none")

    # LIMITS
    limit, stretch = limits["iip3"]["min"], limits["iip3_band"]["min"]
    axis.plot([7.4, 7.8], [limit, limit], color="black", linewidth=2.5)
    axis.annotate(f"limit {limit:g} dBm for tones at 7.4 and 7.8 GHz (circled)", (7.8, limit),
                  textcoords="offset points", xytext=(8, -3), fontsize=8)
    axis.axhline(stretch, color="black", linestyle="--", linewidth=0.8)
    axis.annotate(f"stretch {stretch:g} dBm across the band", (3.2, stretch),
                  textcoords="offset points", xytext=(0, 4), fontsize=8)

    axis.set_xlim(3.1, 10.6)
    axis.set_xlabel("centre of the tone pair (GHz), tones 0.4 GHz apart")
    axis.set_ylabel("input IP3 (dBm)")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("Model fitted to the extracted core and buffer at each corner. "
                   "Generated by make datasheet from the last signoff run", fontsize=9)
    figure.tight_layout()
    return png(figure, 100)


def main():
    try:
        report = read_report()
        compared = check_inputs(report)
        corners, rows = read_limits()
        values = read_values()
        table = results(corners, rows, values, report)
        contents = [
            results_text(corners, table, report, compared).encode(),
            comparison_text(table, corners, report, compared).encode(),
            plot_band(corners, rows),
            plot_iip3(corners, rows),
        ]
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # written only once every part has been read, so a failed run leaves the old set whole
    for name, content in zip(OUTPUTS, contents):
        (DOC / name).write_bytes(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
