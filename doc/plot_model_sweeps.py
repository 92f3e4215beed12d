import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
IIP3 = ROOT / "build" / "sweeps" / "iip3.csv"
P1DB = ROOT / "build" / "sweeps" / "p1db.csv"
OUTPUT = ROOT / "doc" / "model_sweeps.png"

BAND = (3.1, 10.6)
IIP3_LIMIT = -10.0          # dBm, tones at 7.4 and 7.8 GHz
IIP3_STRETCH = -8.0         # dBm, every tone pair in band
LIMIT_TONES = (7.4, 7.8)


def read_columns(path, keys):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SystemExit(f"plot_model_sweeps: cannot read {path}: {error.strerror}")
    if len(rows) < 2:
        raise SystemExit(f"plot_model_sweeps: {path} has no points")
    heading = rows[0]
    if heading[:len(keys)] != keys or len(heading) == len(keys):
        raise SystemExit(f"plot_model_sweeps: {path} must start with {','.join(keys)} and hold a corner")
    columns = {name: [] for name in heading}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(heading):
            raise SystemExit(f"plot_model_sweeps: {path}:{number}: {len(row)} fields, not {len(heading)}")
        for name, cell in zip(heading, row):
            try:
                value = float(cell)
            except ValueError:
                raise SystemExit(f"plot_model_sweeps: {path}:{number}: '{cell}' is not a number")
            if not math.isfinite(value):
                raise SystemExit(f"plot_model_sweeps: {path}:{number}: non-finite value")
            columns[name].append(value)
    return heading[len(keys):], columns


def ordered(keys, values):
    pairs = sorted(zip(keys, values))
    return [key for key, _ in pairs], [value for _, value in pairs]


def main():
    parser = argparse.ArgumentParser(description="IIP3 and P1dB of the LNA model across the band")
    parser.add_argument("--run", required=True, help="the run named in the title")
    arguments = parser.parse_args()

    corners, iip3 = read_columns(IIP3, ["f1_ghz", "f2_ghz"])
    p1db_corners, p1db = read_columns(P1DB, ["frequency_ghz"])
    if p1db_corners != corners:
        raise SystemExit(f"plot_model_sweeps: {IIP3} and {P1DB} hold different corners")

    figure, (iip3_axis, p1db_axis) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    centre = [(low + high) / 2 for low, high in zip(iip3["f1_ghz"], iip3["f2_ghz"])]
    for corner in corners:
        iip3_axis.plot(*ordered(centre, iip3[corner]), marker=".", linewidth=1, label=corner)
        p1db_axis.plot(*ordered(p1db["frequency_ghz"], p1db[corner]), marker=".", linewidth=1, label=corner)

    # LIMITS
    iip3_axis.hlines(IIP3_LIMIT, *LIMIT_TONES, color="black", linestyle="--", linewidth=2)
    iip3_axis.annotate("limit, 7.4/7.8 GHz", (LIMIT_TONES[1], IIP3_LIMIT), textcoords="offset points",
                       xytext=(6, -3), fontsize=8)
    iip3_axis.hlines(IIP3_STRETCH, *BAND, color="0.4", linestyle="--", linewidth=0.9)
    iip3_axis.annotate("stretch", (BAND[0], IIP3_STRETCH), textcoords="offset points", xytext=(2, 3),
                       fontsize=8, color="0.3")

    iip3_axis.set_ylabel("IIP3 (dBm)")
    iip3_axis.set_title("two tones 0.4 GHz apart, at the pair's centre", fontsize=9)
    p1db_axis.set_ylabel("input P1dB (dBm)")
    p1db_axis.set_title("single tone", fontsize=9)
    p1db_axis.set_xlabel("frequency (GHz)")
    for axis in (iip3_axis, p1db_axis):
        axis.set_xlim(3.0, 10.7)
        axis.grid(linewidth=0.3)
    p1db_axis.legend(fontsize=8, ncol=2, loc="lower right")

    figure.suptitle(f"Verilog-A model fitted from the extracted core at each corner\n"
                    f"{arguments.run} (doc/plot_model_sweeps.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=100)


if __name__ == "__main__":
    sys.exit(main())
