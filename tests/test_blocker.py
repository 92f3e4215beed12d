import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import blocker  # noqa: E402
from wrdata import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = " level_dbm gain_2g4_db gain_5g6_db alone_2g4_db alone_5g6_db\n"


def write_table(path, rows, header=HEADER):
    path.write_text(header + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "blocker.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_known_levels():
    # 2.4 GHz: the drop is (level + 29)/8 dB, so 1 dB falls at -21 dBm, between
    # -23 and -20 dBm and off their midpoint. 5.6 GHz: the drop doubles every
    # step, 0.8 dB at -20 and 1.6 dB at -17 dBm, so -20 + 3 (0.2/0.8) = -19.25.
    figures = blocker.blocker_figures(CASES / "blocker_known.dat")
    assert figures["blocker_1db_2g4_dbm"] == pytest.approx(-21.0, abs=1e-9)
    assert figures["blocker_1db_5g6_dbm"] == pytest.approx(-19.25, abs=1e-9)
    assert figures["gain_6g4_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["gain_8g0_db"] == pytest.approx(18.0, abs=1e-9)


def test_drop_reached_on_a_step():
    # 1 dB exactly at -20 dBm, and at the lowest level, which needs no level below it
    figures = blocker.blocker_figures(CASES / "blocker_on_step.dat")
    assert figures["blocker_1db_2g4_dbm"] == -20.0
    assert figures["blocker_1db_5g6_dbm"] == -29.0


def test_script_prints_figures():
    result = run_script(CASES / "blocker_known.dat")
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["blocker_1db_2g4_dbm"]) == pytest.approx(-21.0, abs=1e-5)
    assert float(lines["blocker_1db_5g6_dbm"]) == pytest.approx(-19.25, abs=1e-5)


# GAIN EXPANSION BEFORE THE DROP

def test_gain_rising_before_it_falls(tmp_path):
    # a negative drop at -26 dBm, then 0.5 and 1.5 dB: -23 + 3 (0.5/1.0) = -21.5
    rows = [[-29, 20.0, 18.0, 20.0, 18.0], [-26, 20.2, 18.0, 20.0, 18.0], [-23, 19.5, 18.0, 20.0, 18.0],
            [-20, 18.5, 16.0, 20.0, 18.0]]
    figures = blocker.blocker_figures(write_table(tmp_path / "table.dat", rows))
    assert figures["blocker_1db_2g4_dbm"] == pytest.approx(-21.5, abs=1e-9)


# DROPS THAT CANNOT BE READ WITHOUT EXTRAPOLATION

def test_never_reached():
    result = run_script(CASES / "blocker_never.dat")
    assert result.returncode != 0
    assert "never by 1 dB" in result.stderr
    assert "5.6 GHz" in result.stderr
    assert result.stdout == ""


def test_already_past_at_the_lowest_level(tmp_path):
    rows = [[-29, 18.5, 17.0, 20.0, 18.0], [-26, 17.0, 16.0, 20.0, 18.0]]
    result = run_script(write_table(tmp_path / "table.dat", rows))
    assert result.returncode != 0
    assert "already 1.5 dB down" in result.stderr


# BAD INPUT

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_number():
    result = run_script(CASES / "blocker_garbled.dat")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_row(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(HEADER + " -29 20.0 18.0 20.0 18.0\n -26 19.0 17.0\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "fields" in result.stderr


@pytest.mark.parametrize("column", ["level_dbm", "gain_2g4_db", "gain_5g6_db", "alone_2g4_db", "alone_5g6_db"])
def test_missing_column(tmp_path, column):
    names = HEADER.split()
    kept = [index for index, name in enumerate(names) if name != column]
    rows = [[-29, 20.0, 18.0, 20.0, 18.0], [-26, 18.0, 16.0, 20.0, 18.0]]
    header = " " + " ".join(names[index] for index in kept) + "\n"
    path = write_table(tmp_path / "table.dat", [[row[index] for index in kept] for row in rows], header)
    result = run_script(path)
    assert result.returncode != 0
    assert f"no column {column}" in result.stderr


def test_levels_out_of_order(tmp_path):
    rows = [[-26, 20.0, 18.0, 20.0, 18.0], [-29, 18.0, 16.0, 20.0, 18.0]]
    with pytest.raises(TableError, match="do not increase"):
        blocker.blocker_figures(write_table(tmp_path / "table.dat", rows))


def test_signal_alone_not_constant(tmp_path):
    rows = [[-29, 20.0, 18.0, 20.0, 18.0], [-26, 18.0, 16.0, 20.5, 18.0]]
    with pytest.raises(TableError, match="alone_2g4_db"):
        blocker.blocker_figures(write_table(tmp_path / "table.dat", rows))


def test_no_rows(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(HEADER)
    with pytest.raises(TableError):
        blocker.blocker_figures(path)
