import math

import numpy

from nf import BOLTZMANN, RS, T0

FNORM = 10e9
FSHELF = 5.73e9                          # the band's geometric centre


class FitError(Exception):
    pass


def taylor(sweep, values, span, degree=5):
    # A degree-5 fit over the span, so that the fifth-order bend does not leak
    # into the cubic term. Returns the value at zero and the first three
    # derivatives divided by their factorials.
    sweep = numpy.asarray(sweep, dtype=float)
    values = numpy.asarray(values, dtype=float)
    kept = numpy.abs(sweep) <= span * (1 + 1e-9)
    if numpy.count_nonzero(kept) < 2 * degree + 1:
        raise FitError(f"{numpy.count_nonzero(kept)} points within +-{span:g} V, too few for a degree-{degree} fit")
    if sweep[kept].min() > -0.9 * span or sweep[kept].max() < 0.9 * span:
        raise FitError(f"the sweep does not cover +-{span:g} V")
    # Judge a flat transfer on the data, because the fitted value at zero
    # can differ from a constant by an ulp with some BLAS kernels.
    if numpy.ptp(values[kept]) == 0:
        raise FitError("the transfer does not move over the sweep")

    coefficients = numpy.polynomial.polynomial.polyfit(sweep[kept], values[kept], degree)
    fitted = numpy.polynomial.polynomial.polyval(sweep[kept], coefficients)
    scale = numpy.max(numpy.abs(values[kept] - coefficients[0]))
    residual = numpy.max(numpy.abs(fitted - values[kept])) / scale
    if residual > 1e-3:
        raise FitError(f"the polynomial leaves a residual of {residual:.2g} of the swing")
    return coefficients[0], coefficients[1:4]


def rational(frequency, response, zeros, poles, iterations=30):
    # Sanathanan-Koerner iteration for H(p) = N(p) / D(p) with real
    # coefficients, D(0) = 1 and p = s / (2 pi FNORM), the form that the
    # model takes. Returns N and D in ascending powers of p, and the largest
    # error over the largest response.
    response = numpy.asarray(response, dtype=complex)
    p = normalised(frequency)
    weight = numpy.ones_like(p)
    numerator = denominator = None

    for _ in range(iterations):
        columns = [p ** power for power in range(zeros + 1)]
        columns += [-response * p ** power for power in range(1, poles + 1)]
        matrix = numpy.array(columns).T / weight[:, None]
        target = response / weight
        stacked = numpy.vstack([matrix.real, matrix.imag])
        wanted = numpy.concatenate([target.real, target.imag])
        solution, *_ = numpy.linalg.lstsq(stacked, wanted, rcond=None)
        numerator = solution[:zeros + 1]
        denominator = numpy.concatenate([[1.0], solution[zeros + 1:]])
        weight = numpy.polynomial.polynomial.polyval(p, denominator)

    roots = numpy.polynomial.polynomial.polyroots(denominator)
    if numpy.any(roots.real >= 0):
        raise FitError("the fitted response has a pole in the right half-plane")
    fitted = evaluate(numerator, frequency) / evaluate(denominator, frequency)
    error = numpy.max(numpy.abs(fitted - response)) / numpy.max(numpy.abs(response))
    return numerator, denominator, error


def normalised(frequency):
    return 1j * numpy.asarray(frequency, dtype=float) / FNORM


def evaluate(coefficients, frequency):
    return numpy.polynomial.polynomial.polyval(normalised(frequency), coefficients)


def shelf(frequency, magnitude):
    # |H| = gain |1 + jf/fzero| / |1 + jf/fpole|, fitted on the magnitude in
    # dB over a log grid of corners. The phase is left out on purpose, since
    # it reaches every intermodulation product of the cubic alike.
    frequency = numpy.asarray(frequency, dtype=float)
    target = numpy.log(numpy.abs(numpy.asarray(magnitude)))
    corners = numpy.geomspace(0.3e9, 100e9, 241)
    best = None
    for fzero in corners:
        for fpole in corners:
            shape = 0.5 * (numpy.log1p((frequency / fzero) ** 2) - numpy.log1p((frequency / fpole) ** 2))
            gain = numpy.mean(target - shape)
            error = numpy.max(numpy.abs(gain + shape - target)) * 20 / math.log(10)
            if best is None or error < best[3]:
                best = (math.exp(gain), fzero, fpole, error)
    return best


