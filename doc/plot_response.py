import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from nf import noise_figure_db  # noqa: E402
from wrdata import read_table, real_column  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_hot_high_res", "slow_cold", "fast_cold"]
RUN = ROOT / "build" / "signoff" / "lna" / "spec"


def curves(path, columns):
    header, values = read_table(path)
    return [row[0] / 1e9 for row in values], [real_column(header, values, column, path) for column in columns]


def main():
    figure, (gain_axis, s11_axis, nf_axis) = plt.subplots(1, 3, figsize=(10.5, 3.2))
    for corner in CORNERS:
        frequency, (gain, s11) = curves(RUN / "ac" / corner / "ac.dat", ["gain_db", "s11_db"])
        gain_axis.plot(frequency, gain, label=corner)
        s11_axis.plot(frequency, s11, label=corner)
        frequency, (inoise,) = curves(RUN / "noise" / corner / "noise.dat", ["inoise_spectrum"])
        nf_axis.plot(frequency, [noise_figure_db(value) for value in inoise], label=corner)

    # LIMITS AND BAND
    gain_axis.axhline(10, color="black", linestyle="--", linewidth=0.8)
    s11_axis.axhline(-7, color="black", linestyle="--", linewidth=0.8)
    nf_axis.axhline(5.5, color="black", linestyle="--", linewidth=0.8)
    for axis, label in ((gain_axis, "gain (dB)"), (s11_axis, "S11 (dB)"), (nf_axis, "noise figure (dB)")):
        axis.axvspan(3.1, 10.6, color="0.93")
        axis.set_xlim(1, 20)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(linewidth=0.3)
    nf_axis.set_xlim(3.1, 10.6)
    gain_axis.legend(fontsize=7)

    figure.suptitle("signoff run, core extracted, five corners (doc/plot_response.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png", dpi=90)


if __name__ == "__main__":
    main()
