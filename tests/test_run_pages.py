import shutil
import subprocess
import sys
from pathlib import Path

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
