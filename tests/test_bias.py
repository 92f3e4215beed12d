import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import bias  # noqa: E402

CASE = ROOT / "tests" / "cases" / "bias"


@pytest.fixture
def folder(tmp_path):
    for name in ("run.log", "run.sp", "cells.spice", "lna_core.spice", "lna_buffer.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def figures(folder):
    schematics = {"lna_core": folder / "lna_core.spice", "lna_buffer": folder / "lna_buffer.spice"}
    return bias.bias_figures(folder, schematics)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_case(folder):
    result = figures(folder)
    # fingers grouped by gate and diffusions, drain and source in either order
    assert result["id_m1_ma"] == pytest.approx(2.0)
    assert result["id_m2_ma"] == pytest.approx(4.0)
    assert result["id_m3_ma"] == pytest.approx(1.0)
    assert result["id_mb_ma"] == pytest.approx(3.0)
    # the worst finger sets a device's margin, whichever comes first
    assert result["margin_m1_mv"] == pytest.approx(380.0)
    assert result["margin_m2_mv"] == pytest.approx(400.0)
    assert result["margin_m3_mv"] == pytest.approx(350.0)
    assert result["margin_mb_mv"] == pytest.approx(500.0)
    assert result["margin_mp4_mv"] == pytest.approx(140.0)
    assert result["margin_min_mv"] == pytest.approx(140.0)
    assert result["margin_min_device"] == "mp4"


def test_reference_stack_and_dummy_left_out(folder):
    result = figures(folder)
    assert "margin_mn1_mv" not in result
    assert not any(key.startswith("margin_x") for key in result)


def test_smallest_margin_found_anywhere(folder):
    edit(folder / "run.log", "0.55                     0", "0.25                     0")
    result = figures(folder)
    assert result["margin_min_mv"] == pytest.approx(50.0)
    assert result["margin_min_device"] == "m3"


def test_missing_log(folder):
    (folder / "run.log").unlink()
    with pytest.raises(bias.BiasError, match="cannot read"):
        figures(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("run.log", "0.35", "0.3x5", "vds of n.xlna.xcore.x7"),
    ("run.log", "1e-04                 1e-04", "1e-04", "ids row has 4 values for 5 devices"),
    ("cells.spice", "X8 vg1 vbp vdd vdd", "X9 vg1 vbp vdd vdd", "no operating point for n.xlna.xcore.x9"),
    ("cells.spice", "X4 sum g3 vss", "X4 sum g2b vss", "x4 of lna_core matches no device"),
])
def test_broken_input(folder, name, old, new, message):
    edit(folder / name, old, new)
    with pytest.raises(bias.BiasError, match=message):
        figures(folder)


def test_nothing_shown(folder):
    (folder / "run.log").write_text("no show output\n")
    with pytest.raises(bias.BiasError, match="no MOS operating point"):
        figures(folder)


def test_top_level_in_an_included_file(folder):
    deck = folder / "run.sp"
    (folder / "lna.spice").write_text(deck.read_text().split("\n", 1)[1].replace(".end\n", ""))
    deck.write_text("bias case\n.include lna.spice\n.end\n")
    assert figures(folder)["id_m1_ma"] == pytest.approx(2.0)


def test_top_level_missing(folder):
    (folder / "run.sp").write_text("bias case\n.include nowhere.spice\n.end\n")
    with pytest.raises(bias.BiasError, match="no subcircuit lna"):
        figures(folder)
