import argparse
import math
import sys

import numpy

from wrdata import TableError, read_table, real_column

STEP_TOLERANCE = 1e-6
FUNDAMENTAL_SLOPE = (1.0, 0.2)  # dB/dB, nominal and allowed deviation
IM3_SLOPE = (3.0, 0.5)
LONGEST_REPEAT = 1000  # periods of 1/spacing searched for a common period


class SlopeError(TableError):
    pass


# wrdata prints nine significant digits, so a time step that is not round at
# that precision (5 ns / 4096, say) fails this check late in a long run
def uniform_step(time):
    time = numpy.asarray(time, dtype=float)
    if len(time) < 2:
        raise TableError("fewer than two samples")
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise TableError("time does not increase")
    worst = numpy.max(numpy.abs(steps - step))
    if worst > STEP_TOLERANCE * step:
        raise TableError(f"time steps vary by {worst / step:.3g} of the mean step of {step:.6g} s; "
                         "linearize the vector before wrdata")
    return step


def tone_amplitude(time, values, frequency):
    uniform_step(time)
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    phase = 2 * math.pi * frequency * (time - time[0])
    in_phase = numpy.sum(values * numpy.cos(phase))
    quadrature = numpy.sum(values * numpy.sin(phase))
    return 2 * math.hypot(in_phase, quadrature) / len(values)


def repeat_frequency(f1, f2):
    # Tones at 7.4 and 7.8 GHz repeat every 5 ns, not every 2.5 ns, so an odd
    # count of 1/spacing periods would leak DC and second-order products into
    # the bins. Find the largest frequency of which both tones are multiples.
    product_frequencies(f1, f2)
    spacing = abs(f2 - f1)
    for count in range(1, LONGEST_REPEAT + 1):
        harmonic = f1 * count / spacing
        if abs(harmonic - round(harmonic)) < 1e-6 * max(harmonic, 1):
            return spacing / count
    raise TableError(f"tones at {f1 / 1e9:.6g} and {f2 / 1e9:.6g} GHz share no period "
                     f"within {LONGEST_REPEAT} periods of their spacing")


def window(time, values, spacing, start):
    step = uniform_step(time)
    period = 1 / spacing
    first = next((index for index, moment in enumerate(time) if moment >= start - 1e-3 * step), None)
    available = 0 if first is None else len(time) - first

    # the kept samples must span a whole number of steps as well as of periods
    periods = math.floor(available * step / period + 1e-6)
    while periods >= 1:
        samples = periods * period / step
        if abs(samples - round(samples)) < 1e-3:
            kept = slice(first, first + round(samples))
            return list(time[kept]), list(values[kept])
        periods -= 1

    if available * step >= period:
        raise TableError(f"no whole number of {period * 1e9:.6g} ns periods falls on the "
                         f"{step * 1e12:.6g} ps time step")
    raise TableError(f"{available * step * 1e9:.6g} ns of samples from {start * 1e9:.6g} ns on, "
                     f"less than one whole period of {period * 1e9:.6g} ns")


def product_frequencies(f1, f2):
    if f1 == f2:
        raise TableError(f"the tones are both at {f1 / 1e9:.6g} GHz")
    frequencies = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    if min(frequencies.values()) <= 0:
        raise TableError(f"an IM3 product of {f1 / 1e9:.6g} and {f2 / 1e9:.6g} GHz falls at or below 0 Hz")
    return frequencies


def two_tone_products(time, values, f1, f2):
    frequencies = product_frequencies(f1, f2)
    step = uniform_step(time)
    span = len(time) * step
    for frequency in (f1, f2):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-3:
            raise TableError(f"the samples hold {cycles:.6g} cycles of {frequency / 1e9:.6g} GHz; "
                             f"window them to whole periods of {1e9 / repeat_frequency(f1, f2):.6g} ns")
    return {name: tone_amplitude(time, values, frequency) for name, frequency in frequencies.items()}


def decibels(products, name, frequency, pin_dbm):
    amplitude = products[name]
    if not amplitude > 0:
        raise TableError(f"zero amplitude at {frequency / 1e9:.6g} GHz ({name}) for {pin_dbm:.6g} dBm per tone, "
                         "so there is no intercept")
    return 20 * math.log10(amplitude)


