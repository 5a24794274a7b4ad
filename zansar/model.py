# ------------------------------------------------------------------------------
# model.py   parameters and runs of the real-number model
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import report, simlog, spectrum

ROOT = Path(__file__).resolve().parent.parent

VREF = 0.9
CODES = 1024
LSB = 2 * VREF / CODES
BOLTZMANN = 1.380649e-23
LINES = 17

# clock periods of the two modes (s)
PERIODS = {"fast": 62.5e-9, "quiet": 250e-9}

# overdrives of the delay fit (V), and the offset bench's search range (mV)
OVERDRIVES = (1e-3, 10e-3, 100e-3)
OFFSET_RANGE_MV = 30

# inputs of the front-end run (V), symmetric about zero, denser near zero
# where the held input bends most; none is one of the converter bench's inputs
FRONTEND_INPUTS = (0.88, -0.88, 0.76, -0.76, 0.62, -0.62, 0.46, -0.46, 0.32, -0.32,
                   0.2, -0.2, 0.1, -0.1, 0.04, -0.04, 0.0)

# front-end run slots (s): zero, track, hold, the pattern of the input's
# code, then a pattern STEP codes nearer midscale; the zeroing lasts two fast
# clock periods, as in cycles 14 and 15
SLOT = 625e-9
SAMPLE_RISE = 125e-9
SAMPLE_FALL = 375e-9
HOLD_READ = 420e-9
NEAR_START = 425e-9
NEAR_READ = 520e-9
STEP_START = 525e-9
STEP_READ = 620e-9
PATTERN_END = 625e-9
STEP = 16
EDGE = 1e-9

# model bench: quiet mode, coherent sine at -0.5 dBFS
SAMPLES = 1024
TONE_FRACTION = 0.1
TONE_DBFS = -0.5
TONE_PHASE = 0.3

# (mismatch seed, noise seed) of the model bench's runs, whose SNDR is averaged
SEED_PAIRS = ((7, 1), (11, 2), (13, 3), (17, 4), (19, 5), (23, 6), (29, 8), (31, 9))


class ModelError(RuntimeError):
    """A model parameter or run could not be had."""


# ------------------------------------------------------------------------------
# DAC netlist
# ------------------------------------------------------------------------------

@dataclass
class DacUnits:
    """Unit capacitors of the dac subcircuit: per control line 0..16 and side, and the terminations."""
    p: list
    n: list
    termination_p: int
    termination_n: int
    width: float
    length: float

    def total(self, side):
        return sum(self.p if side == "p" else self.n) + (self.termination_p if side == "p" else self.termination_n)


