# ------------------------------------------------------------------------------
# transistor_spectrum.py   short coherent spectrum of the converter on transistors
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import capture, converter, model, report, simlog, spectrum

ROOT = Path(__file__).resolve().parent.parent

# one coherent record of 64 samples in fast mode, split into decks of
# back-to-back conversions that run side by side
SAMPLES = 64
DECKS = 8
TONE_BIN = 29
TONE_DBFS = -0.5
TONE_PHASE = 0.3
MODE = "fast"

# sampled inputs may lag the record by the controller's delay to SAMPLE
PHASE_TOLERANCE = 10e-3

VECTORS = "v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xdut.sample) v(inp) v(inn)"
CAPTURE = "transistor_capture.txt"
MODEL_CAPTURE = "model_capture.txt"


def amplitude():
    """Differential peak of the sine (V)."""
    return model.VREF * 10 ** (TONE_DBFS / 20)


def record(count=SAMPLES, cycles=TONE_BIN):
    """Differential input (V) of every sample of the coherent record."""
    return amplitude() * np.sin(2 * math.pi * cycles * np.arange(count) / count + TONE_PHASE)


def deck(index, conversions, header, netlist, count=SAMPLES, cycles=TONE_BIN):
    """Deck of conversions index * conversions onwards of the record, from reset."""
    period, level, step, largest = converter.MODES[MODE]
    start = converter.PREAMBLE * period
    stop = start + (conversions - 1) * converter.SPAN * period + 15 * period
    frequency = cycles / (count * converter.SPAN * period)

    # the sine's phase at t = 0 that puts sample index * conversions at the
    # falling edge of SAMPLE, four cycles after the first accepted edge
    first = index * conversions
    phase = 2 * math.pi * cycles * first / count + TONE_PHASE - 2 * math.pi * frequency * (start + 4 * period)
    degrees = math.degrees(math.remainder(phase, 2 * math.pi))
    half = amplitude() / 2
    return f"""* {MODE} spectrum deck {index + 1}, samples {first + 1} to {first + conversions} of {count}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/zansar.spice"
.include "{ROOT}/build/sar_logic.spice"
.param period={period:g} mode={level} tstart={start:g}
.include "{ROOT}/benches/conversion.inc"

* START is held from tstart, so conversion j samples at tstart + (16 j + 4)
* periods; the sine is at bin {cycles} of {count}, the same record in every deck
vdd    vdd       0 {{vdd}}
vrst   rst_src   0 pwl(0 0 {{period/4}} 0 {{period/4+1n}} {{vdd}})
vstart start_src 0 pwl(0 0 {{tstart-period/2}} 0 {{tstart-period/2+1n}} {{vdd}})
vinp   inp       0 sin(0.9 {half:.9g} {frequency:.12g} 0 0 {degrees:.9g})
vinn   inn       0 sin(0.9 {-half:.9g} {frequency:.12g} 0 0 {degrees:.9g})

.options klu
.tran {step:g} {stop:g} 0 {largest:g}

{converter.control("conversions.txt", VECTORS)}"""


# ------------------------------------------------------------------------------
# Capture assembly
# ------------------------------------------------------------------------------

