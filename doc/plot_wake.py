import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from wrdata import read_table, real_column  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lna" / "spec" / "wake" / "tt" / "wake.dat"
OUTPUT = ROOT / "doc" / "wake.png"
LINES = [("v(en)", "en"), ("v(xrx.on)", "on"), ("v(xrx.fast)", "fast"), ("v(xrx.bypass)", "bypass"), ("v(ready)", "ready")]
BIN = 0.5e-9


def envelope(time, value):
    # half the swing of v(out) in each 0.5 ns bin, about three tone periods, so the bias steps drop out
    lowest, highest = {}, {}
    for moment, sample in zip(time, value):
        index = int(moment / BIN)
        lowest[index] = min(lowest.get(index, sample), sample)
        highest[index] = max(highest.get(index, sample), sample)
    indices = sorted(lowest)
    return [(index + 0.5) * BIN for index in indices], [(highest[index] - lowest[index]) / 2 for index in indices]


def crossings(time, value, level):
    return [time[index] for index in range(1, len(value)) if value[index - 1] < level <= value[index]]


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    header, values = read_table(path)
    time = [row[0] for row in values]
    columns = {name: real_column(header, values, name, path) for name, _ in LINES + [("v(out)", "out")]}
    supply = max(columns["v(en)"])
    readies = crossings(time, columns["v(ready)"], supply / 2)
    if len(readies) != 2:
        raise SystemExit(f"{path}: {len(readies)} rising edges of ready, where the wake bench makes 2")

    envelope_time, amplitude = envelope(time, columns["v(out)"])
    figure, axes = plt.subplots(2, 2, figsize=(9.0, 4.6), sharey="row", gridspec_kw={"height_ratios": [1.4, 1]})
    titles = ["after the long power-down", "after the short power-down"]
    for column, (ready, title) in enumerate(zip(readies, titles)):
        start, stop = ready - 110e-9, ready + 40e-9
        logic_axis, out_axis = axes[0][column], axes[1][column]
        for offset, (name, label) in enumerate(LINES):
            shown = [(moment, sample) for moment, sample in zip(time, columns[name]) if start <= moment <= stop]
            logic_axis.plot([moment * 1e9 for moment, _ in shown],
                            [sample / supply + 1.5 * (len(LINES) - 1 - offset) for _, sample in shown],
                            linewidth=0.9, label=label)
        shown = [(moment, sample) for moment, sample in zip(envelope_time, amplitude) if start <= moment <= stop]
        out_axis.plot([moment * 1e9 for moment, _ in shown], [sample * 1e3 for _, sample in shown], color="C4")
        for axis in (logic_axis, out_axis):
            axis.axvline(ready * 1e9, color="black", linestyle="--", linewidth=0.7)
            axis.grid(linewidth=0.3)
        logic_axis.set_title(title, fontsize=9)
        out_axis.set_xlabel("time (ns)")
    axes[0][0].set_yticks([1.5 * index + 0.5 for index in range(len(LINES))])
    axes[0][0].set_yticklabels([label for _, label in reversed(LINES)])
    axes[1][0].set_ylabel("output amplitude (mV)")
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
