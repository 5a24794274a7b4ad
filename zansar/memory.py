# ------------------------------------------------------------------------------
# memory.py   power-up and back-to-back runs of the whole converter
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import capture, converter, report, simlog

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 62.5e-9
FULL_SCALE = 0.9
LATER = 0.1
SUPPLY_RISE = 100e-9
SPAN = 16

# the switch's boosted gate and the input pin it follows, on each side
SIDES = {"p": ("v(xdut.xswitchp.boot_gate)", "v(vinp)"), "n": ("v(xdut.xswitchn.boot_gate)", "v(vinn)")}

# power-up: VDD from 0 with every capacitor empty, then full scale and the
# later input back to back, with the gate drive read in the first sampling
# cycle; steady: the later input from reset, then full scale, whose first
# sampling cycle gives the settled gate drive, where the run ends
RUNS = {"power_up": (SUPPLY_RISE, (FULL_SCALE, LATER), 0), "steady": (0.0, (LATER, FULL_SCALE), 1)}


def accepting_edge(release, period=PERIOD):
    """The rising clock edge that accepts a held START: the third after RST_N
    rises, since the reset synchroniser takes two. CLK rises at odd half periods."""
    first = math.floor(release / period - 0.5) + 1
    return (first + 2 + 0.5) * period


def deck(name, header, netlist):
    """Deck of one run: two conversions back to back with START held."""
    rise, (first, second), gated = RUNS[name]
    release = rise + PERIOD / 4
    start = accepting_edge(release)
    later = start + SPAN * PERIOD
    read = start + (gated * SPAN + 1) * PERIOD - 1e-9
    stop = read + 1e-9 if gated else start + (2 * SPAN - 1) * PERIOD
    supply = f"pwl(0 0 {rise:g} {{vdd}})" if rise else "{vdd}"

    def pin(sign):
        return (f"pwl(0 {0.9 + sign * first / 2:g} {later:g} {0.9 + sign * first / 2:g} "
                f"{later + 1e-9:g} {0.9 + sign * second / 2:g})")

    measures = [line for side, (gate, source) in SIDES.items()
                for line in (f"let drive_{side} = {gate} - {source}", f"meas tran vgs_{side} find drive_{side} at={read:g}")]
    saves = " ".join(node for pair in SIDES.values() for node in pair)
    return f"""* {name}: conversions of {first} V then {second} V back to back
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/zansar.spice"
.include "{ROOT}/build/sar_logic.spice"
.param period={PERIOD:g} mode=0
.include "{ROOT}/benches/conversion.inc"

* START is held from the first edge, so the first conversion starts on the
* third edge after RST_N rises. The pins step to the second input on the edge
* that starts the second conversion.
vdd    vdd       0 {supply}
vinp   inp       0 {pin(1)}
vinn   inn       0 {pin(-1)}
vrst   rst_src   0 pwl(0 0 {release:g} 0 {release + 1e-9:g} {{vdd}})
vstart start_src 0 {supply}
.save {saves}

.options klu
.tran 1n {stop:g} 0 5n

{converter.control("conversion.txt", measures=measures)}"""


def figures(power_up, steady, gates):
    """Figures of the two runs: the power-up run's two (input, code) pairs, the
    steady run's first, and the boosted gate-source voltage at the end of a
    first sampling cycle, by run and side.

    The power-up run's second code is held against the steady run's first, the
    same input converted from reset. The power-up gate drive is held against
    the steady run's second conversion, whose boot capacitor has recharged
    through a whole hold."""
    for name, pairs, count in (("power_up", power_up, 2), ("steady", steady, 1)):
        if len(pairs) != count:
            raise capture.CaptureError(f"the {name} run gives {len(pairs)} codes, not {count}")
    ratios = {}
    for side in SIDES:
        settled = gates["steady"][side]
        if settled <= 0:
            raise capture.CaptureError(f"the settled gate drive of side {side} is {settled:.3g} V")
        ratios[side] = gates["power_up"][side] / settled
    worst = min(ratios, key=ratios.get)
    return [("code_full_scale", power_up[0][1]), ("code_after_full_scale", power_up[1][1]),
            ("code_from_reset", steady[0][1]),
            ("memory_lsb", abs(power_up[1][1] - steady[0][1])),
            ("vgs_first_v", gates["power_up"][worst]), ("vgs_settled_v", gates["steady"][worst]),
            ("startup_ratio", ratios[worst])]


def run(folder, header, netlist, vdd, jobs=2, ngspice="ngspice"):
    def one(name):
        place = folder / name
        log = simlog.run_deck(place, deck(name, header, netlist), "conversion", ngspice)
        found = simlog.logged(log, [f"vgs_{side}" for side in SIDES], capture.CaptureError)
        return report.conversions(place / "conversion.txt", vdd), {side: found[f"vgs_{side}"] for side in SIDES}

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(RUNS, pool.map(one, RUNS)))
    return figures(results["power_up"][0], results["steady"][0],
                   {name: gates for name, (_, gates) in results.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.memory",
                                     description="Power-up and back-to-back conversions of zansar on transistors.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    return report.command("zansar.memory", ("DIR", "HEADER", "NETLIST", "VDD"),
                          lambda env: run(Path(env["DIR"]), env["HEADER"], env["NETLIST"], env["VDD"], args.jobs))


if __name__ == "__main__":
    sys.exit(main())
