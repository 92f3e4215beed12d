import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

import iip3
import model_fit
import nf
from model_fit import FitError
from wrdata import TableError, complex_column, read_table, real_column

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "lna.osdi"

CENTRE = 6.5e9
BAND = (3.1e9, 10.6e9)
TONES = (7.4e9, 7.8e9)
LEVELS = (-40.0, -35.0)                 # dBm per tone, well inside the small-signal region
TWO_TONE_LEVELS = (-30.0, -25.0)        # the transistor run's, above its numerical floor
SPAN = 0.04                             # V either side of the bias for the cubic fits
ZT_ORDER = (3, 4)                       # zeros and poles of the sum-to-gate response
ZT_ERROR = 0.15                         # largest fit error allowed, of the largest response
COMPRESSION_LEVELS = numpy.arange(-30.0, 6.0, 1.0)
BAND_PAIRS = [(3.1e9 + 0.5e9 * step, 3.5e9 + 0.5e9 * step) for step in range(15)] + [(10.2e9, 10.6e9)]
TRANSISTOR_MARGIN = 1.0                 # dB the model may read above the transistor two-tone
MIXER = (2e3, 100e-15)
OUTPUT_TONE_CURRENTS = (0.5e-3, 0.8891e-3)  # A per tone into the sum node, set in copies of output_tone.sp
OUTPUT_TONE_PAIRS = {"low_band": (3.2e9, 3.6e9), "high_band": (7.4e9, 7.8e9)}

SETTLE = 2e-9
WINDOW = 10e-9
STEP = 1e-12


class BenchError(Exception):
    pass


def emf_amplitude(dbm):
    return math.sqrt(8 * nf.RS * 1e-3 * 10 ** (dbm / 10))


# SIMULATION

def run_deck(folder, name, text=None):
    return run_decks(folder, {name: text})[name]


def run_decks(folder, decks):
    # Each deck is a bench's name (copied from benches/) or a name with its
    # text. They run side by side, one ngspice thread each.
    runs = {}
    for name, text in decks.items():
        deck = folder / name
        if text is None:
            shutil.copy(BENCHES / name, deck)
        else:
            deck.write_text(text)
        handle = open(deck.with_suffix(".log"), "w")
        runs[name] = (handle, subprocess.Popen(["ngspice", "-b", name], cwd=folder,
                                               stdout=handle, stderr=subprocess.STDOUT))
    statuses = {}
    for name, (handle, process) in runs.items():
        statuses[name] = process.wait()
        handle.close()
    return {name: figures_of(folder, name, status) for name, status in statuses.items()}


def figures_of(folder, name, status):
    text = (folder / name).with_suffix(".log").read_text()
    failures = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|too small|singular|no such vector", line, re.IGNORECASE)]
    if status != 0 or failures:
        raise BenchError(f"{name}: ngspice " + (f"exit {status}" if status else failures[0].strip()))
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {key: float(value) for key, value in re.findall(rf"^(\w+) = ({number})$", text, re.MULTILINE)}


