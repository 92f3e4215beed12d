import sys
from pathlib import Path

from wrdata import TableError, run_post_script

# MN1 and MN3 are the long lower devices of the reference stacks, in triode by design
LEFT_OUT = {"mn1", "mn3"}

# switches, pulls, receivers and fast-start devices, on in triode or off in the on state
LEFT_OUT |= {"mn5", "mn6", "mnd", "mne", "mpu", "mnu1", "mnu2", "mnu3", "mpb", "mpbs", "mnb", "mnbs"}
LEFT_OUT |= {f"m{kind}{index}" for kind in ("pf", "ps", "ns") for index in (4, 6, 8)}
LEFT_OUT |= {f"mrf{index}" for index in (1, 2, 3)}
LEFT_OUT |= {f"m{kind}r{index}" for kind in "np" for index in range(1, 7)}
CURRENTS = {"m1": "id_m1_ma", "m2": "id_m2_ma", "m3": "id_m3_ma", "mb": "id_mb_ma"}


class BiasError(TableError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error.strerror}") from None


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells = {}
    name = None
    for line in spice_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("*"):
            cells[name].append(words)
    return cells


def transistors(instances, path):
    # key: kind, gate and the unordered pair of diffusions, since extraction may swap drain and source
    found = {}
    for words in instances:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source = (net.lower() for net in words[1:4])
        kind = model[-4:]
        found[words[0].lower()] = (kind, gate, frozenset((drain, source)), drain == source)
    if not found:
        raise BiasError(f"{path}: no sg13_lv MOS in the cell")
    return found


def names_by_key(schematic, path):
    names = {}
    for instance, (kind, gate, diffusions, shorted) in transistors(schematic, path).items():
        key = (kind, gate, diffusions)
        if key in names:
            raise BiasError(f"{path}: {names[key]} and {instance[1:]} share gate and diffusions")
        names[key] = instance[1:]
    return names


def operating_points(log, path):
    # ngspice's show prints blocks of columns: device names, then one row per parameter
    points = {}
    columns = None
    for line in log.splitlines():
        words = line.split()
        if not words:
            columns = None
            continue
        if words[0] == "device":
            columns = [word.lower() for word in words[1:]]
            for device in columns:
                points.setdefault(device, {})
        elif columns is not None and words[0] in ("vds", "vdss", "ids"):
            if len(words) != len(columns) + 1:
                raise BiasError(f"{path}: {words[0]} row has {len(words) - 1} values for {len(columns)} devices")
            for device, value in zip(columns, words[1:]):
                try:
                    points[device][words[0]] = float(value)
                except ValueError:
                    if not value.startswith("?"):
                        raise BiasError(f"{path}: {words[0]} of {device} is '{value}'") from None
    return {device: values for device, values in points.items() if {"vds", "vdss", "ids"} <= values.keys()}


def deck_text(path, seen=None):
    # the deck with the files it includes, where the top level may sit
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = read(path)
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if included.exists():
                parts.append(deck_text(included, seen))
    return "\n".join(parts)


def bias_figures(folder, schematics):
    folder = Path(folder)
    log_path, deck_path, cells_path = folder / "run.log", folder / "run.sp", folder / "cells.spice"
    points = operating_points(read(log_path), log_path)
    if not points:
        raise BiasError(f"{log_path}: no MOS operating point was shown")

    top = subcircuits(deck_text(deck_path)).get("lna")
    if top is None:
        raise BiasError(f"{deck_path}: no subcircuit lna")
    instance_cell = {words[0].lower(): words[-1].lower() for words in top if words[0].lower().startswith("x")}
    cells = subcircuits(read(cells_path))

    groups = {}
    for cell, schematic_path in schematics.items():
        schematic = subcircuits(read(schematic_path)).get(cell)
        if schematic is None:
            raise BiasError(f"{schematic_path}: no subcircuit {cell}")
        names = names_by_key(schematic, schematic_path)
        blocks = [instance for instance, name in instance_cell.items() if name == cell]
        if len(blocks) != 1 or cell not in cells:
            raise BiasError(f"{cells_path}: {cell} is not placed once in lna")
        for instance, (kind, gate, diffusions, shorted) in transistors(cells[cell], cells_path).items():
            if shorted:
                continue
            name = names.get((kind, gate, diffusions))
            if name is None:
                raise BiasError(f"{cells_path}: {instance} of {cell} matches no device of the schematic")
            # show cuts device names at 21 characters
            device = f"n.xlna.{blocks[0]}.{instance}.nsg13_lv_{kind}"[:21]
            if device not in points:
                raise BiasError(f"{log_path}: no operating point for {device}")
            groups.setdefault(name, []).append(points[device])

    figures = {}
    for name, figure in CURRENTS.items():
        if name not in groups:
            raise BiasError(f"no device {name.upper()} in the netlists")
        figures[figure] = sum(abs(point["ids"]) for point in groups[name]) * 1e3
    margins = {}
    for name in sorted(groups):
        if name in LEFT_OUT:
            continue
        margins[name] = min(abs(point["vds"]) - point["vdss"] for point in groups[name]) * 1e3
        figures[f"margin_{name}_mv"] = margins[name]
    worst = min(margins, key=margins.get)
    figures["margin_min_mv"] = margins[worst]
    figures["margin_min_device"] = worst
    return figures


SCHEMATICS = {"lna_core": "build/xschem/lna_core.spice", "lna_buffer": "build/xschem/lna_buffer.spice"}


def run_figures(folder):
    figures = bias_figures(folder, SCHEMATICS)
    print(f"* smallest margin on {figures.pop('margin_min_device').upper()}")
    return figures


if __name__ == "__main__":
    sys.exit(run_post_script(sys.argv, "bias", "", run_figures))
