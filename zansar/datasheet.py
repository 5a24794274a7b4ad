# ------------------------------------------------------------------------------
# datasheet.py   datasheet curves from a sign-off run's own output
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import fit, simlog, spectrum

ROOT = simlog.ROOT
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
CAPTURE = "model_capture.txt"
CODES = 1024
FULL_SCALE = 1.8


class DatasheetError(Exception):
    pass


def read(path, names):
    """{name: value} of figures printed in a log; a missing log or figure raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"no log: {error}") from None
    return simlog.logged(text, names, DatasheetError, str(path))


def converter_codes(run, bench, corner):
    """(inputs in mV, codes, model codes or None) of one converter run."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    count = int(read(log, ["conversions"])["conversions"])
    names = ([f"vin{index}_mv" for index in range(1, count + 1)]
             + [f"{kind}{index}" for kind in ("code", "model_code") for index in range(1, count + 1)])
    with_model = "model_code1" in Path(log).read_text()
    values = read(log, names if with_model else names[:2 * count])
    inputs = [values[name] for name in names[:count]]
    codes = [values[name] for name in names[count:2 * count]]
    return inputs, codes, ([values[name] for name in names[2 * count:]] if with_model else None)


def worst_sndr_corner(run):
    """The corner whose model bench printed the lowest SNDR."""
    found = {}
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        found[corner] = read(log, ["sndr_db"])["sndr_db"]
    return min(found, key=found.get)


def comparator_figures(run, corner):
    """(vn_quiet_mv, vn_fast_mv, td_quiet_ns, td_fast_ns) at one corner."""
    noise = Path(run) / "spec" / "noise" / corner / "run.log"
    delay = Path(run) / "spec" / "delay" / corner / "run.log"
    return (list(read(noise, ["vn_quiet_mv", "vn_fast_mv"]).values())
            + list(read(delay, ["td_quiet_ns", "td_fast_ns"]).values()))


# ------------------------------------------------------------------------------
# Electrical characteristics
# ------------------------------------------------------------------------------

TRANSISTORS = ("transistors: extracted comparator, routed controller with its kit cells extracted and its wires, "
               "schematic DAC, switches and bias")
SWITCHES = "schematic switches, DAC and bias, extracted comparator as the load"
SOURCES = {
    "kickback_fast": "extracted comparator, schematic DAC and switches",
    "kickback_quiet": "extracted comparator, schematic DAC and switches",
    "dac_ktc": "schematic", "dac_mismatch": "schematic", "dac_settling": "schematic",
    "switch_ron": SWITCHES, "switch_stress": SWITCHES, "hold_droop": SWITCHES, "switch_sfdr": SWITCHES,
    "switch_startup": TRANSISTORS, "memory": TRANSISTORS,
    "linearity_fast": TRANSISTORS, "linearity_quiet": TRANSISTORS, "power_fast": TRANSISTORS,
    "model_agreement": "noiseless model against the transistors",
    "model_residue": "noiseless model against the transistors",
    "sndr_quiet": "model", "sndr_quiet_stretch": "model", "noise_quiet_stretch": "model",
    "logic_bench": "RTL with the model", "logic_reset": "RTL and routed netlist",
}


# rows judged once, with no analog corner
WHERE = {
    "logic_bench": "none, Icarus", "logic_reset": "none, Icarus",
    "flow_setup_slow": "slow view", "flow_hold_slow": "slow view",
    "flow_setup_fast": "fast view", "flow_hold_fast": "fast view", "flow_routed": "none",
}