def deck_copies(bench, stem, cases):
    # One copy of a bench for each case: the case's parameters set on the
    # bench's .param line, and every table that it writes as stem*.dat
    # renamed to the case's name.
    text = (BENCHES / bench).read_text()
    copies = {}
    for name, values in cases.items():
        deck = text
        for parameter, value in values.items():
            deck, count = re.subn(rf"^(\.param\b.*\b{parameter}=)\S+", rf"\g<1>{value:g}", deck, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{bench}: {count} .param lines set {parameter}, not one")
        deck, count = re.subn(rf"^(wrdata\s+){re.escape(stem)}(\w*\.dat)", rf"\g<1>{name}\g<2>", deck, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"{bench}: no table {stem}*.dat is written")
        copies[f"{name}.sp"] = deck
    return copies


def printed(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck}: {name} was not printed")
    return figures[name]


def at_frequency(frequency, values, wanted):
    index = int(numpy.argmin(numpy.abs(numpy.asarray(frequency) - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise TableError(f"no point at {wanted / 1e9:g} GHz")
    return values[index]


# FIT FROM THE BLOCKS

def fit(folder):
    transfer = run_deck(folder, "model_transfer.sp")
    bias = {name: printed(transfer, f"bias_{name}", "model_transfer.sp")
            for name in ("src", "dcg", "g2", "g3", "sum", "gb")}
    input_noise = printed(transfer, "input_noise", "model_transfer.sp")

    path = folder / "transfer.dat"
    header, rows = read_table(path)
    frequency = numpy.array(real_column(header, rows, "frequency", path))
    column = {name: numpy.array(complex_column(header, rows, name, path))
              for name in ("v(rfin)", "v(xlna.src)", "v(xlna.g2)", "v(xlna.g3)", "v(xlna.gb)", "v(out)", "v(gb_t)")}
    rfin, src, gb, out = (column[name] for name in ("v(rfin)", "v(xlna.src)", "v(xlna.gb)", "v(out)"))
    ratio_g2 = abs(at_frequency(frequency, column["v(xlna.g2)"] / src, CENTRE))
    ratio_g3 = abs(at_frequency(frequency, column["v(xlna.g3)"] / src, CENTRE))

    # block DC transfers around the bias of the whole LNA
    (folder / "model_bias.spice").write_text(
        "".join(f".param bias_{name}={value:.9g}\n" for name, value in bias.items())
        + f".param ratio_g2={ratio_g2:.9g} ratio_g3={ratio_g3:.9g}\n")
    run_deck(folder, "core_dc.sp")
    run_deck(folder, "buffer_dc.sp")
    core = read_table(folder / "core_dc.dat")
    buffer = read_table(folder / "buffer_dc.dat")
    _, a = model_fit.taylor(real_column(*core, "v-sweep", "core_dc.dat"),
                            real_column(*core, "core_current", "core_dc.dat"), SPAN)
    _, b = model_fit.taylor(real_column(*buffer, "v-sweep", "buffer_dc.dat"),
                            real_column(*buffer, "buffer_current", "buffer_dc.dat"), SPAN)
    buffer_dc_b3 = b[2]

    # The current driven into the sum node gives its transimpedance to the
    # buffer gate. The core is driven by src, and the rest of the driven gate
    # response is the ratio of the RF transconductance to the DC fit's.
    transimpedance = column["v(gb_t)"]
    numerator, denominator, error = model_fit.rational(frequency, transimpedance, *ZT_ORDER)
    b3, b3_shelf, shelf_bound, (b3_low_band, b3_high_band) = output_cubic(folder, b[0], frequency, transimpedance)
    b = (b[0], b[1], b3)
    if error > ZT_ERROR:
        raise FitError(f"the sum-to-gate response fits to {error:.3f} of its peak, more than {ZT_ERROR}")
    rin = model_fit.input_resistance(at_frequency(frequency, rfin, CENTRE))
    band = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    model_input = 2 * rin / (rin + nf.RS)
    gin, fzero, fpole, drive_error = model_fit.shelf(frequency[band], numpy.abs(src[band]) / model_input)
    ratio = -(gb / src) / transimpedance / a[0]
    grf, frf_zero, frf_pole, ratio_error = model_fit.shelf(frequency[band], numpy.abs(ratio[band]))

    rout, cout, output_error = model_fit.output_network(frequency[band], -(out / gb)[band] / b[0], *MIXER)
    noise_factor = nf.noise_factor(input_noise)

    parameters = {
        "rin": rin, "in2": model_fit.input_noise(noise_factor),
        "gin": gin, "fzero": fzero, "fpole": fpole,
        "grf": grf, "frf_zero": frf_zero, "frf_pole": frf_pole,
        "a1": a[0], "a2": a[1], "a3": a[2],
        "fnorm": model_fit.FNORM,
        **{f"n{power}": value for power, value in enumerate(numerator)},
        **{f"d{power}": value for power, value in enumerate(denominator) if power > 0},
        "b1": b[0], "b2": b[1], "b3": b[2], "b3_shelf": b3_shelf, "fshelf": model_fit.FSHELF,
        "rout": rout, "cout": cout,
    }
    checks = {
        "gain_transistor_db": 20 * math.log10(abs(at_frequency(frequency, out, CENTRE))),
        "nf_transistor_db": 10 * math.log10(noise_factor),
        "fit_transimpedance_error": error,
        "buffer_b3_dc": buffer_dc_b3,
        "output_b3_low_band": b3_low_band,
        "output_b3_high_band": b3_high_band,
        "output_shelf_at_bound": int(shelf_bound),
        "fit_drive_error_db": drive_error,
        "fit_rf_ratio_error_db": ratio_error,
        "fit_output_error_db": output_error,
    }
    return parameters, checks


def output_cubic(folder, b1, frequency, transimpedance):
    # The sum node's drain junctions and the buffer gate's own harmonics
    # swing at RF, where a DC sweep never sees them, so the output stage's
    # cubic comes from tones driven into the sum node of the whole circuit,
    # at both ends of the band. It is held as the buffer's b3 behind the
    # fitted transimpedance, on a gate voltage shaped by a shelf that gives
    # the two ends their measured cubics.
    cases = {f"output_{band}_{level}": {"amplitude": current, "first": first, "second": second}
             for band, (first, second) in OUTPUT_TONE_PAIRS.items()
             for level, current in zip(("low", "high"), OUTPUT_TONE_CURRENTS)}
    run_decks(folder, deck_copies("output_tone.sp", "output_tone", cases))
    # the transfer does not depend on the tones, so one copy's is read
    header, rows = read_table(folder / "output_high_band_low_ac.dat")
    ac_frequency = real_column(header, rows, "frequency", "output_high_band_low_ac.dat")
    output = numpy.abs(complex_column(header, rows, "v(out)", "output_high_band_low_ac.dat"))
    cubics = []
    for band, (first, second) in OUTPUT_TONE_PAIRS.items():
        tables = [(folder / f"output_{band}_low.dat", 20 * math.log10(OUTPUT_TONE_CURRENTS[0])),
                  (folder / f"output_{band}_high.dat", 20 * math.log10(OUTPUT_TONE_CURRENTS[1]))]
        products = iip3.figures(tables, first, second, start=5e-9)
        lower = products["iip3_lower_dbm"] - model_fit.network_tilt_db(
            at_frequency(ac_frequency, output, first), at_frequency(ac_frequency, output, 2 * first - second))
        upper = products["iip3_upper_dbm"] - model_fit.network_tilt_db(
            at_frequency(ac_frequency, output, second), at_frequency(ac_frequency, output, 2 * second - first))
        gate = 10 ** ((lower + upper) / 40) * numpy.mean(
            [abs(at_frequency(frequency, transimpedance, tone)) for tone in (first, second)])
        cubics.append(model_fit.cubic_from_intercept(gate, b1, compressive=products["fundamental_slope"] < 1))
    centres = [sum(pair) / 2 for pair in OUTPUT_TONE_PAIRS.values()]
    b3, shelf, bound = model_fit.cubic_shelf(cubics[0], cubics[1], centres[0], centres[1], model_fit.FSHELF)
    return b3, shelf, bound, cubics


def model_card(parameters):
    words = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model lna_fit lna_model {words}\n"


# MODEL RUNS

def model_small_signal(folder):
    figures = run_deck(folder, "model_ac.sp")
    return {"gain_model_db": printed(figures, "gain_6g5_db", "model_ac.sp"),
            "gain_model_min_db": printed(figures, "gain_min_db", "model_ac.sp"),
            "nf_model_db": printed(figures, "nf_6g5_db", "model_ac.sp")}


def tone_deck(cases):
    lines = ["LNA model, two-tone and compression runs side by side",
             ".include model_card.spice", ""]
    for index, (first, second, dbm) in enumerate(cases):
        amplitude = emf_amplitude(dbm)
        second_amplitude = amplitude if second else 0
        lines += [f"V{index}a tone{index} 0 dc 0 sin(0 {amplitude:.9g} {first:.9g})",
                  f"V{index}b emf{index} tone{index} dc 0 sin(0 {second_amplitude:.9g} {second or first:.9g})",
                  f"Rs{index} emf{index} in{index} 50",
                  f"N{index} in{index} out{index} lna_fit",
                  f"Cmix{index} out{index} 0 {MIXER[1]:g}",
                  f"Rmix{index} out{index} 0 {MIXER[0]:g}"]
    outputs = " ".join(f"v(out{index})" for index in range(len(cases)))
    lines += ["", ".control", "pre_osdi lna.osdi", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", f"save {outputs}",
              f"tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}",
              f"linearize {outputs}", f"wrdata model_tone.dat {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)


def model_tones(folder, compression_frequencies=(CENTRE,)):
    pairs = [TONES] + BAND_PAIRS
    cases = [(first, second, dbm) for first, second in pairs for dbm in LEVELS]
    cases += [(frequency, None, dbm) for frequency in compression_frequencies for dbm in COMPRESSION_LEVELS]
    run_deck(folder, "model_tone.sp", tone_deck(cases))

    path = folder / "model_tone.dat"
    header, rows = read_table(path)
    time = numpy.array(real_column(header, rows, "time", path))
    kept = (time >= SETTLE - STEP / 2) & (time < SETTLE + WINDOW - STEP / 2)

    def output(index):
        return time[kept], numpy.array(real_column(header, rows, f"v(out{index})", path))[kept]

    results = {}
    for number, (first, second) in enumerate(pairs):
        levels = [(dbm, iip3.two_tone_products(*output(2 * number + step), first, second))
                  for step, dbm in enumerate(LEVELS)]
        results[(first, second)] = iip3.iip3(levels, first, second)

    compression = {}
    offset = 2 * len(pairs)
    for frequency in compression_frequencies:
        gains = []
        for dbm in COMPRESSION_LEVELS:
            amplitude = iip3.tone_amplitude(*output(offset), frequency)
            gains.append(20 * math.log10(amplitude / (emf_amplitude(dbm) / 2)))
            offset += 1
        compression[frequency] = compression_point(frequency, COMPRESSION_LEVELS, gains)

    with open(folder / "model_band.csv", "w") as handle:
        handle.write("f1_ghz,f2_ghz,iip3_dbm,iip3_lower_dbm,iip3_upper_dbm\n")
        for (first, second), result in sorted(results.items()):
            handle.write(f"{first / 1e9:.4g},{second / 1e9:.4g},{result['iip3_dbm']:.4f},"
                         f"{result['iip3_lower_dbm']:.4f},{result['iip3_upper_dbm']:.4f}\n")
    with open(folder / "model_compression.csv", "w") as handle:
        handle.write("frequency_ghz,p1db_dbm\n")
        for frequency, point in sorted(compression.items()):
            handle.write(f"{frequency / 1e9:.4g},{point:.4f}\n")
    return results, compression


def compression_point(frequency, levels, gains):
    target = gains[0] - 1
    for index in range(1, len(levels)):
        if gains[index] <= target:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise FitError(f"the gain at {frequency / 1e9:g} GHz falls by less than 1 dB up to {levels[-1]:g} dBm")


# TRANSISTOR TWO-TONE

def transistor_two_tone(folder):
    run_decks(folder, deck_copies("two_tone.sp", "two_tone", {
        "two_tone_low": {"amplitude": emf_amplitude(TWO_TONE_LEVELS[0])},
        "two_tone_high": {"amplitude": emf_amplitude(TWO_TONE_LEVELS[1])}}))
    tables = [(folder / "two_tone_low.dat", TWO_TONE_LEVELS[0]), (folder / "two_tone_high.dat", TWO_TONE_LEVELS[1])]
    return iip3.figures(tables, *TONES, start=5e-9)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if name not in os.environ:
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    # make linearity and make sweeps ask for the long runs at every corner
    two_tone = corner == "tt" or os.environ.get("MODEL_TWO_TONE") == "every"
    compression_frequencies = (CENTRE,)
    if os.environ.get("MODEL_SWEEP") == "band":
        compression_frequencies += tuple(3.1e9 + 0.5e9 * step for step in range(15)) + (10.6e9,)

    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI.relative_to(ROOT)} is not built (make model)")
        shutil.copy(OSDI, folder / "lna.osdi")
        parameters, checks = fit(folder)
        (folder / "model_card.spice").write_text(model_card(parameters))
        small = model_small_signal(folder)
        pairs, compression = model_tones(folder, compression_frequencies)
        transistor = transistor_two_tone(folder) if two_tone else None
    except (BenchError, FitError, TableError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "iip3_dbm": pairs[TONES]["iip3_dbm"],
        "iip3_product_ghz": pairs[TONES]["iip3_product_ghz"],
        "iip3_band_min_dbm": min(result["iip3_dbm"] for result in pairs.values()),
        "iip3_band_min_ghz": min(pairs, key=lambda pair: pairs[pair]["iip3_dbm"])[0] / 1e9,
        "p1db_dbm": compression[CENTRE],
        "gain_error_db": abs(small["gain_model_db"] - checks["gain_transistor_db"]),
        **small, **checks,
        **{f"param_{name}": value for name, value in parameters.items()},
    }
    if transistor:
        figures["transistor_iip3_dbm"] = transistor["iip3_dbm"]
        figures["transistor_im3_slope"] = transistor["im3_slope"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if transistor and figures["iip3_dbm"] > transistor["iip3_dbm"] + TRANSISTOR_MARGIN:
        print(f"model: the model's IIP3 of {figures['iip3_dbm']:.2f} dBm reads more than {TRANSISTOR_MARGIN:g} dB "
              f"above the transistors' {transistor['iip3_dbm']:.2f} dBm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