def check_slope(name, slope, frequency, limits, low, high):
    nominal, deviation = limits
    if abs(slope - nominal) > deviation:
        raise SlopeError(f"{name} slope at {frequency / 1e9:.6g} GHz is {slope:.2f} dB/dB from "
                         f"{low:.6g} to {high:.6g} dBm, outside {nominal:g} +- {deviation:g}")


def iip3(levels, f1, f2):
    if len(levels) != 2:
        raise TableError(f"{len(levels)} input levels given, two are needed")
    (low, low_products), (high, high_products) = sorted(levels, key=lambda level: level[0])
    spread = high - low
    if not spread > 0:
        raise TableError(f"the input levels {low:.6g} and {high:.6g} dBm must differ")
    frequencies = product_frequencies(f1, f2)

    # PAIR EACH PRODUCT WITH ITS NEAR FUNDAMENTAL
    if f1 < f2:
        pairs = {"lower": ("2f1-f2", "f1"), "upper": ("2f2-f1", "f2")}
    else:
        pairs = {"lower": ("2f2-f1", "f2"), "upper": ("2f1-f2", "f1")}

    results = {}
    for side, (product, fundamental) in pairs.items():
        fundamental_low, product_low = (decibels(low_products, name, frequencies[name], low)
                                        for name in (fundamental, product))
        fundamental_high, product_high = (decibels(high_products, name, frequencies[name], high)
                                          for name in (fundamental, product))
        results[side] = {
            "iip3": low + (fundamental_low - product_low) / 2,
            "fundamental_slope": (fundamental_high - fundamental_low) / spread,
            "im3_slope": (product_high - product_low) / spread,
            "fundamental_dbv": fundamental_low,
            "fundamental": frequencies[fundamental],
            "product": frequencies[product],
        }

    # the lower intercept wins, and the upper product on a tie
    worse = min(("upper", "lower"), key=lambda side: results[side]["iip3"])
    for side in ("lower", "upper"):
        check_slope("fundamental", results[side]["fundamental_slope"], results[side]["fundamental"],
                    FUNDAMENTAL_SLOPE, low, high)
    check_slope("IM3", results[worse]["im3_slope"], results[worse]["product"], IM3_SLOPE, low, high)

    return {
        "iip3_dbm": results[worse]["iip3"],
        "iip3_product_ghz": results[worse]["product"] / 1e9,
        "iip3_lower_dbm": results["lower"]["iip3"],
        "iip3_upper_dbm": results["upper"]["iip3"],
        "fundamental_slope": results[worse]["fundamental_slope"],
        "im3_slope": results[worse]["im3_slope"],
        "output_fundamental_dbv": results[worse]["fundamental_dbv"],
    }


def table_products(path, column, f1, f2, start):
    repeat = repeat_frequency(f1, f2)
    header, values = read_table(path)
    time = real_column(header, values, "time", path)
    output = real_column(header, values, column, path)
    try:
        kept_time, kept_output = window(time, output, repeat, start)
        return two_tone_products(kept_time, kept_output, f1, f2)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def table_level(argument):
    path, _, pin = argument.rpartition(":")
    if path:
        try:
            return path, float(pin)
        except ValueError:
            pass
    raise TableError(f"'{argument}' is not TABLE:PIN_DBM")


def figures(tables, f1, f2, start, column="v(out)"):
    levels = []
    for path, pin_dbm in tables:
        levels.append((pin_dbm, table_products(path, column, f1, f2, start)))
    return iip3(levels, f1, f2)


def main(argv):
    parser = argparse.ArgumentParser(prog="iip3", description="Two-tone IIP3 from two wrdata tables.")
    parser.add_argument("--tones", nargs=2, type=float, required=True, metavar=("F1", "F2"),
                        help="tone frequencies in Hz")
    parser.add_argument("--start", type=float, required=True, help="time in s from which the output has settled")
    parser.add_argument("--column", default="v(out)", help="output voltage column (default v(out))")
    parser.add_argument("tables", nargs=2, metavar="TABLE:PIN_DBM", help="table and available power per tone")
    arguments = parser.parse_args(argv[1:])

    try:
        tables = [table_level(argument) for argument in arguments.tables]
        result = figures(tables, *arguments.tones, arguments.start, arguments.column)
    except TableError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
