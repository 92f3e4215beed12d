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


def test_output_tone_copies_set_their_tones_and_tables():
    cases = {"output_low_band_high": {"amplitude": 0.8891e-3, "first": 3.2e9, "second": 3.6e9},
             "output_high_band_low": {"amplitude": 0.5e-3, "first": 7.4e9, "second": 7.8e9}}
    copies = model.deck_copies("output_tone.sp", "output_tone", cases)
    assert sorted(copies) == ["output_high_band_low.sp", "output_low_band_high.sp"]
    low_band = copies["output_low_band_high.sp"].splitlines()
    assert ".param amplitude=0.0008891 first=3.2e+09 second=3.6e+09" in low_band
    assert "wrdata output_low_band_high.dat v(out)" in low_band
    assert "wrdata output_low_band_high_ac.dat v(out)" in low_band
    assert not any("output_tone" in line for line in low_band if line.startswith("wrdata"))
    assert ".param amplitude=0.0005 first=7.4e+09 second=7.8e+09" in copies["output_high_band_low.sp"].splitlines()


def test_two_tone_copies_take_the_emf_of_each_level():
    copies = model.deck_copies("two_tone.sp", "two_tone", {
        "two_tone_low": {"amplitude": model.emf_amplitude(-30)},
        "two_tone_high": {"amplitude": model.emf_amplitude(-25)}})
    assert ".param amplitude=0.02" in copies["two_tone_low.sp"].splitlines()
    assert ".param amplitude=0.0355656" in copies["two_tone_high.sp"].splitlines()
    assert "wrdata two_tone_high.dat v(out)" in copies["two_tone_high.sp"].splitlines()


def test_copy_of_a_parameter_the_bench_does_not_set_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("bench\n.param amplitude=1m\n.control\nwrdata bench.dat v(out)\n.endc\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(model.BenchError, match="0 .param lines set first"):
        model.deck_copies("bench.sp", "bench", {"case": {"first": 1e9}})


def test_copy_of_a_bench_that_writes_no_table_of_its_stem_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("bench\n.param amplitude=1m\n.control\nwrdata other.dat v(out)\n.endc\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(model.BenchError, match="no table bench"):
        model.deck_copies("bench.sp", "bench", {"case": {"amplitude": 2e-3}})


def test_failed_deck_among_side_by_side_runs_fails(tmp_path):
    (tmp_path / "good.log").write_text("gain_db = 12.5\n")
    (tmp_path / "bad.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert model.figures_of(tmp_path, "good.sp", 0) == {"gain_db": 12.5}
    with pytest.raises(model.BenchError, match="bad.sp: ngspice .*too small"):
        model.figures_of(tmp_path, "bad.sp", 0)
    with pytest.raises(model.BenchError, match="exit 1"):
        model.figures_of(tmp_path, "good.sp", 1)
