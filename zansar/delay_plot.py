# ------------------------------------------------------------------------------
# delay_plot.py   comparator delay against overdrive, both modes
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import simlog

ROOT = simlog.ROOT
OVERDRIVES_MV = (1, 2, 5, 10, 20, 50, 100)
LINE = re.compile(r"^delay (\w+) overdrive=([0-9.]+)m: (.*)$", re.M)


class PlotError(Exception):
    pass


def delays(log):
    """{overdrive_mv: (td_fast_ns, td_quiet_ns)} from signoff sim output."""
    found = {}
    for match in LINE.finditer(log):
        values = simlog.figures(match[3])
        try:
            found[float(match[2])] = (values["td_fast_ns"], values["td_quiet_ns"])
        except KeyError:
            raise PlotError(f"no delay at {match[2]} mV: {match[3][:120]}") from None
    missing = [level for level in OVERDRIVES_MV if level not in found]
    if missing:
        raise PlotError(f"no delay at {', '.join(f'{level} mV' for level in missing)}")
    return found


def simulate(corner, jobs, log):
    levels = ",".join(f"{level}m" for level in OVERDRIVES_MV)
    return simlog.run(["signoff/zansar.toml", "delay", "--corner", corner, "--at", f"overdrive={levels}",
                       "-j", str(jobs), "--out", "build/signoff/delay_curve"], log)


def plot(found, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    levels = sorted(found)
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=110)
    axes.semilogx(levels, [found[level][0] for level in levels], "o-", label="fast mode")
    axes.semilogx(levels, [found[level][1] for level in levels], "s-", label="quiet mode")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("strobe to DOUT (ns)")
    axes.set_title(f"Comparator delay, extracted layout, {corner}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.delay_plot",
                                     description="Comparator delay against overdrive from the delay bench.")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--log", type=Path, default=ROOT / "build/delay_curve.log")
    args = parser.parse_args(argv)
    try:
        found = delays(simulate(args.corner, args.jobs, args.log))
    except PlotError as error:
        print(f"delay_plot: {error}", file=sys.stderr)
        return 1
    plot(found, args.corner, args.out)
    for level in sorted(found):
        print(f"{level:g} mV: fast {found[level][0]:.3f} ns, quiet {found[level][1]:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
