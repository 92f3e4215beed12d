import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings_run"


def crossings_page(folder, output):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "run_pages.py"), "crossings",
                           f"{folder / 'benches'}:ac", "-o", str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def test_figures_and_verdicts(tmp_path):
    run = crossings_page(CASE, tmp_path / "crossings.rst")
    assert run.returncode == 0, run.stderr
    page = (tmp_path / "crossings.rst").read_text()
    assert "   * - slow_hot\n     - 16.83\n     - -9.357\n" in page
    assert "the extracted core" in page
    assert "     - met on the schematic\n" in page


def test_bench_without_values(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    log = tmp_path / "run" / "benches.log"
    log.write_text("ac ff_hot_high: ngspice: Error: timestep too small\n" + log.read_text())
    run = crossings_page(tmp_path / "run", tmp_path / "crossings.rst")
    assert run.returncode == 1
    assert "bench ac gave no values at ff_hot_high" in run.stderr
    assert not (tmp_path / "crossings.rst").exists()


def test_run_without_verdicts(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "benches" / "spec" / "table.md").unlink()
    run = crossings_page(tmp_path / "run", tmp_path / "crossings.rst")
    assert run.returncode == 1
    assert "table.md" in run.stderr


def run_pages_module():
    sys.path.insert(0, str(ROOT / "doc"))
    import run_pages
    return run_pages


def test_nominal_r1_from_the_top_level(tmp_path):
    run_pages = run_pages_module()
    top = tmp_path / "lna.spice"
    top.write_text("* top\n.param r1_length=3.15u\n.subckt lna a b r1_length=3.15u\n.ends lna\n")
    assert run_pages.nominal_r1_um(top) == 3.15


def test_nominal_r1_set_twice_or_not_at_all_fails(tmp_path):
    run_pages = run_pages_module()
    top = tmp_path / "lna.spice"
    for text, count in ((".param r1_length=2.6u\n.param r1_length=2.8u\n", 2), (".param lpk=1.8n\n", 0)):
        top.write_text(text)
        with pytest.raises(run_pages.PageError, match=f"{count} .param lines set r1_length"):
            run_pages.nominal_r1_um(top)
