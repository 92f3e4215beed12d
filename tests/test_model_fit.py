import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

SWEEP = numpy.arange(-0.1, 0.1 + 1e-12, 2e-3)
FREQUENCY = numpy.arange(0.1e9, 24e9 + 1, 0.1e9)


# CUBIC FROM A DC SWEEP

def test_taylor_of_a_quintic():
    # y = 3 + 0.08 x + 0.35 x^2 + 0.3 x^3 - 2 x^4 + 5 x^5: the degree-5 fit
    # returns the first three coefficients exactly
    values = 3 + 0.08 * SWEEP + 0.35 * SWEEP ** 2 + 0.3 * SWEEP ** 3 - 2 * SWEEP ** 4 + 5 * SWEEP ** 5
    offset, (first, second, third) = model_fit.taylor(SWEEP, values, 0.04)
    assert offset == pytest.approx(3, abs=1e-12)
    assert first == pytest.approx(0.08, rel=1e-9)
    assert second == pytest.approx(0.35, rel=1e-7)
    assert third == pytest.approx(0.3, rel=1e-5)


def test_taylor_refuses_a_short_sweep():
    with pytest.raises(FitError, match="does not cover"):
        model_fit.taylor(SWEEP[SWEEP >= 0], SWEEP[SWEEP >= 0], 0.04)


def test_taylor_refuses_a_bend_it_cannot_follow():
    # a step in the transfer leaves a large residual
    values = 0.05 * SWEEP + 0.01 * (SWEEP > 0.01)
    with pytest.raises(FitError, match="residual"):
        model_fit.taylor(SWEEP, values, 0.04)


def test_taylor_refuses_a_flat_transfer():
    with pytest.raises(FitError, match="does not move"):
        model_fit.taylor(SWEEP, numpy.full_like(SWEEP, 2.0), 0.04)


# RATIONAL RESPONSE

def test_rational_recovers_a_resonance():
    # 40 (1 + 0.5 p) / (1 + 0.6 p + 0.8 p^2) with p = s / (2 pi 10 GHz)
    p = 1j * FREQUENCY / model_fit.FNORM
    response = 40 * (1 + 0.5 * p) / (1 + 0.6 * p + 0.8 * p ** 2)
    numerator, denominator, error = model_fit.rational(FREQUENCY, response, 1, 2)
    assert numerator == pytest.approx([40, 20], rel=1e-6)
    assert denominator == pytest.approx([1, 0.6, 0.8], rel=1e-6)
    assert error < 1e-8


def test_rational_refuses_an_unstable_fit():
    # a right half-plane pole, 1 / (1 - p), is fitted as it is and refused
    p = 1j * FREQUENCY / model_fit.FNORM
    with pytest.raises(FitError, match="right half-plane"):
        model_fit.rational(FREQUENCY, 1 / (1 - p), 0, 1)


# DRIVE SHELF

def test_shelf_recovers_its_corners():
    # 1.3 |1 + jf/2 GHz| / |1 + jf/5 GHz|, both corners on the search grid's span
    band = FREQUENCY[(FREQUENCY >= 3.1e9) & (FREQUENCY <= 10.6e9)]
    magnitude = 1.3 * numpy.abs(1 + 1j * band / 2e9) / numpy.abs(1 + 1j * band / 5e9)
    gain, zero, pole, error = model_fit.shelf(band, magnitude)
    fitted = gain * numpy.abs(1 + 1j * band / zero) / numpy.abs(1 + 1j * band / pole)
    assert numpy.max(numpy.abs(20 * numpy.log10(fitted / magnitude))) < 0.02
    assert error < 0.02


# OUTPUT NETWORK

def test_output_network_of_a_known_load():
    # 120 ohm in parallel with 40 fF, finished by 2 kohm and 100 fF
    band = FREQUENCY[(FREQUENCY >= 3.1e9) & (FREQUENCY <= 10.6e9)]
    impedance = 1 / (1 / 120 + 1 / 2e3 + 1j * 2 * math.pi * band * 140e-15)
    resistance, capacitance, error = model_fit.output_network(band, impedance, 2e3, 100e-15)
    assert resistance == pytest.approx(120, rel=1e-3)
    assert capacitance == pytest.approx(40e-15, abs=0.5e-15)
    assert error < 0.01


