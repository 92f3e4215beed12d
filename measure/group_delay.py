import argparse
import cmath
import math
import os
import sys

from touchstone import ConfigError, corner_names
from wrdata import write_output

# UWB CHANNELS
# centre frequencies in Hz of the 499.2 MHz channels inside 3.1 to 10.6 GHz
CHANNELS = {1: 3494.4e6, 2: 3993.6e6, 3: 4492.8e6, 5: 6489.6e6, 6: 6988.8e6, 8: 7488.0e6, 9: 7987.2e6}
CHANNEL_WIDTH = 499.2e6
BAND = (3.1e9, 10.6e9)

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


class TouchstoneError(Exception):
    pass


# READING

def read_touchstone(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror}") from None

    scale = None
    points = []
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            if scale is not None:
                raise TouchstoneError(f"{path}:{number}: a second option line")
            scale = options(text, path, number)
            continue
        if scale is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")
        fields = text.split()
        if len(fields) != 9:
            raise TouchstoneError(f"{path}:{number}: {len(fields)} fields where a two-port row has 9")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}:{number}: not a number in {text}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TouchstoneError(f"{path}:{number}: non-finite value in {text}")
        frequency = numbers[0] * scale
        if points and frequency <= points[-1][0]:
            raise TouchstoneError(f"{path}:{number}: frequency {numbers[0]:g} does not rise")
        s11, s21, s12, s22 = (complex(numbers[k], numbers[k + 1]) for k in (1, 3, 5, 7))
        points.append((frequency, s11, s21, s12, s22))

    if scale is None:
        raise TouchstoneError(f"{path}: no option line")
    if len(points) < 2:
        raise TouchstoneError(f"{path}: fewer than two frequencies")
    if points[0][0] > BAND[0] or points[-1][0] < BAND[1]:
        raise TouchstoneError(f"{path}: the frequencies do not cover 3.1 to 10.6 GHz")
    return points


# Only the form that make touchstone writes is read: real and imaginary parts
# on 50 ohm.
def options(text, path, number):
    words = text[1:].lower().split()
    if len(words) != 5 or words[0] not in UNITS or words[1:] != ["s", "ri", "r", "50"]:
        raise TouchstoneError(f"{path}:{number}: option line '{text}' is not '# GHz S RI R 50' or its kin")
    return UNITS[words[0]]


# IN-SYSTEM TRANSFER
# The mixer load is inside the two-port, so in the system port 2 is open
# (reflection 1). The mixer-input voltage is then 2 S21 / (1 - S22) times the
# incident wave, and the input reflection S11 + S12 S21 / (1 - S22).

def open_transfer(point):
    _, _, s21, _, s22 = point
    return 2 * s21 / (1 - s22)


def open_reflection(point):
    _, s11, s21, s12, s22 = point
    return s11 + s12 * s21 / (1 - s22)


# GROUP DELAY
# Phase differences between neighbouring points give the delay at each
# midpoint, and the delay between midpoints is linear.

def midpoint_delays(frequencies, transfer):
    delays = []
    for k in range(len(frequencies) - 1):
        step = cmath.phase(transfer[k + 1] / transfer[k])
        delays.append(((frequencies[k] + frequencies[k + 1]) / 2,
                       -step / (2 * math.pi * (frequencies[k + 1] - frequencies[k]))))
    return delays


def delay_at(delays, frequency):
    for (low, low_delay), (high, high_delay) in zip(delays, delays[1:]):
        if low <= frequency <= high:
            return low_delay + (high_delay - low_delay) * (frequency - low) / (high - low)
    raise TouchstoneError(f"no delay at {frequency / 1e9:g} GHz: the step is too coarse or the file too short")


def channel_figures(points, transfer=open_transfer):
    frequencies = [point[0] for point in points]
    delays = midpoint_delays(frequencies, [transfer(point) for point in points])
    figures = {}
    for channel, centre in CHANNELS.items():
        low, high = centre - CHANNEL_WIDTH / 2, centre + CHANNEL_WIDTH / 2
        inside = [delay_at(delays, low), delay_at(delays, high)]
        inside += [delay for frequency, delay in delays if low < frequency < high]
        figures[channel] = (delay_at(delays, centre), max(inside) - min(inside))
    return figures


def worst_reflection_db(points, reflection):
    inside = [abs(reflection(point)) for point in points if BAND[0] - 1 <= point[0] <= BAND[1] + 1]
    worst = max(inside)
    return 20 * math.log10(worst) if worst > 0 else -math.inf


# TABLES

def grid_table(header, body):
    widths = [max(len(row[k]) for row in [header, *body]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, body), rule])


def ranging_text(corners, folder):
    figures, reflections = {}, {}
    for corner in corners:
        points = read_touchstone(os.path.join(folder, f"lna_{corner}.s2p"))
        figures[corner] = channel_figures(points)
        reflections[corner] = (worst_reflection_db(points, lambda point: point[1]),
                               worst_reflection_db(points, open_reflection))

    channels = [f"ch {channel}" for channel in CHANNELS]
    delay_rows = [[corner, *(f"{figures[corner][channel][0] * 1e12:.1f}" for channel in CHANNELS)] for corner in corners]
    spread = [max(figures[corner][channel][0] for corner in corners) - min(figures[corner][channel][0] for corner in corners)
              for channel in CHANNELS]
    delay_rows.append(["spread", *(f"{value * 1e12:.1f}" for value in spread)])
    ripple_rows = [[corner, *(f"{figures[corner][channel][1] * 1e12:.1f}" for channel in CHANNELS)] for corner in corners]
    reflection_rows = [[corner, f"{port_50:.2f}", f"{port_open:.2f}"] for corner, (port_50, port_open) in reflections.items()]

    return "\n\n".join([
        ".. Generated by measure/group_delay.py (make ranging) from the Touchstone files of make touchstone.",
        "Group delay in ps at the centre of each channel, and its spread across the corners:",
        grid_table(["corner", *channels], delay_rows),
        "Group delay ripple in ps (highest less lowest) within each 499.2 MHz channel:",
        grid_table(["corner", *channels], ripple_rows),
        "Highest input reflection in dB from 3.1 to 10.6 GHz:",
        grid_table(["corner", "port 2 at 50 ohm", "port 2 open (in system)"], reflection_rows),
    ]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="group_delay", description="Write the ranging table from the Touchstone files.")
    parser.add_argument("config", help="signoff configuration that names the corners")
    parser.add_argument("folder", help="folder holding lna_CORNER.s2p")
    parser.add_argument("-o", "--output", help="file to write, standard output if left out")
    arguments = parser.parse_args(argv[1:])

    try:
        text = ranging_text(corner_names(arguments.config), arguments.folder)
    except (ConfigError, TouchstoneError) as error:
        print(f"group_delay: {error}", file=sys.stderr)
        return 1

    return write_output("group_delay", text, arguments.output)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