def values(run):
    """{row: [(where, value, unit)]} of a run's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"no values: {error}") from None
    found = {}
    for line in table:
        try:
            found.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: garbled line {line}") from None
    return found


def _number(value):
    return f"{value:.4g}"


def characteristic(row, measured):
    """(limit, figure, where, status) of one row from its measured values."""
    low, high = row.get("min"), row.get("max")
    limit = " to ".join(_number(bound) for bound in (low, high) if bound is not None)
    limit = {(True, False): f"at least {limit}", (False, True): f"at most {limit}"}.get(
        (low is not None, high is not None), limit)
    if not measured:
        return limit, "not measured", "", "missed"
    least = min(measured, key=lambda item: item[1])
    most = max(measured, key=lambda item: item[1])
    if low is not None and high is not None:
        figure = _number(least[1]) if least is most else f"{_number(least[1])} to {_number(most[1])}"
        where = least[0] if least is most else f"{least[0]}, {most[0]}"
    elif low is not None:
        figure, where = _number(least[1]), least[0]
    else:
        figure, where = _number(most[1]), most[0]
    met = (low is None or least[1] >= low) and (high is None or most[1] <= high)
    status = ("met" if met else "missed") + (", stretch" if row.get("stretch") else "")
    return limit, figure, where, status


def input_range(gain, midscale):
    """Differential inputs (V) where the fitted line of the codes reaches 0 and 1023, and the gain error (%)."""
    if not gain > 0:
        raise DatasheetError(f"a gain of {gain} gives no input range")
    if not 0 < midscale < CODES - 1:
        raise DatasheetError(f"a midscale code of {midscale} lies outside the codes")
    slope = gain * CODES / FULL_SCALE
    return -midscale / slope, (CODES - 1 - midscale) / slope, 100 * (gain - 1)


def range_table(run):
    """RST lines of the gain error and the unclipped input range at every corner, from the fast converter runs."""
    lines = ["The gain error and the differential input range over which the fitted line of the codes stays",
             "inside 0 to 1023 are listed in the table below. They come from the fast-mode converter runs",
             "with the extracted comparator, the routed controller and the schematic DAC, switch and bias.",
             "Beyond that range the codes clip at 0 or 1023.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 20 20 20 20 20", "",
             "   * - Corner", "     - Gain", "     - Gain error (%)", "     - Lowest input (V)",
             "     - Highest input (V)"]
    for corner in CORNERS:
        log = Path(run) / "spec" / "adc_fast" / corner / "command.log"
        found = read(log, ["gain", "midscale_code"])
        low, high, error = input_range(found["gain"], found["midscale_code"])
        lines += [f"   * - {corner}", f"     - {found['gain']:.4f}", f"     - {error:+.2f}",
                  f"     - {low:+.3f}", f"     - {high:+.3f}"]
    return lines


def characteristics(config, run, out):
    """Write the electrical characteristics table of every row, and the input range, as RST."""
    measured = values(run)
    lines = [".. Generated by `make datasheet` (zansar/datasheet.py) from a sign-off run's values.csv.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 20 16 16 8 14 26", "",
             "   * - Row", "     - Limit", "     - Figure", "     - Unit", "     - Corner", "     - Source"]
    for row in simlog.spec_rows(config):
        limit, figure, where, status = characteristic(row, measured.get(row["name"], []))
        source = SOURCES.get(row["name"], "extracted layout" if row.get("cell") == "comparator"
                             else "routed layout" if row["name"].startswith("flow_") else "")
        if not source:
            raise DatasheetError(f"row {row['name']} has no known source netlist")
        where = WHERE.get(row["name"], where)
        name = row["name"] + ("" if status == "met" else f" ({status})")
        lines += [f"   * - {name}", f"     - {limit}", f"     - {figure}", f"     - {row.get('unit', '')}",
                  f"     - {where}", f"     - {source}"]
    lines += [""] + range_table(run)
    Path(out).write_text("\n".join(line.rstrip() for line in lines) + "\n")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_spectrum(run, corner, out):
    capture = Path(run) / "spec" / "model" / corner / CAPTURE
    codes, cycles = spectrum.read_capture(capture)
    result = spectrum.analyse(codes, cycles)
    pyplot = _pyplot()
    bins = np.arange(result.power.size) / len(codes)
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=110)
    axes.plot(bins, result.power, lw=0.8)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model, quiet mode, {corner}: {len(codes)} samples, SNDR {result.sndr_db:.1f} dB, "
                   f"ENOB {result.enob:.2f}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)
    return result


def plot_codes(run, out):
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5.2), dpi=110, sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    series = [("adc_fast", corner, f"fast, {corner}") for corner in CORNERS]
    series.append(("adc_quiet", "tt", "quiet, tt"))
    for bench, corner, label in series:
        inputs, codes, model = converter_codes(run, bench, corner)
        order = np.argsort(inputs)
        x = np.asarray(inputs)[order]
        y = np.asarray(codes)[order]
        slope, intercept, residuals = fit.straight_line(x, y)
        upper.plot(x, y, "o", ms=4, label=label)
        lower.plot(x, residuals, "o-", ms=3, lw=0.8, label=label)
        if model is not None:
            lower.plot(x, np.asarray(model)[order] - y, "x", ms=5, color="0.3",
                       label="model less transistors" if corner == "tt" and bench == "adc_fast" else None)
    span = np.linspace(-0.9e3, 0.9e3, 3)
    upper.plot(span, 512 + span / (1.8e3 / 1024), "k--", lw=0.6, label="ideal")
    upper.set_ylabel("code")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(True, alpha=0.3)
    upper.set_title("Transistor codes, extracted comparator, against their straight-line fit", fontsize=9)
    lower.axhline(3, color="r", lw=0.6)
    lower.axhline(-3, color="r", lw=0.6)
    lower.set_ylim(-3.5, 3.5)
    lower.set_xlabel("differential input (mV)")
    lower.set_ylabel("from fit (LSB)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def plot_comparator(run, out):
    values = [comparator_figures(run, corner) for corner in CORNERS]
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3.2), dpi=110)
    place = np.arange(len(CORNERS))
    for axes, (quiet, fast), limits, unit, title in [
            (left, (0, 1), (0.5, None), "mV rms", "input-referred noise (.noise estimate)"),
            (right, (2, 3), (20, 5), "ns", "delay at 1 mV overdrive")]:
        axes.bar(place - 0.2, [value[quiet] for value in values], 0.4, label="quiet mode")
        axes.bar(place + 0.2, [value[fast] for value in values], 0.4, label="fast mode")
        for limit, colour in zip(limits, ("C0", "C1")):
            if limit is not None:
                axes.axhline(limit, color=colour, ls="--", lw=0.8)
        axes.set_xticks(place, CORNERS, fontsize=8)
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=9)
        axes.grid(True, axis="y", alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle("Comparator, extracted layout; dashed lines are the limits", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.datasheet",
                                     description="Datasheet curves from the output of `signoff run signoff/zansar.toml`.")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build/signoff/zansar")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--spectrum-corner", help="corner of the model spectrum; the lowest SNDR by default")
    args = parser.parse_args(argv)
    try:
        corner = args.spectrum_corner or worst_sndr_corner(args.run)
        result = plot_spectrum(args.run, corner, args.out / "model_spectrum.png")
        plot_codes(args.run, args.out / "transistor_codes.png")
        plot_comparator(args.run, args.out / "comparator_modes.png")
        characteristics(ROOT / "signoff/zansar.toml", args.run, args.out / "characteristics.rst")
    except (DatasheetError, spectrum.SpectrumError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"model spectrum at {corner}: SNDR {result.sndr_db:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
