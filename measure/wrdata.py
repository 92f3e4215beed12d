import math
import os
import sys


class TableError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    header, rows = lines[0], lines[1:]
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        try:
            parsed = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in parsed):
            raise TableError(f"{path}:{number}: non-finite value in {' '.join(row)}")
        values.append(parsed)
    return header, values


def real_column(header, values, name, path):
    if name not in header:
        raise TableError(f"{path}: no column {name}")
    index = header.index(name)
    return [row[index] for row in values]


def complex_column(header, values, name, path):
    # a complex vector is written as two columns of the same name, real then imaginary
    if name not in header:
        raise TableError(f"{path}: no column {name}")
    index = header.index(name)
    if index + 1 >= len(header) or header[index + 1] != name:
        raise TableError(f"{path}: column {name} has no imaginary part")
    return [complex(row[index], row[index + 1]) for row in values]


def run_post_script(argv, program, table_name, figures_of):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], table_name)
    else:
        print(f"{program}: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = figures_of(path)
    except TableError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_output(program, text, path):
    if path is None:
        sys.stdout.write(text)
        return 0
    try:
        with open(path, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"{program}: cannot write {path}: {error.strerror}", file=sys.stderr)
        return 1
    return 0
