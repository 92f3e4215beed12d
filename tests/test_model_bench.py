import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model  # noqa: E402
from model_fit import FitError  # noqa: E402


def test_emf_of_minus_30_dbm():
    # 1 uW available from 50 ohm: A^2 / (8 * 50) = 1e-6, so A = 20 mV
    assert model.emf_amplitude(-30) == pytest.approx(0.02)


def test_compression_point_between_levels():
    # 20 dB flat, then 19.5 dB at -10 dBm and 18.5 dB at -9 dBm: 19 dB falls halfway, at -9.5 dBm
    levels = [-12, -11, -10, -9]
    gains = [20, 20, 19.5, 18.5]
    assert model.compression_point(6.5e9, levels, gains) == pytest.approx(-9.5)


def test_compression_point_not_reached():
    with pytest.raises(FitError, match="less than 1 dB"):
        model.compression_point(6.5e9, [-12, -11, -10], [20, 19.8, 19.4])


def test_printed_figure_must_be_there():
    with pytest.raises(model.BenchError, match="gain_db was not printed"):
        model.printed({"other": 1.0}, "gain_db", "model_ac.sp")