# BUFFER CUBIC FROM A TWO-TONE

def test_cubic_from_intercept_of_a_known_cubic():
    # i = 0.04 v - 0.2 v^3 has its two-tone intercept at A^2 = 4 * 0.04 / (3 * 0.2)
    amplitude = math.sqrt(4 * 0.04 / (3 * 0.2))
    assert model_fit.cubic_from_intercept(amplitude, 0.04, compressive=True) == pytest.approx(-0.2)
    assert model_fit.cubic_from_intercept(amplitude, 0.04, compressive=False) == pytest.approx(0.2)
    assert model_fit.cubic_from_intercept(2 * amplitude, 0.04, compressive=True) == pytest.approx(-0.05)


def test_cubic_from_intercept_refuses_no_intercept():
    with pytest.raises(FitError):
        model_fit.cubic_from_intercept(0.0, 0.04, compressive=True)


def test_network_tilt_in_both_orders():
    # a network 6.02 dB up at the fundamental moves the output intercept by 3.01 dB
    assert model_fit.network_tilt_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert model_fit.network_tilt_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)


def test_network_tilt_refuses_a_dead_output():
    with pytest.raises(FitError):
        model_fit.network_tilt_db(1.0, 0.0)


def test_cubic_shelf_recovers_its_ratio():
    # b3 = -0.2 through a shelf of ratio 0.4 at 5.73 GHz reads b3 |H|^3 at each end
    low = -0.2 * model_fit.shelf_gain(0.4, 3.4e9, 5.73e9) ** 3
    high = -0.2 * model_fit.shelf_gain(0.4, 7.6e9, 5.73e9) ** 3
    b3, ratio, bound = model_fit.cubic_shelf(low, high, 3.4e9, 7.6e9, 5.73e9)
    assert not bound
    assert ratio == pytest.approx(0.4, rel=1e-6)
    assert b3 == pytest.approx(-0.2, rel=1e-6)


def test_cubic_shelf_rising_toward_the_low_end():
    # a cubic twice as strong at the low end needs a ratio above one
    b3, ratio, _ = model_fit.cubic_shelf(-0.2, -0.1, 3.4e9, 7.6e9, 5.73e9)
    assert ratio > 1
    assert b3 * model_fit.shelf_gain(ratio, 3.4e9, 5.73e9) ** 3 == pytest.approx(-0.2, rel=1e-6)
    assert b3 * model_fit.shelf_gain(ratio, 7.6e9, 5.73e9) ** 3 == pytest.approx(-0.1, rel=1e-6)


def test_cubic_shelf_takes_the_bound_for_opposite_signs():
    # the high end's cubic is kept, and the shelf goes to its lowest ratio
    b3, ratio, bound = model_fit.cubic_shelf(0.05, -0.1, 3.4e9, 7.6e9, 5.73e9)
    assert bound and ratio == 0
    assert b3 * model_fit.shelf_gain(0, 7.6e9, 5.73e9) ** 3 == pytest.approx(-0.1, rel=1e-9)


def test_cubic_shelf_takes_the_bound_out_of_reach():
    # at ratio 0 the low end reads at least 0.26 of the high end
    _, ratio, bound = model_fit.cubic_shelf(-0.001, -0.1, 3.4e9, 7.6e9, 5.73e9)
    assert bound and ratio == 0


def test_cubic_shelf_refuses_a_dead_high_end():
    with pytest.raises(FitError):
        model_fit.cubic_shelf(-0.1, 0.0, 3.4e9, 7.6e9, 5.73e9)


# INPUT

def test_input_resistance_gives_the_same_input_voltage():
    # 0.8 of half the EMF across R from a 50 ohm source: R / (R + 50) = 0.4, so R = 33.33 ohm
    assert model_fit.input_resistance(0.8) == pytest.approx(100 / 3)


def test_input_resistance_refuses_a_gain():
    with pytest.raises(FitError):
        model_fit.input_resistance(2.2)


def test_input_noise_of_a_3_db_noise_figure():
    # F = 2 needs in2 Rs = 4 k T0
    current = model_fit.input_noise(2.0)
    assert current * 50 == pytest.approx(4 * 1.380649e-23 * 290)
