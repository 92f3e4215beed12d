import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from nf import noise_figure_db  # noqa: E402
from wrdata import read_table, real_column  # noqa: E402

CORNERS = ["tt", "slow_hot_high_res", "slow_cold", "fast_cold", "fast_cold_low_res"]
RUN = ROOT / "build" / "signoff" / "lna" / "spec"
LIMITS = {"gain": 10, "s11": -7, "nf": 5.5}


def curves(path, columns):
    header, values = read_table(path)
    return [row[0] / 1e9 for row in values], [real_column(header, values, column, path) for column in columns]


# Each corner keeps its colour (C0, C1, ...) on every panel, so that other plots can add to them.
def draw_corners(axes, corners, run=RUN):
    gain_axis, s11_axis, nf_axis = axes
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        frequency, (gain, s11) = curves(run / "ac" / corner / "ac.dat", ["gain_db", "s11_db"])
        gain_axis.plot(frequency, gain, color=colour, label=corner)
        s11_axis.plot(frequency, s11, color=colour, label=corner)
        frequency, (inoise,) = curves(run / "noise" / corner / "noise.dat", ["inoise_spectrum"])
        nf_axis.plot(frequency, [noise_figure_db(value) for value in inoise], color=colour, label=corner)


def draw_limits(axes, limits=LIMITS):
    gain_axis, s11_axis, nf_axis = axes
    gain_axis.axhline(limits["gain"], color="black", linestyle="--", linewidth=0.8)
    s11_axis.axhline(limits["s11"], color="black", linestyle="--", linewidth=0.8)
    nf_axis.axhline(limits["nf"], color="black", linestyle="--", linewidth=0.8)
    for axis, label in zip(axes, ("gain (dB)", "S11 (dB)", "noise figure (dB)")):
        axis.axvspan(3.1, 10.6, color="0.93")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(linewidth=0.3)


def main():
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.2))
    draw_corners(axes, CORNERS)
    draw_limits(axes)
    for axis in axes:
        axis.set_xlim(1, 20)
    axes[2].set_xlim(3.1, 10.6)
    axes[0].legend(fontsize=7)

    figure.suptitle("signoff run, core and buffer extracted, five corners (doc/plot_response.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png", dpi=90)


if __name__ == "__main__":
    main()