def assemble(decks, conversions, expected):
    """Codes of the whole record from the (input, code) pairs of each deck in
    order; a missing or short deck, or a sample off the record's phase, raises."""
    codes = []
    for index, pairs in enumerate(decks):
        if pairs is None or len(pairs) != conversions:
            found = 0 if pairs is None else len(pairs)
            raise capture.CaptureError(f"deck {index + 1} gives {found} conversions, not {conversions}")
        for offset, (volts, code) in enumerate(pairs):
            sample = index * conversions + offset
            if abs(volts - expected[sample]) > PHASE_TOLERANCE:
                raise capture.CaptureError(f"sample {sample + 1} was taken at {1e3 * volts:.1f} mV, "
                                           f"not at the record's {1e3 * expected[sample]:.1f} mV")
            codes.append(code)
    if len(codes) != len(expected):
        raise capture.CaptureError(f"{len(decks)} decks of {conversions} hold {len(codes)} samples, "
                                   f"not the record's {len(expected)}")
    return codes


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(folder, header, netlist, vdd, decks=DECKS, conversions=SAMPLES // DECKS, jobs=DECKS, ngspice="ngspice"):
    """Simulate the decks, assemble the record, and analyse it beside the noiseless model's."""
    expected = record()

    def one(index):
        place = folder / f"deck{index + 1}"
        simlog.run_deck(place, deck(index, conversions, header, netlist), "spectrum", ngspice)
        return report.conversions(place / "conversions.txt", vdd)

    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(one, range(decks)))
    report.print_figures([(f"deck{index + 1}_{name}{offset + 1}", value)
                          for index, pairs in enumerate(found) for offset, (volts, code) in enumerate(pairs)
                          for name, value in (("vin_mv", 1e3 * volts), ("code", code))])
    codes = assemble(found, conversions, expected)
    spectrum.write_capture(folder / CAPTURE, codes, TONE_BIN)

    parameters = model.measure(folder / "model_blocks", header, netlist, modes=(MODE,), noise=False,
                               jobs=min(jobs, 2), ngspice=ngspice)
    modelled = model.convert(folder / "model", list(expected), parameters.plusargs(noise=False), MODE)
    spectrum.write_capture(folder / MODEL_CAPTURE, modelled, TONE_BIN)

    figures = []
    for prefix, samples in (("", codes), ("model_", modelled)):
        result = spectrum.analyse(samples, TONE_BIN, bits=10)
        figures += [(f"{prefix}sndr_db", result.sndr_db), (f"{prefix}sfdr_db", result.sfdr_db),
                    (f"{prefix}enob", result.enob), (f"{prefix}signal_dbfs", result.signal_dbfs),
                    (f"{prefix}spur_bin", result.spur_bin)]
    return figures + [("samples", len(codes)), ("tone_bin", TONE_BIN)]


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(folder, out):
    """Transistor and model spectra of one run, side by side."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panes = pyplot.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for axes, name, title in ((panes[0], CAPTURE, "Transistors"), (panes[1], MODEL_CAPTURE, "Noiseless model")):
        codes, cycles = spectrum.read_capture(Path(folder) / name)
        result = spectrum.analyse(codes, cycles)
        bins = np.arange(result.power.size) / len(codes)
        axes.plot(bins, result.power, "o-", ms=2.5, lw=0.8)
        axes.set_xlim(0, 0.5)
        axes.set_ylim(-100, 5)
        axes.set_xlabel("frequency / sample rate")
        axes.set_title(f"{title}: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=8)
        axes.grid(True, alpha=0.3)
    panes[0].set_ylabel("power (dBFS)")
    figure.suptitle(f"Fast mode at tt, {SAMPLES} samples, tone in bin {TONE_BIN}, no window", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.transistor_spectrum",
                                     description="Coherent spectrum of the converter on transistors in fast mode.")
    parser.add_argument("--jobs", type=int, default=DECKS, help="ngspice runs at once, one thread each")
    parser.add_argument("--decks", type=int, default=DECKS, help="decks to run, from the first")
    parser.add_argument("--conversions", type=int, default=SAMPLES // DECKS, help="conversions a deck")
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"), help="draw the spectra of a finished run")
    args = parser.parse_args(argv)
    if args.plot:
        try:
            plot(*args.plot)
        except (OSError, spectrum.SpectrumError) as error:
            print(f"transistor_spectrum: {error}", file=sys.stderr)
            return 1
        return 0
    return report.command("zansar.transistor_spectrum", ("DIR", "HEADER", "NETLIST", "VDD"),
                          lambda env: run(Path(env["DIR"]), env["HEADER"], env["NETLIST"], env["VDD"],
                                          args.decks, args.conversions, args.jobs))


if __name__ == "__main__":
    sys.exit(main())
