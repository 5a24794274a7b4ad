# ------------------------------------------------------------------------------
# report.py   codes, inputs and straight-line fit of converter runs
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import capture, fit

BITS = [f"d{index}" for index in range(9, -1, -1)]
FULL_SCALE = 1.8
CODES = 1024
READ_DELAY = 5e-9
DECISIONS = 10

# the top plates are read this long before STROBE crosses VDD/2, after the
# DAC has settled and before the comparator's kickback
RESIDUE_LEAD = 2e-9


def conversions(path, vdd):
    """(input, code) of every conversion in a wrdata table of one run."""
    time, vectors = capture.read_table(path)
    wanted = BITS + ["ready", "sample", "inp", "inn"]
    if missing := [name for name in wanted if name not in vectors]:
        raise capture.CaptureError(f"{path}: no vector {', '.join(missing)}")
    found = capture.codes(time, [vectors[name] for name in BITS], vectors["ready"], vdd, READ_DELAY)
    edges = [edge for edge, _ in found]
    inputs = capture.sampled_inputs(time, vectors["sample"], vectors["inp"] - vectors["inn"], vdd, edges)
    return [(volts, code) for volts, (_, code) in zip(inputs, found)]


def residues(path, vdd):
    """Differential top-plate voltage (V) just before the last decision of every conversion in a wrdata table.

    The last decision is the tenth rising edge of STROBE after the falling
    edge of SAMPLE that took the sample, and the last before READY rises.
    """
    time, vectors = capture.read_table(path)
    wanted = ["ready", "sample", "strobe", "topp", "topn"]
    if missing := [name for name in wanted if name not in vectors]:
        raise capture.CaptureError(f"{path}: no vector {', '.join(missing)}")
    falls = capture.crossings(time, vectors["sample"], vdd / 2, rising=False)
    strobes = capture.crossings(time, vectors["strobe"], vdd / 2)
    plates = vectors["topp"] - vectors["topn"]
    found = []
    for edge in capture.crossings(time, vectors["ready"], vdd / 2):
        earlier = falls[falls < edge]
        if not earlier.size:
            raise capture.CaptureError(f"{path}: no sampling edge comes before the code at {edge:.4g} s")
        decisions = strobes[(strobes > earlier[-1]) & (strobes < edge)]
        if decisions.size != DECISIONS:
            raise capture.CaptureError(f"{path}: {decisions.size} STROBE edges between the sample at "
                                       f"{earlier[-1]:.4g} s and the code, not {DECISIONS}")
        instant = decisions[-1] - RESIDUE_LEAD
        if instant < time[0]:
            raise capture.CaptureError(f"{path}: the last decision at {decisions[-1]:.4g} s comes too early to read")
        found.append(float(np.interp(instant, time, plates)))
    if not found:
        raise capture.CaptureError(f"{path}: no conversion")
    return found


def fit_figures(pairs):
    """Figures of a set of conversions, as (name, value): codes, inputs, gain, midscale and fit."""
    inputs = [volts for volts, _ in pairs]
    codes = [code for _, code in pairs]
    slope, intercept, residuals = fit.straight_line(inputs, codes)
    lines = [("conversions", len(codes))]
    lines += [(f"code{index + 1}", code) for index, code in enumerate(codes)]
    lines += [(f"vin{index + 1}_mv", 1e3 * volts) for index, volts in enumerate(inputs)]
    lines += [("gain", slope * FULL_SCALE / CODES), ("midscale_code", intercept)]
    lines.append(("fit_lsb", float(max(abs(residuals)))))
    return lines


def print_figures(lines):
    """Print figures as the sign-off tool reads them, one 'name = value' a line."""
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def command(prog, names, work):
    """Main of a command bench: work(values) of the sign-off's SIGNOFF_<name>
    variables (VDD as a number) gives the figures to print. Returns 2 when a
    variable is missing or garbled and 1 when the work fails."""
    try:
        values = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
        if "VDD" in values:
            values["VDD"] = float(values["VDD"])
    except (KeyError, ValueError) as error:
        print(f"{prog}: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        lines = work(values)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print_figures(lines)
    return 0