def spice_lines(text):
    """Logical lines of a SPICE netlist: continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def dac_units(text):
    """Count the MIM units of the dac subcircuit in a netlist, per control line and side.

    Each bottom plate is tied to its control line through the gates of its
    driver, and a unit whose bottom plate is VSS is a termination.
    """
    lines = spice_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+dac\s", line)]
    if len(starts) != 1:
        raise ModelError(f"the netlist holds {len(starts)} dac subcircuits, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            break
        body.append(line)
    else:
        raise ModelError("the dac subcircuit has no .ends")

    ports = [word for word in lines[starts[0]].split()[2:] if "=" not in word]
    controls = {f"ctl{side}{line}": (side, line) for side in "pn" for line in range(LINES)}
    if len(ports) != 2 + 2 * LINES + 2 or set(ports[2:2 + 2 * LINES]) != set(controls):
        raise ModelError("the dac subcircuit's ports are not TOPP TOPN CTLP16..0 CTLN16..0 VREF VSS")
    tops = {ports[0]: "p", ports[1]: "n"}
    ground = ports[-1]

    plates = {}
    for line in body:
        words = line.split()
        if words[0].startswith(("x", "m")) and len(words) >= 6 and "fet" in words[5]:
            if words[2] in controls:
                plates[words[1]] = controls[words[2]]

    units = {"p": [0] * LINES, "n": [0] * LINES}
    terminations = {"p": 0, "n": 0}
    sizes = set()
    for line in body:
        words = line.split()
        if len(words) < 4 or not words[0].startswith("x") or "cap_mim" not in words[3]:
            continue
        top, bottom = words[1], words[2]
        if top not in tops:
            raise ModelError(f"unit {words[0]} has no top plate on TOPP or TOPN")
        side = tops[top]
        values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            sizes.add((float(values["w"]), float(values["l"])))
        except (KeyError, ValueError):
            raise ModelError(f"unit {words[0]} gives no plain w and l") from None
        if bottom == ground:
            terminations[side] += 1
        elif bottom in plates and plates[bottom][0] == side:
            units[side][plates[bottom][1]] += 1
        else:
            raise ModelError(f"unit {words[0]} has its bottom plate on {bottom}, which no driver of side {side} drives")
    if len(sizes) != 1:
        raise ModelError(f"the DAC units come in {len(sizes)} sizes, not one")
    if not sum(units["p"]) or not sum(units["n"]):
        raise ModelError("a side of the DAC has no unit on its control lines")
    width, length = sizes.pop()
    return DacUnits(units["p"], units["n"], terminations["p"], terminations["n"], width, length)


# ------------------------------------------------------------------------------
# DAC patterns
# ------------------------------------------------------------------------------

def reset_controls():
    """CTLP and CTLN levels (index 0..16) while sampling: half A at VREF, half B at VSS."""
    levels = [0] * LINES
    for bit in range(1, 9):
        levels[2 * bit - 1] = 1
    return list(levels), list(levels)


def code_controls(code):
    """CTLP and CTLN levels after the nine switching decisions of a code."""
    high = [(code >> (bit + 1)) & 1 for bit in range(9)]
    ctlp, ctln = [0] * LINES, [0] * LINES
    ctlp[0], ctln[0] = high[0], 1 - high[0]
    for bit in range(1, 9):
        ctlp[2 * bit] = ctlp[2 * bit - 1] = high[bit]
        ctln[2 * bit] = ctln[2 * bit - 1] = 1 - high[bit]
    return ctlp, ctln


def side_shift(units, total, present, at_sample, vref=VREF):
    """Top-plate move of one side (V), units per line over the side's total."""
    moved = sum(count * ((1 - now) - (1 - before)) for count, now, before in zip(units, present, at_sample))
    return vref * moved / total


def pattern_shift(dac, code, parasitic_units=0.0, vref=VREF):
    """Differential top-plate move from the sampling state to a code's pattern."""
    ctlp, ctln = code_controls(code)
    startp, startn = reset_controls()
    return (side_shift(dac.p, dac.total("p") + parasitic_units, ctlp, startp, vref)
            - side_shift(dac.n, dac.total("n") + parasitic_units, ctln, startn, vref))


def ideal_code(volts):
    return min(CODES - 1, max(0, math.floor(CODES / 2 + volts / LSB)))


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def figures(log, names):
    """{name: value} of 'name = value' lines of an ngspice log; a missing or garbled one raises."""
    return simlog.logged(log, names, ModelError)


def simulate(folder, text, ngspice="ngspice"):
    """Run one deck in its own folder and return its log; any ngspice error raises."""
    return simlog.run_deck(folder, text, "run", ngspice, ModelError)


def kit_cells(header, netlist, body):
    """Subcircuits of the kit's standard cells that a body uses and the netlist lacks.

    A command bench's netlist holds only its own cells, while the comparator
    benches drive STROBE and FAST through kit buffers. The cells come from the
    kit named by the header's model includes.
    """
    wanted = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", body.lower())))
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.lower(), re.M))
    wanted = [name for name in wanted if name not in defined]
    if not wanted:
        return ""
    kits = re.findall(r"^\s*\.(?:include|lib)\s+\"?(\S+?)/libs\.tech/", header, re.M | re.I)
    if not kits:
        raise ModelError("the header names no kit through its model includes")
    library = Path(kits[0]) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise ModelError(f"no standard-cell netlist: {error}") from None
    found = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"{library} holds no {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"


def deck(title, header, netlist, body):
    """A deck of the header, the netlist, the kit cells the body needs and the body."""
    included = [Path(name).read_text() for name in re.findall(r"^\.include\s+\"?([^\s\"]+)", body, re.M)]
    cells = kit_cells(Path(header).read_text(), Path(netlist).read_text(), "\n".join([body, *included]))
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{cells}{body}"


