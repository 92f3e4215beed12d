import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import iip3  # noqa: E402
from wrdata import TableError  # noqa: E402

F1, F2 = 7.4e9, 7.8e9
START = 5e-9
STEP = 1e-12
LOW, HIGH = -40.0, -30.0


def emf(pin_dbm):
    # available power per tone from a 50 ohm source, P = A^2 / (8 * 50)
    return math.sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))


def samples(stop=12e-9):
    return numpy.arange(round(stop / STEP) + 1) * STEP


def write_table(path, time, output, column="v(out)"):
    rows = "".join(f" {moment:.8e}  {value:.8e} \n" for moment, value in zip(time, output))
    path.write_text(f" time            {column}\n" + rows)
    return path


def cubic(time, pin_dbm, a1, a3, a2=0.0, offset=0.0):
    amplitude = emf(pin_dbm)
    drive = amplitude * (numpy.cos(2 * math.pi * F1 * time) + numpy.cos(2 * math.pi * F2 * time))
    return offset + a1 * drive + a2 * drive ** 2 + a3 * drive ** 3


def spectrum(time, amplitudes):
    output = numpy.zeros_like(time)
    for frequency, amplitude in amplitudes.items():
        output += amplitude * numpy.cos(2 * math.pi * frequency * time + 0.3)
    return output


def two_levels(tmp_path, output_of, stop=12e-9):
    time = samples(stop)
    return [(write_table(tmp_path / f"level{index}.dat", time, output_of(time, pin_dbm)), pin_dbm)
            for index, pin_dbm in enumerate((LOW, HIGH))]


def run_script(*arguments, tones=(F1, F2)):
    command = [sys.executable, str(ROOT / "measure" / "iip3.py"), "--tones", *map(str, tones), "--start", str(START)]
    return subprocess.run(command + [str(argument) for argument in arguments], capture_output=True, text=True)


def table_arguments(tables):
    return [f"{path}:{pin_dbm}" for path, pin_dbm in tables]


# KNOWN ANSWERS

# y = a1 x + a3 x^3 with a1 = 10, a3 = -100/3 puts the intercept at
# A_IP3^2 = 4/3 |a1/a3| = 0.4 V^2, which is 0.4 / 400 W = 0 dBm per tone.
# At -40 dBm, A^2 = 4e-5 V^2 and the fundamental is compressed by
# 9/4 |a3/a1| A^2 = 3e-4, so the figure reads 0.0013 dB low; 0.01 dB holds.
A1, A3 = 10.0, -100 / 3


def test_cubic_intercept(tmp_path):
    tables = two_levels(tmp_path, lambda time, pin_dbm: cubic(time, pin_dbm, A1, A3))
    figures = iip3.figures(tables, F1, F2, START)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(0.0, abs=0.01)
    # 3e-3 of compression at -30 dBm takes 0.026 dB off 10 dB of fundamental
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    # 10 * 6.325 mV = 63.25 mV
    assert figures["output_fundamental_dbv"] == pytest.approx(-23.98, abs=0.01)


def test_dc_and_second_order_do_not_leak(tmp_path):
    # 7.4 GHz is 18.5 times the 0.4 GHz spacing, so the tones repeat every 5 ns.
    # The 7.6 ns from START would hold three 2.5 ns periods and 55.5 cycles of
    # f1; one 5 ns period is kept instead and the 0.2 V offset and x^2 term
    # leave the 0 dBm answer alone.
    tables = two_levels(tmp_path, lambda time, pin_dbm: cubic(time, pin_dbm, A1, A3, a2=5.0, offset=0.2),
                        stop=12.6e-9)
    figures = iip3.figures(tables, F1, F2, START)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)

    time = samples(12.6e-9)
    kept_time, kept_output = iip3.window(time, cubic(time, LOW, A1, A3, offset=0.2), abs(F2 - F1), START)
    assert len(kept_time) == 7500
    with pytest.raises(TableError, match="55.5 cycles of 7.4 GHz"):
        iip3.two_tone_products(kept_time, kept_output, F1, F2)


def test_script_prints_figures(tmp_path):
    tables = two_levels(tmp_path, lambda time, pin_dbm: cubic(time, pin_dbm, A1, A3))
    result = run_script(*table_arguments(reversed(tables)))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"iip3_dbm", "iip3_product_ghz", "iip3_lower_dbm", "iip3_upper_dbm",
                          "fundamental_slope", "im3_slope", "output_fundamental_dbv"}
    assert float(lines["iip3_dbm"]) == pytest.approx(0.0, abs=0.01)


# WORSE PRODUCT IN EITHER ORDER

# With a gain G = 10 on both tones and an IM3 product c A^3, the ratio is
# G / (c A^2) = A_IP3^2 / A^2 with A_IP3^2 = G / c, so IIP3 = 10 log10(A_IP3^2 / 0.4 V^2) dBm.
# c = 250 gives 0.04 V^2 (-10 dBm) and c = 25 gives 0.4 V^2 (0 dBm), exactly.
GAIN = 10.0
STRONG, WEAK = 250.0, 25.0
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1


