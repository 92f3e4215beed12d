import sys

from wrdata import TableError, read_table, real_column, run_post_script

DROP_DB = 1.0

# blocker and signal as the names write them, and the blocker in words
CASES = (("2g4", "6g4", "2.4 GHz"), ("5g6", "8g0", "5.6 GHz"))


def increasing_levels(header, values, path):
    levels = real_column(header, values, "level_dbm", path)
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise TableError(f"{path}: blocker levels do not increase")
    return levels


def signal_alone(header, values, name, path):
    column = real_column(header, values, name, path)
    if max(column) - min(column) > 1e-9:
        raise TableError(f"{path}: {name} is not the same on every row")
    return column[0]


# Interpolated between the first level whose drop reaches 1 dB and the level
# below it, never beyond the levels in the table
def one_db_level(levels, drops, blocker, path):
    for index, drop in enumerate(drops):
        if drop < DROP_DB:
            continue
        if drop == DROP_DB:
            return levels[index]
        if index == 0:
            raise TableError(f"{path}: the gain under the {blocker} blocker is already "
                             f"{drop:.3g} dB down at the lowest level, {levels[0]:g} dBm")
        lower, upper = levels[index - 1], levels[index]
        below = drops[index - 1]
        return lower + (DROP_DB - below) * (upper - lower) / (drop - below)
    raise TableError(f"{path}: the gain under the {blocker} blocker drops by at most "
                     f"{max(drops):.3g} dB up to {levels[-1]:g} dBm, never by {DROP_DB:g} dB")


def blocker_figures(path):
    header, values = read_table(path)
    levels = increasing_levels(header, values, path)
    figures = {}
    gains = {}
    for blocker, signal, words in CASES:
        alone = signal_alone(header, values, f"alone_{blocker}_db", path)
        blocked = real_column(header, values, f"gain_{blocker}_db", path)
        drops = [alone - gain for gain in blocked]
        figures[f"blocker_1db_{blocker}_dbm"] = one_db_level(levels, drops, words, path)
        gains[f"gain_{signal}_db"] = alone
    figures.update(gains)
    return figures


if __name__ == "__main__":
    sys.exit(run_post_script(sys.argv, "blocker", "blocker.dat", blocker_figures))
