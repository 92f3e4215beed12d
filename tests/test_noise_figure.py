import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import nf  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_pad.sp"


def pad_noise_figure(tmp_path, temperature):
    deck = CASE.read_text().replace("../../benches/", str(ROOT / "benches") + "/")
    title, body = deck.split("\n", 1)
    (tmp_path / "pad.sp").write_text(f"{title}\n.temp {temperature}\n{body}")
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return nf.band_figures(tmp_path / "noise.dat")["nf_max_db"]


@pytest.mark.parametrize("temperature, expected", [(85, 6.73), (27, 6.13), (-40, 5.33)])
def test_matched_pad(tmp_path, temperature, expected):
    assert pad_noise_figure(tmp_path, temperature) == pytest.approx(expected, abs=0.05)


def test_known_point():
    # 4 k T0 Rs of inoise doubles the source noise: 3.01 dB
    source = (4 * nf.BOLTZMANN * nf.T0 * nf.RS) ** 0.5
    assert nf.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-4)


def test_edges_required(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 3.1e9 1e-9 1e-9\n 5e9 1e-9 1e-9\n")
    with pytest.raises(nf.TableError, match="band edges"):
        nf.band_figures(path)


def test_garbled_table(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 3.1e9 1e-9 nan\n")
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "nf.py"), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "non-finite" in run.stderr


def test_spot_figure(tmp_path):
    source = (4 * nf.BOLTZMANN * nf.T0 * nf.RS) ** 0.5
    path = tmp_path / "noise.dat"
    path.write_text(f" frequency inoise_spectrum onoise_spectrum\n 6.4e9 1e-9 1e-9\n 6.5e9 {source} 1e-9\n")
    assert nf.figure_at(path, 6.5e9) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(nf.TableError, match="no point at 6.55 GHz"):
        nf.figure_at(path, 6.55e9)


def test_band_spot_figure(tmp_path):
    source = (4 * nf.BOLTZMANN * nf.T0 * nf.RS) ** 0.5
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n"
                    f" 3.1e9 {2 * source} 1e-9\n 6.5e9 {source} 1e-9\n 10.6e9 1e-9 1e-9\n")
    figures = nf.band_figures(path)
    assert figures["nf_6g5_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf_max_db"] == pytest.approx(6.9897, abs=1e-4)
    assert figures["nf_max_freq_ghz"] == pytest.approx(3.1)


def test_band_needs_spot(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 3.1e9 1e-9 1e-9\n 10.6e9 1e-9 1e-9\n")
    with pytest.raises(nf.TableError, match="no point at 6.5 GHz"):
        nf.band_figures(path)