def bench_body(name, replace=()):
    """A bench deck under benches/ without its title line, with its includes made absolute."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    body = text.split("\n", 1)[1].replace(".include benches/", f".include {ROOT}/benches/")
    for old, new in replace:
        if old not in body:
            raise ModelError(f"benches/{name}.sp no longer holds {old!r}")
        body = body.replace(old, new)
    return body


# ------------------------------------------------------------------------------
# Front-end run
# ------------------------------------------------------------------------------

def pwl(events, initial):
    """PWL text of a source that holds initial and steps to each (time, level) in EDGE."""
    points = [(0.0, initial)]
    for time, level in events:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def step_code(code):
    """A code STEP codes from the given one, towards midscale."""
    return code - STEP if code >= CODES // 2 else code + STEP


def frontend_body(dac, inputs=FRONTEND_INPUTS):
    """Deck body: each input is tracked from plates zeroed on VREF and held,
    then met by the pattern of its ideal code and by a pattern STEP codes away.
    The run starts in hold, so the boot capacitors start charged."""
    startp, startn = reset_controls()
    events = {f"ctl{side}{line}": [] for side in "pn" for line in range(LINES)}
    sample, zero, source = [], [], []
    measures = []
    for slot, volts in enumerate(inputs):
        begin = slot * SLOT
        if slot:
            source.append((begin + SAMPLE_RISE, volts))
        zero += [(begin + SAMPLE_RISE, 0), (begin + PATTERN_END, "{vdd}")]
        sample += [(begin + SAMPLE_RISE, "{vdd}"), (begin + SAMPLE_FALL, 0)]
        code = ideal_code(volts)
        nearp, nearn = code_controls(code)
        stepp, stepn = code_controls(step_code(code))
        for line in range(LINES):
            for side, near, step, start in (("p", nearp, stepp, startp), ("n", nearn, stepn, startn)):
                events[f"ctl{side}{line}"] += [(begin + NEAR_START, f"{{{near[line]}*vdd}}"),
                                               (begin + STEP_START, f"{{{step[line]}*vdd}}"),
                                               (begin + PATTERN_END, f"{{{start[line]}*vdd}}")]
        measures += [f".meas tran hold{slot + 1} find v(plates) at={begin + HOLD_READ:.6g}",
                     f".meas tran near{slot + 1} find v(plates) at={begin + NEAR_READ:.6g}",
                     f".meas tran step{slot + 1} find v(plates) at={begin + STEP_READ:.6g}"]

    def input_side(sign):
        return pwl([(time, f"{0.9 + sign * level / 2:.9g}") for time, level in source],
                   f"{0.9 + sign * inputs[0] / 2:.9g}")

    lines = [f".include {ROOT}/benches/frontend.inc", "",
             f"vinp inp_src 0 {input_side(1)}",
             f"vinn inn_src 0 {input_side(-1)}",
             f"vsample sample_src 0 {pwl(sample, 0)}",
             f"vzero zero_src 0 {pwl(zero, '{vdd}')}"]
    for side, start in (("p", startp), ("n", startn)):
        for line in range(LINES - 1, -1, -1):
            lines.append(f"vctl{side}{line} ctl{side}{line}_src 0 "
                         f"{pwl(events[f'ctl{side}{line}'], f'{{{start[line]}*vdd}}')}")

    stop = len(inputs) * SLOT
    lines += [
        "",
        "* differential top-plate voltage, for the measures only",
        "bplates plates 0 v=v(topp)-v(topn)",
        "",
        "* one unit alone, charged by 1 uA, for its capacitance",
        f"xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w={dac.width:g} l={dac.length:g}",
        "iunit 0 unit pwl(0 0 1n 0 1.001n 1u 20n 1u 20.001n 0)",
        "runit unit 0 1e12",
        "",
        "* the kit's MIM matching and edge bias, read back as voltages",
        "bkitmm kit_mm 0 v={sw_mm_cmim}",
        "bkitdw kit_dw 0 v={sw_cap_mim_dw*1e6}",
        "",
        ".options klu",
        f".tran 0.2n {stop:.6g} 0 2n",
        *measures,
        ".meas tran unit_v5 find v(unit) at=5n",
        ".meas tran unit_v15 find v(unit) at=15n",
        ".meas tran unit_ff param='1e15*1u*10n/(unit_v15-unit_v5)'",
        ".meas tran kit_mm find v(kit_mm) at=1n",
        ".meas tran kit_dw_um find v(kit_dw) at=1n",
        "",
        ".control",
        "set num_threads=1",
        "save v(plates) v(unit) v(kit_mm) v(kit_dw)",
        "run",
        "* end here, or batch mode runs the analysis again",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frontend_names(count=len(FRONTEND_INPUTS)):
    return [f"{kind}{slot + 1}" for slot in range(count) for kind in ("hold", "near", "step")]


def fit_parasitic(dac, pairs, moved, vref=VREF):
    """Top-plate parasitic a side, in units, that best gives the measured moves between code pairs."""
    def misfit(parasitic):
        return sum((pattern_shift(dac, second, parasitic, vref) - pattern_shift(dac, first, parasitic, vref) - move) ** 2
                   for (first, second), move in zip(pairs, moved))

    # golden-section search, from a tenth of the array below zero to the array again
    low, high = -0.1 * dac.total("p"), 1.0 * dac.total("p")
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    parasitic = (low + high) / 2
    if not -0.09 * dac.total("p") < parasitic < 0.99 * dac.total("p"):
        raise ModelError(f"the top-plate parasitic fit ends at the edge of its range ({parasitic:.3g} units)")
    return parasitic


def fit_frontend(dac, values, inputs=FRONTEND_INPUTS, vref=VREF):
    """Front-end transfer from the run: the parasitic a side (units), the
    straight line of the held input (gain, offset in V), what the line leaves
    at each input (V, in the order of the inputs), and the sampling gain alone.

    The step between the two patterns of an input moves the plates by a few
    tens of millivolts about the common mode, where every late decision is
    taken, so it gives the parasitic that scales the DAC there. What the
    pattern of the input's code leaves beyond that DAC move is the held
    input as the decisions see it. It includes the parasitic charge taken
    between the sampled voltage and the common mode, which is not linear in
    the input (its slope falls by about 0.5% from 0.1 V to 0.8 V at tt).
    """
    if len(inputs) < 3 or len(set(inputs)) != len(inputs):
        raise ModelError("the front-end fit needs at least three different inputs")
    if missing := [name for name in frontend_names(len(inputs)) if name not in values]:
        raise ModelError(f"the front-end run gives no {', '.join(missing)}")
    held = np.array([values[f"hold{slot + 1}"] for slot in range(len(inputs))])
    near = np.array([values[f"near{slot + 1}"] for slot in range(len(inputs))])
    step = np.array([values[f"step{slot + 1}"] for slot in range(len(inputs))])
    codes = [ideal_code(volts) for volts in inputs]
    pairs = [(code, step_code(code)) for code in codes]
    parasitic = fit_parasitic(dac, pairs, step - near, vref)

    effective = near - np.array([pattern_shift(dac, code, parasitic, vref) for code in codes])
    gain, offset = np.polyfit(inputs, effective, 1)
    shape = effective - (gain * np.asarray(inputs) + offset)
    sampling_gain = float(np.polyfit(inputs, held, 1)[0])
    return {"parasitic": float(parasitic), "offset": float(offset), "gain": float(gain),
            "shape": [float(value) for value in shape], "sampling_gain": sampling_gain}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def fit_delay(overdrives, delays):
    """t1 and tau (in the delays' unit) of td = t1 - tau ln(Vod / 1 mV), by least squares."""
    if len(overdrives) != len(delays) or len(overdrives) < 2:
        raise ModelError("the delay fit needs at least two overdrives, each with a delay")
    if min(overdrives) <= 0:
        raise ModelError("an overdrive must be positive")
    logs = np.log(np.asarray(overdrives, dtype=float) / 1e-3)
    if np.ptp(logs) == 0:
        raise ModelError("the delay fit needs two different overdrives")
    slope, intercept = np.polyfit(logs, np.asarray(delays, dtype=float), 1)
    return float(intercept), float(-slope)


@dataclass
class Parameters:
    """Model parameters of one corner, and the figures they are printed as."""
    dac: DacUnits
    gain: float
    offset_mv: float
    shape: list
    unit_ff: float
    parasitic_ff: float
    unit_sigma: float
    temp_c: float
    comparator: dict
    figures: list

    def ctop_ff(self, side):
        return self.dac.total(side) * self.unit_ff + self.parasitic_ff

    def ktc_mv(self):
        kelvin = self.temp_c + 273.15
        return 1e3 * math.sqrt(BOLTZMANN * kelvin * (1 / self.ctop_ff("p") + 1 / self.ctop_ff("n")) / 1e-15)

    def plusargs(self, noise, mismatch_seed=SEED_PAIRS[0][0]):
        """Plusargs of the model. Without noise there is no kT/C, comparator noise or unit mismatch."""
        args = {"vref": VREF, "gain": self.gain, "offset_mv": self.offset_mv, "unit_ff": self.unit_ff,
                "parasitic_ff": self.parasitic_ff, "shape_points": len(self.shape)}
        for index, (volts, error) in enumerate(sorted(self.shape)):
            args[f"shape_v{index}"] = volts
            args[f"shape_mv{index}"] = 1e3 * error
        for line in range(LINES):
            args[f"units_p{line}"] = self.dac.p[line]
            args[f"units_n{line}"] = self.dac.n[line]
        args["units_pt"] = self.dac.termination_p
        args["units_nt"] = self.dac.termination_n
        for name, value in self.comparator.items():
            if noise or not name.startswith("vn_"):
                args[name] = value
        if noise:
            args.update(ktc=1, temp_c=self.temp_c, unit_sigma=self.unit_sigma, mismatch_seed=mismatch_seed)
        return [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in args.items()]


def block_runs(header, netlist, dac, modes, noise):
    """Decks of the block runs, by folder name."""
    title = "zansar model parameter run"
    runs = {"frontend": deck(title, header, netlist, frontend_body(dac))}
    levels = " ".join("1" if mode == "fast" else "0" for mode in modes)
    runs["offset"] = deck(title, header, netlist,
                          bench_body("offset", [("foreach fastlevel 1 0", f"foreach fastlevel {levels}")]))
    for overdrive in OVERDRIVES:
        runs[f"delay{overdrive * 1e3:g}mv"] = deck(title, header, netlist, bench_body(
            "delay", [(".param overdrive = 1m", f".param overdrive = {overdrive:g}")]))
    if noise:
        runs["noise"] = deck(title, header, netlist, bench_body("noise"))
    return runs


def comparator_parameters(logs, modes, noise):
    """Offset, delay law and, with noise, noise of the comparator in each mode, and their figures."""
    comparator, lines = {}, []
    for mode in modes:
        offset = figures(logs["offset"], [f"vos_{mode}_mv"])[f"vos_{mode}_mv"]
        if abs(offset) > 0.99 * OFFSET_RANGE_MV:
            raise ModelError(f"the {mode} offset search ends at its limit ({offset:.2f} mV)")
        delays = [figures(logs[f"delay{overdrive * 1e3:g}mv"], [f"td_{mode}_ns"])[f"td_{mode}_ns"]
                  for overdrive in OVERDRIVES]
        t1, tau = fit_delay(OVERDRIVES, delays)
        if tau <= 0:
            raise ModelError(f"the {mode} decision time does not fall with overdrive: {delays} ns")
        comparator.update({f"vos_{mode}_mv": offset, f"t1_{mode}_ns": t1, f"tau_{mode}_ns": tau})
        lines += [(f"vos_{mode}_mv", offset), (f"td_{mode}_ns", delays[0]), (f"t1_{mode}_ns", t1),
                  (f"tau_{mode}_ns", tau)]
        if noise:
            found = figures(logs["noise"], [f"vn_{mode}_mv", f"t0_{mode}_ns"])
            comparator[f"vn_{mode}_mv"] = found[f"vn_{mode}_mv"]
            lines += [(f"vn_{mode}_mv", found[f"vn_{mode}_mv"]), (f"t0_{mode}_ns", found[f"t0_{mode}_ns"])]
    return comparator, lines


def measure(folder, header, netlist, temp_c=None, modes=("fast", "quiet"), noise=True, jobs=2, ngspice="ngspice"):
    """Every model parameter from block runs at this corner, through its header and netlist.

    Without noise the comparator's noise is not simulated, and the temperature
    of the kT/C draw may be left out.
    """
    if noise and temp_c is None:
        raise ModelError("the kT/C draw needs the corner's temperature")
    dac = dac_units(Path(netlist).read_text())
    runs = block_runs(header, netlist, dac, modes, noise)
    with ThreadPoolExecutor(jobs) as pool:
        logs = dict(zip(runs, pool.map(lambda name: simulate(folder / name, runs[name], ngspice), runs)))

    values = figures(logs["frontend"], frontend_names() + ["unit_ff", "kit_mm", "kit_dw_um"])
    frontend = fit_frontend(dac, values)
    unit_area = (dac.width + values["kit_dw_um"]) * (dac.length + values["kit_dw_um"])
    unit_sigma = values["kit_mm"] / math.sqrt(unit_area)
    comparator, lines = comparator_parameters(logs, modes, noise)

    parameters = Parameters(dac=dac, gain=frontend["gain"], offset_mv=1e3 * frontend["offset"],
                            shape=list(zip(FRONTEND_INPUTS, frontend["shape"])), unit_ff=values["unit_ff"],
                            parasitic_ff=frontend["parasitic"] * values["unit_ff"], unit_sigma=unit_sigma,
                            temp_c=temp_c, comparator=comparator, figures=[])
    parameters.figures = [("fe_gain", frontend["gain"]), ("fe_offset_mv", 1e3 * frontend["offset"]),
                          ("fe_bow_mv", 1e3 * max(map(abs, frontend["shape"]))),
                          ("sampling_gain", frontend["sampling_gain"]), ("unit_ff", parameters.unit_ff),
                          ("parasitic_ff", parameters.parasitic_ff),
                          ("ctop_pf", 1e-3 * parameters.ctop_ff("p")), ("unit_sigma_pct", 100 * unit_sigma)]
    if noise:
        parameters.figures.append(("ktc_mv", parameters.ktc_mv()))
    parameters.figures += lines
    return parameters


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "zansar_model.sv", ROOT / "rtl" / "sar_logic.sv"]


