import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LNA_SPICE = ROOT / "spice" / "lna.spice"


class PageError(Exception):
    pass


def nominal_r1_um(path=LNA_SPICE):
    # R1's length in um, as the .param line of the LNA's top level sets it
    try:
        text = path.read_text()
    except OSError as error:
        raise PageError(f"cannot read {path}: {error.strerror}")
    lengths = re.findall(r"^\.param r1_length=([0-9.]+)u\s*$", text, re.MULTILINE)
    if len(lengths) != 1:
        raise PageError(f"{path}: {len(lengths)} .param lines set r1_length in um, not one")
    return float(lengths[0])


# SIGNOFF RUN FOLDERS
# Each FOLDER is a signoff sim --out folder, FOLDER.log is what that signoff
# sim printed, and FOLDER.tree the commit that it ran on (git describe --dirty).
class Run:
    def __init__(self, folder, benches):
        self.folder = Path(folder).resolve()
        self.benches = benches
        self.log = read_text(self.folder.with_suffix(".log"))
        self.tree = read_text(self.folder.with_suffix(".tree")).strip()
        if not re.fullmatch(r"[0-9a-f]{7,}(-dirty)?", self.tree):
            raise PageError(f"{self.folder}.tree holds '{self.tree}', not a commit")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.header, self.verdicts = read_verdicts(self.folder / "spec" / "table.md")
        self.netlists = netlist_line(self.log, self.folder)
        self.places = {bench: printed_places(self.log, bench) for bench in benches}
        self.places_in_order = []
        for bench in benches:
            if not self.places[bench]:
                raise PageError(f"{self.folder}.log has no line of bench {bench}")
            for place in self.places[bench]:
                if place not in self.places_in_order:
                    self.places_in_order.append(place)

    def require(self, rows):
        """Every bench must have put a value of one of its rows in values.csv at every place it ran."""
        for bench in self.benches:
            names = [name for name, figure in rows.items() if figure.split(".")[0] == bench]
            if not names:
                raise PageError(f"no row of the configuration reads bench {bench}")
            for place in self.places[bench]:
                if not any(place in self.values.get(name, {}) for name in names):
                    raise PageError(f"bench {bench} gave no values at {place} ({self.folder}/spec/values.csv)")

    def figures(self, row, place):
        if place not in self.values.get(row, {}):
            raise PageError(f"row {row} has no value at {place} ({self.folder}/spec/values.csv)")
        return self.values[row][place]

    def figure(self, row, place):
        """The one value of a row at a place; repeated prints must agree to four digits."""
        values = self.figures(row, place)
        if len({f"{value:.4g}" for value in values}) > 1:
            raise PageError(f"row {row} has {len(values)} different values at {place}")
        return values[0]

    def cell(self, row, place):
        values = sorted({float(f"{value:.4g}") for value in self.figures(row, place)})
        return " to ".join(f"{value:.4g}" for value in (values[0], values[-1])[:len(values)])


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PageError(f"cannot read {path}: {error.strerror}")


