import math
import sys

from wrdata import TableError, read_table, run_post_script, real_column

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
BAND_LOW, BAND_HIGH = 3.1e9, 10.6e9
SPOT = 6.5e9


# The deck's source resistor is noiseless, so the 290 K source noise is added here
def noise_factor(inoise):
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * RS)


def noise_figure_db(inoise):
    return 10 * math.log10(noise_factor(inoise))


# Only a point of the sweep itself is taken, never an interpolation
def figure_at(path, frequency):
    header, values = read_table(path)
    inoise = real_column(header, values, "inoise_spectrum", path)
    for row, value in zip(values, inoise):
        if abs(row[0] - frequency) <= frequency * 1e-6:
            return noise_figure_db(value)
    raise TableError(f"{path}: no point at {frequency / 1e9:g} GHz")


def band_figures(path):
    header, values = read_table(path)
    frequency = [row[0] for row in values]
    inoise = real_column(header, values, "inoise_spectrum", path)
    band = [(f, noise_figure_db(v)) for f, v in zip(frequency, inoise) if BAND_LOW * 0.999 <= f <= BAND_HIGH * 1.001]
    if not band:
        raise TableError(f"{path}: no point between 3.1 and 10.6 GHz")
    if band[0][0] > BAND_LOW * 1.001 or band[-1][0] < BAND_HIGH * 0.999:
        raise TableError(f"{path}: the sweep does not reach both band edges")
    worst_frequency, worst_nf = max(band, key=lambda point: point[1])
    return {
        "nf_max_db": worst_nf,
        "nf_max_freq_ghz": worst_frequency / 1e9,
        "nf_low_edge_db": band[0][1],
        "nf_high_edge_db": band[-1][1],
        "nf_6g5_db": figure_at(path, SPOT),
    }


if __name__ == "__main__":
    sys.exit(run_post_script(sys.argv, "nf", "noise.dat", band_figures))