def output_network(frequency, impedance, load_resistance, load_capacitance):
    # Rout in parallel with Cout, finished by the mixer input, fitted on the
    # magnitude in dB. Cout is searched on a grid because it must not go
    # negative, and Rout has a closed form for each Cout.
    frequency = numpy.asarray(frequency, dtype=float)
    target = numpy.abs(numpy.asarray(impedance))
    omega = 2 * math.pi * frequency
    best = None
    for capacitance in numpy.linspace(0, 300e-15, 601):
        imaginary = omega * (capacitance + load_capacitance)
        conductance_squared = 1 / target ** 2 - imaginary ** 2
        if numpy.any(conductance_squared <= 0):
            continue
        conductance = numpy.sqrt(conductance_squared) - 1 / load_resistance
        if numpy.any(conductance <= 0):
            continue
        trial = 1 / numpy.exp(numpy.mean(numpy.log(conductance)))
        model = 1 / numpy.abs(1 / trial + 1 / load_resistance + 1j * imaginary)
        error = numpy.max(numpy.abs(20 * numpy.log10(model / target)))
        if best is None or error < best[2]:
            best = (trial, capacitance, error)
    if best is None:
        raise FitError("no positive Rout and Cout reach the buffer's output impedance")
    return best


def network_tilt_db(fundamental, product):
    # 10 log of the output network's gain at a fundamental over its gain at
    # the product, which an intercept read at the output carries
    if not fundamental > 0 or not product > 0:
        raise FitError("the output network has no gain at a tone or its product")
    return 10 * math.log10(fundamental / product)


def cubic_from_intercept(amplitude, linear, compressive):
    # For i = b1 v + b3 v^3 the two-tone intercept is at a gate amplitude A
    # with A^2 = 4 |b1| / (3 |b3|). A compressive cubic opposes b1.
    if not amplitude > 0:
        raise FitError(f"intercept amplitude {amplitude:.4g} V is not positive")
    magnitude = 4 * abs(linear) / (3 * amplitude ** 2)
    return -math.copysign(magnitude, linear) if compressive else math.copysign(magnitude, linear)


def shelf_gain(ratio, frequency, corner):
    # |H| of H(s) = (ratio + s/wc) / (1 + s/wc)
    x = frequency / corner
    return math.hypot(ratio, x) / math.hypot(1, x)


def cubic_shelf(low_cubic, high_cubic, low_frequency, high_frequency, corner):
    # The cubic acts on the gate voltage through H(s), so a cubic measured
    # near f reads b3 |H(f)|^3. Returns b3, which gives the high end its
    # measured cubic, and the shelf's ratio that comes nearest to the low
    # end's. A low-end cubic of the other sign or out of reach takes the
    # ratio's bound, and the third value says so.
    if high_cubic == 0:
        raise FitError("the output stage's cubic at the high end is zero")
    wanted = low_cubic / high_cubic

    def reached(ratio):
        return (shelf_gain(ratio, low_frequency, corner) / shelf_gain(ratio, high_frequency, corner)) ** 3

    low, high = 0.0, 1e3
    if wanted <= reached(low):
        ratio, bound = low, True
    elif wanted >= reached(high):
        ratio, bound = high, True
    else:
        for _ in range(200):
            middle = (low + high) / 2
            if reached(middle) < wanted:
                low = middle
            else:
                high = middle
        ratio, bound = (low + high) / 2, False
    return high_cubic / shelf_gain(ratio, high_frequency, corner) ** 3, ratio, bound


def input_resistance(rfin_over_half_emf):
    # the real resistance that gives the same input voltage from a 50 ohm source
    ratio = abs(rfin_over_half_emf)
    if not 0 < ratio < 2:
        raise FitError(f"input voltage ratio {ratio:.4g} has no positive input resistance")
    return RS * ratio / (2 - ratio)


def input_noise(noise_figure_linear):
    # With a noiseless input resistance, a parallel noise current adds
    # in2 Rs / (4 k T0) to the noise factor, whatever the input resistance.
    if noise_figure_linear < 1:
        raise FitError(f"noise factor {noise_figure_linear:.4g} below one")
    return (noise_figure_linear - 1) * 4 * BOLTZMANN * T0 / RS