def read_numbers(path, count, what, parse):
    """Numbers written by the model bench, one a line; a missing, short or garbled file raises."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"no {what}s from the model: {error}") from None
    if len(words) != count:
        raise ModelError(f"{path}: {len(words)} {what}s for {count} conversions")
    try:
        return [parse(word) for word in words]
    except ValueError:
        raise ModelError(f"{path}: holds a {what} that is not a number") from None


def read_codes(path, count):
    """Codes written by the model bench; a code outside 0..1023 raises too."""
    codes = read_numbers(path, count, "code", int)
    if min(codes) < 0 or max(codes) >= CODES:
        raise ModelError(f"{path}: holds a code outside 0..{CODES - 1}")
    return codes

def compile_model(folder, iverilog="iverilog"):
    """Compile the model bench in a folder and return the compiled file."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", "-o", "model.vvp", *map(str, SOURCES)], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed in {folder}; see compile.log")
    return (folder / "model.vvp").resolve()


def run_model(folder, executable, inputs, plusargs=(), mode="fast", decisions=None, vvp="vvp"):
    """Codes of one run of the compiled model bench, back to back with START held.

    With decisions (a code a conversion), the model's comparator is replaced
    by the bits of those codes, and the run also returns the model's
    top-plate difference (V) at the last decision of every conversion.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inputs.txt").write_text("".join(f"{volts:.12g}\n" for volts in inputs))
    for name in ("codes.txt", "residues.txt"):
        (folder / name).unlink(missing_ok=True)
    options = ["+inputs=inputs.txt", "+codes=codes.txt", f"+period_ns={PERIODS[mode] * 1e9:g}",
               f"+quiet={int(mode == 'quiet')}", *plusargs]
    if decisions is not None:
        if len(decisions) != len(inputs):
            raise ModelError(f"{len(decisions)} codes to replay for {len(inputs)} inputs")
        (folder / "decisions.txt").write_text("".join(f"{int(code)}\n" for code in decisions))
        options += ["+decisions=decisions.txt", "+residues=residues.txt"]
    (folder / "plusargs.txt").write_text("\n".join(options) + "\n")
    done = subprocess.run([vvp, "-n", str(Path(executable).resolve()), *options], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model.log").write_text(done.stdout)
    if done.returncode != 0 or f"DONE {len(inputs)} conversions" not in done.stdout:
        raise ModelError(f"the model run failed in {folder}; see model.log")
    codes = read_codes(folder / "codes.txt", len(inputs))
    if decisions is None:
        return codes
    if codes != [int(code) for code in decisions]:
        raise ModelError(f"{folder}: the model gave {codes}, not the replayed codes {list(decisions)}")
    return codes, read_residues(folder / "residues.txt", len(inputs))


def read_residues(path, count):
    """Top-plate differences (V) written by the model; one that is not finite raises too."""
    values = read_numbers(path, count, "residue", float)
    if not all(map(math.isfinite, values)):
        raise ModelError(f"{path}: holds a residue that is not finite")
    return values

def convert(folder, inputs, plusargs=(), mode="fast"):
    """Codes of the model for a list of differential inputs (V)."""
    return run_model(folder, compile_model(folder), inputs, plusargs, mode)


def replay(folder, inputs, codes, plusargs=(), mode="fast"):
    """The model's top-plate difference (V) before the last decision of each
    input, on the DAC pattern that the first nine bits of its code give."""
    return run_model(folder, compile_model(folder), inputs, plusargs, mode, decisions=codes)[1]


def sine(count=SAMPLES, fraction=TONE_FRACTION, dbfs=TONE_DBFS):
    """Differential inputs (V) of a coherent sine, one a conversion, and its FFT bin."""
    cycles = spectrum.coherent_cycles(count, fraction)
    amplitude = VREF * 10 ** (dbfs / 20)
    phases = 2 * math.pi * cycles * np.arange(count) / count + TONE_PHASE
    return list(amplitude * np.sin(phases)), cycles


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def bench(folder, header, netlist, temp_c, jobs=2):
    """Quiet-mode SNDR of the model with noise, kT/C and mismatch on, over
    every seed pair, and the parameters from one set of block runs."""
    parameters = measure(folder / "blocks", header, netlist, temp_c, jobs=jobs)
    inputs, cycles = sine()
    executable = compile_model(folder / "model")

    def one(index):
        mismatch_seed, noise_seed = SEED_PAIRS[index]
        place = folder / "model" / f"seeds{index + 1}"
        plusargs = parameters.plusargs(noise=True, mismatch_seed=mismatch_seed) + [f"+seed={noise_seed}"]
        codes = run_model(place, executable, inputs, plusargs, "quiet")
        spectrum.write_capture(place / "capture.txt", codes, cycles)
        try:
            return codes, spectrum.analyse(codes, cycles, bits=10)
        except spectrum.SpectrumError as error:
            raise ModelError(f"the model's capture in {place} gives no spectrum: {error}") from None

    with ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(one, range(len(SEED_PAIRS))))
    spectrum.write_capture(folder / "model_capture.txt", runs[0][0], cycles)

    results = [result for _, result in runs]
    sndr = [result.sndr_db for result in results]
    mean = float(np.mean(sndr))
    return ([("sndr_db", mean), ("sndr_min_db", min(sndr)), ("sndr_max_db", max(sndr)),
             ("sndr_spread_db", max(sndr) - min(sndr)), ("enob", (mean - 1.76) / 6.02),
             ("sfdr_db", float(np.mean([result.sfdr_db for result in results]))),
             ("signal_dbfs", float(np.mean([result.signal_dbfs for result in results]))),
             ("seed_pairs", len(results))]
            + [(f"sndr{index + 1}_db", value) for index, value in enumerate(sndr)]
            + [("tone_bin", cycles), ("samples", len(inputs))] + parameters.figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.model",
                                     description="SNDR of the real-number model in quiet mode.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    return report.command("zansar.model", ("DIR", "HEADER", "NETLIST", "TEMP"),
                          lambda env: bench(Path(env["DIR"]), env["HEADER"], env["NETLIST"],
                                            float(env["TEMP"]), jobs=args.jobs))


if __name__ == "__main__":
    sys.exit(main())
