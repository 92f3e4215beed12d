import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import rollett  # noqa: E402
from wrdata import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"


def write_table(path, rows, header=HEADER):
    path.write_text(header + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "rollett.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_matched_pad():
    # S11 = S22 = 0, S21 = S12 = 1/2: delta = -1/4, k = (1 + 1/16) / (2/4) = 2.125
    figures = rollett.worst(CASES / "sparam_pad.dat")
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-9)


def test_gain_stage_below_one():
    # S11 = S22 = 0.5, S21 = 2, S12 = 0.2: delta = 0.25 - 0.4 = -0.15,
    # k = (1 - 0.25 - 0.25 + 0.0225) / (2 * 0.4) = 0.653125
    figures = rollett.worst(CASES / "sparam_gain_stage.dat")
    assert figures["k_min"] == pytest.approx(0.653125, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.15, rel=1e-9)


def test_script_prints_figures():
    result = run_script(CASES / "sparam_gain_stage.dat")
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["k_min"]) == pytest.approx(0.653125, rel=1e-5)
    assert float(lines["delta_max"]) == pytest.approx(0.15, rel=1e-5)


# WORST POINT IN BOTH ORDERS

STABLE = [0.0, 0.0, 0.5, 0.0, 0.5, 0.0, 0.0, 0.0]          # k 2.125, |delta| 0.25
MARGINAL = [0.5, 0.0, 2.0, 0.0, 0.2, 0.0, 0.5, 0.0]       # k 0.653, |delta| 0.15
LARGE_DELTA = [0.9, 0.0, 0.1, 0.0, 0.1, 0.0, 0.9, 0.0]    # |delta| 0.80


@pytest.mark.parametrize("order", [(STABLE, MARGINAL), (MARGINAL, STABLE)])
def test_lowest_k_in_either_order(tmp_path, order):
    rows = [[1e9 * (index + 1), *row] for index, row in enumerate(order)]
    figures = rollett.worst(write_table(tmp_path / "table.dat", rows))
    assert figures["k_min"] == pytest.approx(0.653125, rel=1e-9)
    expected_ghz = 1.0 if order[0] is MARGINAL else 2.0
    assert figures["k_min_freq_ghz"] == pytest.approx(expected_ghz)


@pytest.mark.parametrize("order", [(STABLE, LARGE_DELTA), (LARGE_DELTA, STABLE)])
def test_largest_delta_in_either_order(tmp_path, order):
    rows = [[1e9 * (index + 1), *row] for index, row in enumerate(order)]
    figures = rollett.worst(write_table(tmp_path / "table.dat", rows))
    assert figures["delta_max"] == pytest.approx(0.80, rel=1e-9)
    expected_ghz = 1.0 if order[0] is LARGE_DELTA else 2.0
    assert figures["delta_max_freq_ghz"] == pytest.approx(expected_ghz)


# BAD INPUT

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_column(tmp_path):
    header = " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_2_2 S_2_2\n"
    path = write_table(tmp_path / "table.dat", [[1e9, 0, 0, 0.5, 0, 0, 0]], header)
    result = run_script(path)
    assert result.returncode != 0
    assert "no column S_1_2" in result.stderr


def test_garbled_number(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(HEADER + " 1e9 0.0 0.0 0.5 0.0 0.5 0.0 0.0 0.0\n 2e9 0.0 0.0 0.5x 0.0 0.5 0.0 0.0 0.0\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_no_rows(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(HEADER)
    with pytest.raises(TableError):
        rollett.worst(path)
