# ------------------------------------------------------------------------------
# converter.py   eight conversions of the whole converter on transistors
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import capture, model, report, simlog

ROOT = Path(__file__).resolve().parent.parent

# eight inputs across 90% of full scale, in an order with large steps
LEVELS = [-0.116, 0.810, -0.579, 0.347, -0.810, 0.116, 0.579, -0.347]

# clock period, MODE level, print step and largest time step
MODES = {
    "fast": (62.5e-9, 0, 1e-9, 5e-9),
    "quiet": (250e-9, 1, 2e-9, 5e-9),
}

# clock periods before the edge that accepts START, and after it
PREAMBLE = 2.5
SPAN = 16

VECTORS = ("v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xdut.sample) v(inp) v(inn) "
           "v(xdut.strobe) v(xdut.topp) v(xdut.topn)")
MEASURES = ("power_uw", "ref_uw")


def deck(mode, index, header, netlist):
    """Deck of one conversion, from reset, of input LEVELS[index] after LEVELS[index - 1]."""
    period, level, step, largest = MODES[mode]
    start = PREAMBLE * period
    stop = start + SPAN * period
    return f"""* {mode} conversion {index + 1} of {len(LEVELS)}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/zansar.spice"
.include "{ROOT}/build/sar_logic.spice"
.param period={period:g} mode={level} vprev={LEVELS[index - 1]} vnext={LEVELS[index]} tstart={start:g}
.include "{ROOT}/benches/conversion.inc"

* The pins hold the previous input through reset and idle, and step to this
* one on the edge that accepts START. RST_N rises before the first clock
* edge, and the reset synchroniser takes two edges, so tstart may be the
* third rising edge (2.5 periods) or later.
vdd    vdd       0 {{vdd}}
vinp   inp       0 pwl(0 {{0.9+vprev/2}} {{tstart}} {{0.9+vprev/2}} {{tstart+1n}} {{0.9+vnext/2}})
vinn   inn       0 pwl(0 {{0.9-vprev/2}} {{tstart}} {{0.9-vprev/2}} {{tstart+1n}} {{0.9-vnext/2}})
vrst   rst_src   0 pwl(0 0 {{period/4}} 0 {{period/4+1n}} {{vdd}})
vstart start_src 0 pwl(0 0 {{tstart-period/2}} 0 {{tstart-period/2+1n}} {{vdd}} {{tstart+period/2}} {{vdd}} {{tstart+period/2+1n}} 0)

.options klu
.tran {step:g} {stop:g} 0 {largest:g}
.meas tran idd  avg i(vdd)      from={start:g} to={stop:g}
.meas tran iref avg i(vref_src) from={start:g} to={stop:g}
.meas tran power_uw param='-idd*vdd*1e6'
.meas tran ref_uw   param='-iref*0.9*1e6'

{control("conversion.txt")}"""


def control(table, vectors=VECTORS, measures=()):
    """The control block of a converter deck: run, any measures, then the
    vectors written on one time axis to table."""
    lines = ["set num_threads=1", "run", *measures, f"linearize {vectors}", "set wr_singlescale",
             "set wr_vecnames", f"wrdata {table} {vectors}", "* end here, or batch mode runs the analysis again",
             "quit"]
    return "\n".join([".control", *lines, ".endc", ".end", ""])


def measures(log):
    """The power measures printed in an ngspice log; a missing one is an error."""
    return simlog.logged(log, MEASURES, capture.CaptureError)


def simulate(folder, text, ngspice="ngspice"):
    """Run one deck in its folder and return its log; any ngspice error raises."""
    return simlog.run_deck(folder, text, "conversion", ngspice)


def run(mode, folder, header, netlist, vdd, jobs=4, ngspice="ngspice"):
    """Simulate the eight conversions and return the figures as (name, value)."""

    def one(index):
        place = folder / f"conversion{index + 1}"
        log = simulate(place, deck(mode, index, header, netlist), ngspice)
        found = report.conversions(place / "conversion.txt", vdd)
        residues = report.residues(place / "conversion.txt", vdd)
        if len(found) != 1 or len(residues) != 1:
            raise capture.CaptureError(f"{place}: {len(found)} codes and {len(residues)} residues, not one")
        return found[0], residues[0], measures(log)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, range(len(LEVELS))))
    lines = report.fit_figures([pair for pair, _, _ in results])
    lines += [(f"residue{index + 1}_mv", 1e3 * residue) for index, (_, residue, _) in enumerate(results)]
    for name in MEASURES:
        lines.append((name, sum(power[name] for _, _, power in results) / len(results)))
    return lines


def model_agreement(folder, header, netlist, lines, jobs=2, ngspice="ngspice"):
    """The noiseless model's codes for LEVELS, from block runs at this corner,
    and their largest distance from the transistors' codes among the figures.
    Then the model's top-plate difference before the last decision, on the
    DAC pattern of each transistor code, and its largest distance from the
    transistors' in LSB.

    The transistor runs carry no mismatch draw, so the model runs without
    mismatch, kT/C and comparator noise.
    """
    figures = dict(lines)
    try:
        codes = [int(figures[f"code{index + 1}"]) for index in range(len(LEVELS))]
        residues = [1e-3 * figures[f"residue{index + 1}_mv"] for index in range(len(LEVELS))]
    except KeyError as error:
        raise capture.CaptureError(f"the transistor runs give no {error.args[0]}") from None
    parameters = model.measure(folder / "model_blocks", header, netlist, modes=("fast",), noise=False,
                               jobs=jobs, ngspice=ngspice)
    plusargs = parameters.plusargs(noise=False)
    found = model.convert(folder / "model", LEVELS, plusargs, "fast")
    modelled = model.replay(folder / "model_residues", LEVELS, codes, plusargs, "fast")
    return ([(f"model_code{index + 1}", code) for index, code in enumerate(found)]
            + [("model_lsb", max(abs(mine - theirs) for mine, theirs in zip(found, codes)))]
            + [(f"model_residue{index + 1}_mv", 1e3 * volts) for index, volts in enumerate(modelled)]
            + [("residue_lsb", max(abs(mine - theirs) for mine, theirs in zip(modelled, residues)) / model.LSB)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.converter", description="Eight DC conversions of zansar on transistors.")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    def work(env):
        lines = run(args.mode, Path(env["DIR"]), env["HEADER"], env["NETLIST"], env["VDD"], args.jobs)
        if args.mode == "fast":
            lines += model_agreement(Path(env["DIR"]), env["HEADER"], env["NETLIST"], lines, min(args.jobs, 2))
        return lines

    return report.command("zansar.converter", ("DIR", "HEADER", "NETLIST", "VDD"), work)

if __name__ == "__main__":
    sys.exit(main())