def read_values(path):
    values = {}
    with open_csv(path) as rows:
        if rows.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PageError(f"{path} starts with {rows.fieldnames}")
        for number, line in enumerate(rows, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PageError(f"{path}:{number}: '{line['value']}' is not a number")
            if not math.isfinite(value):
                raise PageError(f"{path}:{number}: non-finite value")
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    if not values:
        raise PageError(f"{path} holds no value")
    return values


class open_csv:
    def __init__(self, path):
        self.path = path

    def __enter__(self):
        try:
            self.handle = open(self.path, newline="")
        except OSError as error:
            raise PageError(f"cannot read {self.path}: {error.strerror}")
        return csv.DictReader(self.handle)

    def __exit__(self, *exception):
        self.handle.close()


def read_verdicts(path):
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 3 or set("".join(cells[1])) != {"-"}:
        raise PageError(f"{path} is not a table with rows")
    return cells[0], cells[2:]


def netlist_line(log, folder):
    for line in log.splitlines():
        if line.startswith("Not a sign-off."):
            return line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    raise PageError(f"{folder}.log has no line that names the netlists")


def printed_places(log, bench):
    places = []
    for line in log.splitlines():
        match = re.match(rf"{re.escape(bench)} ([^:]+): ", line)
        if match and match.group(1) not in places:
            places.append(match.group(1))
    return places


def config_rows(path):
    """Row name and figure of a configuration and every file it includes."""
    rows = {}
    text = tomllib.loads(read_text(ROOT / path))
    included = text.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        rows.update(config_rows(child))
    for row in text.get("spec", []):
        if "samples" not in row:
            rows[row["name"]] = row["figure"]
    return rows


def core_of(run):
    if re.search(r"\d+ more", run.netlists):
        raise PageError(f"signoff sim's line does not tell which cells were extracted ({run.netlists})")
    drawn = [cell for cell in ("core", "buffer") if not re.search(rf"\blna_{cell}\b", run.netlists)]
    if not drawn:
        return "the schematic core and buffer"
    return "the extracted " + " and ".join(drawn)


# TEXT
# A bar in a cell (|delta|) would start a substitution
def escaped(cell):
    return str(cell).replace("|", "\\|")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {escaped(cell)}".rstrip() for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def verdict_table(run):
    keep = [index for index, name in enumerate(run.header) if name not in ("Least", "Greatest")]
    return list_table([run.header[index] for index in keep],
                      [[row[index] for index in keep] for row in run.verdicts])


def tree_text(runs):
    trees = {run.tree for run in runs}
    if len(trees) > 1:
        raise PageError(f"the runs were made on different trees ({', '.join(sorted(trees))})")
    commit, _, dirty = trees.pop().partition("-")
    return f"commit {commit}" + (", with uncommitted changes" if dirty else "")


def header(target, run_text, runs):
    return (f".. Generated by make {target} (doc/run_pages.py) from {run_text} on "
            f"{tree_text(runs)}.\n   Edits are lost on the next run.\n")


def write(path, text):
    (ROOT / path).write_text(text)
    print(f"written to {path}")


# CORNER CROSSINGS
CROSSING_COLUMNS = [
    ("gain", "gain (dB)"), ("s11", "S11 (dB)"), ("nf", "NF (dB)"), ("stability_k", "k"),
    ("stability_delta", "|delta|"), ("power", "power (mW)"), ("function", "tone gain (dB)"),
    ("bias_margin", "margin (mV)"), ("current_m1", "M1 (mA)"), ("current_m2", "M2 (mA)"),
    ("current_m3", "M3 (mA)"), ("current_mb", "Mb (mA)"), ("wake_ready", "ready (ns)"),
    ("wake_gain", "wake gain (dB)"), ("wake_settled", "gain error (dB)"),
    ("pd_current", "power-down (uA)"), ("sequencer_off_current", "sequencer off (uA)"),
]


def crossings_page(arguments):
    config = "signoff/crossings.toml"
    rows = config_rows(config)
    runs = []
    for spec in arguments.runs:
        folder, _, benches = spec.partition(":")
        run = Run(folder, benches.split(","))
        run.require(rows)
        runs.append(run)

    corners = []
    for run in runs:
        corners += [place for place in run.places_in_order if place not in corners]
    columns = [(row, heading) for row, heading in CROSSING_COLUMNS
               if any(rows.get(row, "").split(".")[0] in run.benches for run in runs)]
    table = []
    for corner in corners:
        line = [corner]
        for row, _ in columns:
            run = next((run for run in runs if rows[row].split(".")[0] in run.benches), None)
            ran = corner in run.places[rows[row].split(".")[0]]
            line.append(run.cell(row, corner) if ran else "not run")
        table.append(line)

    commands = [f"``signoff sim {config} {' '.join(run.benches)}`` into {shown(run.folder)}"
                for run in runs]
    verdicts = "\n".join(f"{', '.join(run.benches)} (signoff sim reported: {run.netlists}):\n\n"
                         f"{verdict_table(run)}" for run in runs)
    text = f"""{header("crossings", " and ".join(commands), runs)}
LNA at the corner crossings
===========================

The crossings are the corners of signoff/crossings.toml, which includes signoff/lna.toml, so the runs take {core_of(runs[0])} with every other cell from its schematic.
Each bench runs once at each crossing that ``make crossings`` gives it, with the fixed seed and no mismatch samples.
The figures are the values that signoff wrote to values.csv in each run folder, and a figure printed twice with different digits is shown as a range.
The margin is the least vds - vdsat of every mirror and RF device, and the currents are the drain currents of M1, M2, M3 and Mb, all from the tone bench before its tone starts.

Figures
-------

{list_table(["corner"] + [heading for _, heading in columns], table)}
Row verdicts
------------

These are signoff's own verdicts over all the crossings of each run (table.md of the run folder).
Rows that the specification judges at tt alone (power) are judged here at every crossing, so a miss of the power row at 1.32 V is no miss of the specification.
The rows without a limit only record a figure.

{verdicts}"""
    write(arguments.output, text)


# LINEARITY
def linearity_page(arguments):
    config = "signoff/linearity.toml"
    run = Run(arguments.run, ["model"])
    run.require(config_rows(config))
    table = []
    for corner in run.places["model"]:
        model = run.figure("iip3", corner)
        transistor = run.figure("transistor_iip3", corner)
        table.append([corner, f"{transistor:.2f}", f"{run.figure('transistor_im3_slope', corner):.2f}",
                      f"{model:.2f}", f"{model - transistor:+.2f}", f"{run.figure('p1db', corner):.2f}",
                      f"{run.figure('model_gain', corner):.2f}"])
    heading = ["corner", "transistor IIP3 (dBm)", "IM3 slope (dB/dB)", "model IIP3 (dBm)",
               "model - transistor (dB)", "model P1dB at 6.5 GHz (dBm)", "model gain error at 6.5 GHz (dB)"]
    folder = shown(run.folder)
    text = f"""{header("linearity", f"``MODEL_TWO_TONE=every signoff sim {config} model`` into {folder}", [run])}
Linearity at the corners
========================

The model bench was run at each corner below with {core_of(run)} (signoff sim reported: {run.netlists}).
The Verilog-A model is fitted from that corner's own simulations of the extracted core, the buffer and the whole LNA, and then driven with two tones at 7.4 and 7.8 GHz at -40 and -35 dBm per tone.
The transistor figure is a transient of the whole circuit (benches/two_tone.sp, with its bias, supply and mixer load) at the same tones, at -30 and -25 dBm per tone, and the IM3 slope is read between those two levels.
Each IIP3 is the lower of the two intercepts, the one at 7.0 GHz or the one at 8.2 GHz.
The bench fails at any corner where the model reads more than 1 dB above the transistors.
P1dB is the available input power of a single 6.5 GHz tone at which the model's gain has fallen 1 dB, and the gain error is the model's gain at 6.5 GHz against the transistors' at the same corner.
Every figure is a value that signoff wrote to values.csv in {folder}/spec.

{list_table(heading, table)}
Row verdicts
------------

These are signoff's own verdicts over the corners above (table.md of the run folder).
The rows without a limit only record a figure.

{verdict_table(run)}"""
    write(arguments.output, text)


# MODEL SWEEPS
def read_points(path, keys, column):
    points = {}
    with open_csv(path) as rows:
        for number, line in enumerate(rows, start=2):
            try:
                point = tuple(float(line[key]) for key in keys)
                value = float(line[column])
            except (KeyError, TypeError, ValueError):
                raise PageError(f"{path}:{number}: a column is missing or not a number")
            if not math.isfinite(value) or point in points:
                raise PageError(f"{path}:{number}: non-finite or repeated point")
            points[point] = value
    if not points:
        raise PageError(f"{path} holds no point")
    return points


def sweep_table(path, keys, corners, values):
    points = sorted(values[corners[0]])
    for corner in corners:
        if sorted(values[corner]) != points:
            raise PageError(f"{corner} was swept at other points than {corners[0]}")
    with open(path, "w") as handle:
        handle.write(",".join(keys + corners) + "\n")
        for point in points:
            handle.write(",".join([f"{key:g}" for key in point] + [f"{values[corner][point]:.4f}" for corner in corners]) + "\n")
    return points


def sweeps_page(arguments):
    run = Run(arguments.run, ["model"])
    run.require(config_rows("signoff/lna.toml"))
    corners = run.places["model"]
    iip3, p1db = {}, {}
    for corner in corners:
        folder = run.folder / "spec" / "model" / corner
        iip3[corner] = read_points(folder / "model_band.csv", ["f1_ghz", "f2_ghz"], "iip3_dbm")
        p1db[corner] = read_points(folder / "model_compression.csv", ["frequency_ghz"], "p1db_dbm")
    build = ROOT / "build" / "sweeps"
    pairs = sweep_table(build / "iip3.csv", ["f1_ghz", "f2_ghz"], corners, iip3)
    frequencies = sweep_table(build / "p1db.csv", ["frequency_ghz"], corners, p1db)

    lowest = []
    for corner in corners:
        pair = min(pairs, key=lambda point: iip3[corner][point])
        frequency = min(frequencies, key=lambda point: p1db[corner][point])
        lowest.append([corner, f"{iip3[corner][pair]:.2f}", f"{pair[0]:g}/{pair[1]:g}",
                       f"{p1db[corner][frequency]:.2f}", f"{frequency[0]:g}"])
    pair_rows = [[f"{pair[0]:g}/{pair[1]:g}" + (" (row)" if pair == (7.4, 7.8) else "")]
                 + [f"{iip3[corner][pair]:.2f}" for corner in corners] for pair in pairs]
    frequency_rows = [[f"{frequency[0]:g}"] + [f"{p1db[corner][frequency]:.2f}" for corner in corners]
                      for frequency in frequencies]
    folder = shown(run.folder)
    text = f"""{header("sweeps", f"``MODEL_SWEEP=band signoff sim signoff/lna.toml model`` into {folder}", [run])}
Model linearity across the band
===============================

The model bench was run with the band sweep on at each corner below, with {core_of(run)} (signoff sim reported: {run.netlists}).
The Verilog-A model is fitted from that corner's own simulations of the extracted core, the buffer and the whole LNA, so every figure on this page is the model's and none is a transistor run.
The transistor two-tone at 7.4 and 7.8 GHz is compared with the model in the linearity notes (Linearity at the corners).

- IIP3 comes from two tones 0.4 GHz apart at -40 and -35 dBm per tone, and is the lower of the two intercepts. The pair at 7.4 and 7.8 GHz is the one that the specification's IIP3 row judges, and the stretch row takes the lowest pair.
- P1dB is the available input power of a single tone, stepped from -30 to +5 dBm in 1 dB steps, at which the gain has fallen 1 dB below its value at -30 dBm.

The points are read from model_band.csv and model_compression.csv, which the bench writes in each corner's run folder ({folder}/spec/model/CORNER).

{list_table(["corner", "lowest IIP3 (dBm)", "tones (GHz)", "lowest P1dB (dBm)", "at (GHz)"], lowest)}
Row verdicts
------------

These are signoff's own verdicts over the corners above (table.md of the run folder).

{verdict_table(run)}
IIP3 per tone pair (dBm)
------------------------

{list_table(["tones (GHz)"] + corners, pair_rows)}
Input P1dB (dBm)
----------------

{list_table(["frequency (GHz)"] + corners, frequency_rows)}
.. image:: model_sweeps.png

The plot is generated by ``make sweeps`` (doc/plot_model_sweeps.py) from build/sweeps/iip3.csv and build/sweeps/p1db.csv, which this page's generator copies from the run folder.
Each IIP3 is drawn at the centre of its tone pair, and the dashed lines are the specification's IIP3 limit at 7.4 and 7.8 GHz and the stretch row's across the band.
"""
    write(arguments.output, text)


# CANCELLATION
CANCELLATION_COLUMNS = [
    ("r1", "R1 (ohm)", ".1f"), ("current_m1", "M1 (mA)", ".3f"), ("dcg", "dcg (V)", ".3f"),
    ("gm2", "gm2 (mS)", ".2f"), ("gm3", "gm3 (mS)", ".2f"), ("divider_d2", "D2", ".3f"),
    ("divider_d3", "D3", ".3f"), ("cancellation_ratio", "CR", ".3f"), ("nf_6g5", "NF 6.5 GHz (dB)", ".2f"),
    ("nf", "NF highest (dB)", ".2f"), ("nf_max_frequency", "at (GHz)", ".1f"), ("gain", "gain lowest (dB)", ".2f"),
]


def r1_length_um(place):
    match = re.fullmatch(r"(\S+) r1_length=([0-9.]+)u", place)
    if not match:
        raise PageError(f"'{place}' is no point of the R1 sweep")
    return match.group(1), float(match.group(2))


def cancellation_page(arguments):
    config = "signoff/cancellation.toml"
    run = Run(arguments.run, ["noise", "ac", "cancellation"])
    run.require(config_rows(config))
    if "extracted core" in core_of(run):
        raise PageError(f"signoff sim did not run the schematic core ({run.netlists})")

    points = []
    for place in run.places["cancellation"]:
        corner, length = r1_length_um(place)
        points.append({"place": place, "corner": corner, "length": length,
                       **{row: run.figure(row, place) for row, _, _ in CANCELLATION_COLUMNS}})
    points.sort(key=lambda point: point["length"])
    corners = sorted({point["corner"] for point in points})
    if len(corners) != 1:
        raise PageError(f"the sweep ran at {', '.join(corners)}, and the page and plot take one corner")

    with open(ROOT / "build" / "cancellation" / "points.csv", "w") as handle:
        handle.write("corner,length_um,cr,nf_spot_db,nf_max_db\n")
        for point in points:
            handle.write(f"{point['corner']},{point['length']:g},{point['cancellation_ratio']:.6g},{point['nf_6g5']:.6g},{point['nf']:.6g}\n")

    nominal = nominal_r1_um()
    table = [[f"{point['length']:g}" + (" (nominal)" if point["length"] == nominal else "")]
             + [format(point[row], spec) for row, _, spec in CANCELLATION_COLUMNS] for point in points]

    def lowest(row, words):
        best = min(points, key=lambda point: point[row])
        return (f"{words} is lowest at CR {best['cancellation_ratio']:.3f} "
                f"(R1 {best['length']:g} um, {best[row]:.2f} dB)"
                + (", an end of the sweep" if best in (points[0], points[-1]) else "") + ".")

    folder = shown(run.folder)
    text = f"""{header("cancellation", f"``signoff sim {config} noise ac cancellation --schematic`` into {folder}", [run])}
Noise figure against the cancellation ratio
===========================================

The channel noise of M1 reaches the summing node through both paths, and it cancels there when gm2 D2 Rs = gm3 D3 R1.
Rs is the 50 ohm source, and D2 = ``|v(g2)/v(src)|`` and D3 = ``|v(g3)/v(dcg)|`` are the coupling dividers into M2 and M3.
We define the cancellation ratio as CR = gm2 D2 Rs / (gm3 D3 R1), so that the noise of M1 is cancelled at CR = 1.
To sweep it, the length of R1 in lna_passive (the parameter r1_length, nominally {nominal:g} um) is set by ``signoff sim --at``, with its width kept at 4 um.
Note that R1 also carries M1's drain current, so the sweep moves M1's drain bias and the gain of the M3 path along with CR, as it would in the circuit.

The figures come from {core_of(run)} at {corners[0]}, with the estimated wire loads outside the drawn cells, and not from the extracted core (signoff sim reported: {run.netlists}).
The core's devices are read by their schematic names, which the extracted netlist does not keep.

- The cancellation bench reads R1 as the voltage across it over M1's drain current, and gm2 and gm3 as the model's own gm of M2 and M3, all at the operating point. D2, D3 and CR are taken at 6.5 GHz.
- The noise figures are those of the noise bench, highest from 3.1 to 10.6 GHz and at 6.5 GHz.
- The gain is the ac bench's lowest from 3.1 to 10.6 GHz.

Every figure is a value that signoff wrote to values.csv in {folder}/spec.

{list_table(["R1 l (um)"] + [heading for _, heading, _ in CANCELLATION_COLUMNS], table)}
{lowest("nf_6g5", "The noise figure at 6.5 GHz")}
{lowest("nf", "The highest noise figure in band")}

.. image:: cancellation.png

The plot is generated by ``make cancellation`` (doc/plot_cancellation.py) from build/cancellation/points.csv, which this page's generator copies from values.csv.
"""
    write(arguments.output, text)


def main():
    parser = argparse.ArgumentParser(description="pages from signoff sim run folders")
    pages = parser.add_subparsers(dest="page", required=True)
    page = pages.add_parser("crossings")
    page.add_argument("runs", nargs="+", metavar="FOLDER:BENCH,BENCH")
    page.add_argument("-o", "--output", default="doc/crossings.rst")
    page.set_defaults(write=crossings_page)
    for name, output, write_page in (("linearity", "doc/linearity.rst", linearity_page),
                                     ("sweeps", "doc/model_sweeps.rst", sweeps_page),
                                     ("cancellation", "doc/cancellation.rst", cancellation_page)):
        page = pages.add_parser(name)
        page.add_argument("run", metavar="FOLDER")
        page.add_argument("-o", "--output", default=output)
        page.set_defaults(write=write_page)
    arguments = parser.parse_args()
    try:
        arguments.write(arguments)
    except PageError as error:
        print(f"run_pages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