def unequal(lower, upper, fundamental_power=1, im3_power=3):
    def output(time, pin_dbm):
        amplitude = emf(pin_dbm)
        return spectrum(time, {
            F1: GAIN * amplitude ** fundamental_power,
            F2: GAIN * amplitude ** fundamental_power,
            LOWER: lower * amplitude ** im3_power,
            UPPER: upper * amplitude ** im3_power,
        })
    return output


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("lower, upper, product_ghz", [(STRONG, WEAK, 7.0), (WEAK, STRONG, 8.2)])
def test_worse_product_reported(tmp_path, tones, lower, upper, product_ghz):
    tables = two_levels(tmp_path, unequal(lower, upper))
    figures = iip3.figures(tables, *tones, START)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["iip3_product_ghz"] == pytest.approx(product_ghz)
    assert figures["iip3_lower_dbm"] == pytest.approx(-10.0 if lower == STRONG else 0.0, abs=1e-3)
    assert figures["iip3_upper_dbm"] == pytest.approx(-10.0 if upper == STRONG else 0.0, abs=1e-3)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=1e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-3)


def test_tones_swapped(tmp_path):
    tables = two_levels(tmp_path, unequal(WEAK, STRONG))
    assert iip3.figures(tables, F2, F1, START) == pytest.approx(iip3.figures(tables, F1, F2, START), rel=1e-9)


# SLOPES

@pytest.mark.parametrize("fundamental_power, im3_power, message", [
    (1, 2, "IM3 slope at 7 GHz is 2.00 dB/dB"),
    (0, 3, "fundamental slope at 7.4 GHz is 0.00 dB/dB"),
])
def test_wrong_slope(tmp_path, fundamental_power, im3_power, message):
    # an IM3 product growing as A^2 rises 20 dB over the 10 dB step, a flat fundamental none
    tables = two_levels(tmp_path, unequal(STRONG, WEAK, fundamental_power, im3_power))
    with pytest.raises(iip3.SlopeError, match=message):
        iip3.figures(tables, F1, F2, START)
    result = run_script(*table_arguments(tables))
    assert result.returncode != 0
    assert message in result.stderr


def products(fundamental, im3):
    return {"f1": fundamental, "f2": fundamental, "2f1-f2": im3, "2f2-f1": im3}


def test_zero_im3():
    levels = [(LOW, products(0.1, 0.0)), (HIGH, products(0.3, 1e-3))]
    with pytest.raises(TableError, match="zero amplitude at 7 GHz"):
        iip3.iip3(levels, F1, F2)


@pytest.mark.parametrize("pins", [(LOW, LOW), (HIGH, HIGH)])
def test_levels_must_differ(pins):
    levels = [(pin_dbm, products(0.1, 1e-4)) for pin_dbm in pins]
    with pytest.raises(TableError, match="must differ"):
        iip3.iip3(levels, F1, F2)


# SAMPLING

def test_uneven_step():
    time = samples(6e-9)
    time[3000] += 0.1 * STEP
    with pytest.raises(TableError, match="time steps vary"):
        iip3.tone_amplitude(time, numpy.cos(2 * math.pi * F1 * time), F1)


def test_tone_amplitude():
    # 5 ns holds 37 cycles of 7.4 GHz and 39 of 7.8 GHz, so the two do not mix
    time = samples(5e-9)[:-1]
    output = 0.5 * numpy.cos(2 * math.pi * F1 * time + 1.0) + 0.2 * numpy.sin(2 * math.pi * F2 * time)
    assert iip3.tone_amplitude(time, output, F1) == pytest.approx(0.5, rel=1e-9)
    assert iip3.tone_amplitude(time, output, F2) == pytest.approx(0.2, rel=1e-9)


# BAD INPUT

def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[6000] = lines[6000].replace("e-09", "e-0x", 1)
    path.write_text("".join(lines))


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("v(out)", "v(outp)", 1)), "no column v(out)"),
    (garble, "not a number"),
])
def test_broken_table(tmp_path, damage, message):
    tables = two_levels(tmp_path, lambda time, pin_dbm: cubic(time, pin_dbm, A1, A3))
    damage(tables[1][0])
    result = run_script(*table_arguments(tables))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_short_window(tmp_path):
    # 3 ns from START is less than the 5 ns over which the tones repeat
    tables = two_levels(tmp_path, lambda time, pin_dbm: cubic(time, pin_dbm, A1, A3), stop=8e-9)
    result = run_script(*table_arguments(tables))
    assert result.returncode != 0
    assert "less than one whole period of 5 ns" in result.stderr


@pytest.mark.parametrize("arguments", [["low.dat:-40"], ["low.dat:-40", "high.dat"], ["low.dat:-40", "high.dat:high"]])
def test_two_tables_with_levels(tmp_path, arguments):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stderr
