import os
import sys

from wrdata import TableError, complex_column, read_table


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        return float("inf"), abs(delta)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    return k, abs(delta)


def worst(path):
    header, values = read_table(path)
    frequency = [row[0] for row in values]
    columns = [complex_column(header, values, name, path) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")]
    points = [rollett(*sample) for sample in zip(*columns)]
    k_index = min(range(len(points)), key=lambda index: points[index][0])
    delta_index = max(range(len(points)), key=lambda index: points[index][1])
    return {
        "k_min": points[k_index][0],
        "k_min_freq_ghz": frequency[k_index] / 1e9,
        "delta_max": points[delta_index][1],
        "delta_max_freq_ghz": frequency[delta_index] / 1e9,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "sparam.dat")
    else:
        print("rollett: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = worst(path)
    except TableError as error:
        print(f"rollett: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
