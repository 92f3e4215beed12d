import sys

from nf import noise_figure_db
from wrdata import TableError, read_table, real_column


# Only a point of the sweep itself is taken, never an interpolation
def figure_at(path, frequency):
    header, values = read_table(path)
    inoise = real_column(header, values, "inoise_spectrum", path)
    for row, value in zip(values, inoise):
        if abs(row[0] - frequency) <= frequency * 1e-6:
            return noise_figure_db(value)
    raise TableError(f"{path}: no point at {frequency / 1e9:g} GHz")


def main(argv):
    if len(argv) != 3:
        print("usage: nf_at.py NOISE_TABLE FREQUENCY_GHZ", file=sys.stderr)
        return 2
    try:
        frequency = float(argv[2]) * 1e9
    except ValueError:
        print(f"nf_at: not a frequency: {argv[2]}", file=sys.stderr)
        return 2
    try:
        figure = figure_at(argv[1], frequency)
    except TableError as error:
        print(f"nf_at: {error}", file=sys.stderr)
        return 1
    print(f"nf_at_db = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
