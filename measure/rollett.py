import sys

from wrdata import complex_column, read_table, run_post_script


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


if __name__ == "__main__":
    sys.exit(run_post_script(sys.argv, "rollett", "sparam.dat", worst))
