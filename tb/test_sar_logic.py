# ------------------------------------------------------------------------------
# test_sar_logic.py   cocotb bench of sar_logic around the model
# ------------------------------------------------------------------------------

import random

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from sar_reference import LSB, Controller, sar_code

FAST_PERIOD = 62.5
QUIET_PERIOD = 250.0
COMMON_MODE = 0.9
REPORTED_FAILURES = 20

OUTPUTS = ("SAMPLE", "ZERO", "STROBE", "FAST", "CTLP", "CTLN", "D", "READY")


def centre(code):
    """Differential input in the middle of a code."""
    return (code + 0.5 - 512) * LSB


def level(handle):
    """Integer value of a handle, or None when any bit is X or Z."""
    value = handle.value
    return int(value) if value.is_resolvable else None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """Clock, drive and checks of one test. Every check that fails is counted."""

    def __init__(self, dut):
        self.dut = dut
        controller = self.find_controller()
        self.outputs = {name: getattr(controller, name) for name in OUTPUTS}
        self.outputs.update(D=dut.D, READY=dut.READY)
        self.reference = Controller()
        self.period = FAST_PERIOD
        self.half = FAST_PERIOD / 2
        self.differential = 0.0
        self.start = 0
        self.mode = 0
        self.reset_n = 0
        self.checks = 0
        self.failures = 0
        self.edges = 0
        self.accepts = 0
        self.sample_rises = 0
        self.zero_falls = 0
        self.ready_rises = []
        self.checking = False

    def find_controller(self):
        for child in self.dut:
            if getattr(child, "_def_name", "") == "sar_logic":
                return child
        raise RuntimeError("no sar_logic instance under zansar_model")

    # checks

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            if self.failures <= REPORTED_FAILURES:
                self.dut._log.error("check failed at edge %d: %s", self.edges, message)
        return condition

    def check_outputs(self, clock_low):
        expected = self.reference.expected(clock_low)
        for name, handle in self.outputs.items():
            found = level(handle)
            self.check(found == expected[name],
                       f"{name} is {found}, expected {expected[name]} "
                       f"(cycle {self.reference.cycle}, {'low' if clock_low else 'high'} half)")
        self.check_exclusive(f"cycle {self.reference.cycle}, {'low' if clock_low else 'high'} half")

    def check_exclusive(self, where):
        sample, zero = level(self.outputs["SAMPLE"]), level(self.outputs["ZERO"])
        self.check(not (sample == 1 and zero == 1), f"SAMPLE and ZERO both high ({where})")

    def check_code(self, differential):
        expected = sar_code(differential)
        self.check(level(self.dut.READY) == 1, "READY low when the code is due")
        self.check(level(self.dut.D) == expected,
                   f"input {differential * 1e3:.3f} mV gave code {level(self.dut.D)}, expected {expected}")

    def finish(self):
        self.checking = False
        self.check(self.checks > 100, "too few checks")
        self.check(self.sample_rises == self.accepts and self.zero_falls == self.accepts,
                   f"SAMPLE rose {self.sample_rises} and ZERO fell {self.zero_falls} times "
                   f"for {self.accepts} accepted STARTs")
        self.dut._log.info("%d checks, %d failed, %d conversions", self.checks, self.failures,
                           self.reference.conversions)
        if self.failures:
            raise AssertionError(f"{self.failures} failed checks")

    # drive

    def drive(self, differential=None, start=None, mode=None):
        if differential is not None:
            self.differential = differential
            self.dut.VINP.value = COMMON_MODE + differential / 2
            self.dut.VINN.value = COMMON_MODE - differential / 2
        if start is not None:
            self.start = start
            self.dut.START.value = start
        if mode is not None:
            self.mode = mode
            self.dut.MODE.value = mode

    def set_period(self, period):
        """New clock period, taken from the next rising edge."""
        self.period = period

    # A clock of its own, so that the period changes only at a rising edge
    # and the checks always know the current half period.
    async def clock(self):
        while True:
            self.half = self.period / 2
            self.dut.CLK.value = 1
            await Timer(self.half, unit="ns")
            self.dut.CLK.value = 0
            await Timer(self.half, unit="ns")

    async def monitor(self):
        ready = 0
        while True:
            await RisingEdge(self.dut.CLK)
            self.edges += 1
            self.reference.edge(self.start, self.mode, self.reset_n, self.differential)
            self.accepts += self.reference.accepted
            await Timer(self.half / 2, unit="ns")
            now = level(self.dut.READY)
            if now == 1 and ready == 0:
                self.ready_rises.append(self.edges)
            ready = now
            if self.checking:
                self.check_outputs(clock_low=False)
            await FallingEdge(self.dut.CLK)
            await Timer(self.half / 2, unit="ns")
            if self.checking:
                self.check_outputs(clock_low=True)

    # SAMPLE and ZERO are checked again whenever either moves, once the time
    # step has settled, so an overlap between the half-cycle checks is seen.
    async def watch_switches(self):
        sample, zero = self.outputs["SAMPLE"], self.outputs["ZERO"]
        while True:
            await First(sample.value_change, zero.value_change)
            await ReadOnly()
            if self.checking:
                self.check_exclusive(f"after edge {self.edges}, CLK {level(self.dut.CLK)}")

    async def count_sample_rises(self):
        while True:
            await RisingEdge(self.outputs["SAMPLE"])
            self.sample_rises += 1

    async def count_zero_falls(self):
        while True:
            await FallingEdge(self.outputs["ZERO"])
            self.zero_falls += 1

    async def begin(self, period=FAST_PERIOD, mode=0, start=0):
        """Start the clock, reset and wait until the controller is idle."""
        self.set_period(period)
        self.drive(differential=0.0, start=start, mode=mode)
        self.dut.RST_N.value = 0
        cocotb.start_soon(self.clock())
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.watch_switches())
        cocotb.start_soon(self.count_sample_rises())
        cocotb.start_soon(self.count_zero_falls())
        await Timer(1, unit="ns")
        self.checking = True
        await self.cycles(3)
        self.dut.RST_N.value = 1
        self.reset_n = 1
        await self.idle()

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.CLK)

    async def idle(self):
        await FallingEdge(self.dut.CLK)
        while not self.reference.idle:
            await FallingEdge(self.dut.CLK)

    async def until_cycle(self, cycle):
        """Wait for the falling edge inside the given cycle of the conversion."""
        await FallingEdge(self.dut.CLK)
        while self.reference.cycle != cycle:
            await FallingEdge(self.dut.CLK)

    async def convert(self, differential, mode=None):
        """One conversion from idle, started by a START of one cycle."""
        await self.idle()
        self.drive(differential=differential, start=1, mode=mode)
        await FallingEdge(self.dut.CLK)
        self.check(self.reference.accepted and self.reference.cycle == 0, "START from idle not taken by the reference")
        self.drive(start=0)
        await self.cycles(14)
        self.check_code(differential)

    async def assert_reset(self, delay):
        """Assert RST_N asynchronously, delay ns after a falling edge, and check the outputs at once."""
        await Timer(delay, unit="ns")
        self.dut.RST_N.value = 0
        self.reset_n = 0
        self.reference.reset()
        await Timer(3, unit="ns")
        self.check_outputs(clock_low=level(self.dut.CLK) == 0)


def between_codes(count, seed):
    """Inputs spread over the range, none within 0.05 LSB of a threshold."""
    chooser = random.Random(seed)
    inputs = []
    while len(inputs) < count:
        differential = chooser.uniform(-0.9, 0.9)
        fraction = (differential / LSB) % 1.0
        if 0.05 < fraction < 0.95:
            inputs.append(differential)
    return inputs


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=400, timeout_unit="us")
async def dc_codes_fast(dut):
    """DC inputs over the whole range at 16 MHz."""
    bench = Bench(dut)
    await bench.begin()
    inputs = [-0.9 + 0.3 * LSB, -0.9 + 0.8 * LSB, centre(1), centre(2), 0.9 - 0.2 * LSB, 0.9 - 0.7 * LSB,
              centre(1022), -0.1 * LSB, 0.1 * LSB, -0.5 * LSB, 0.5 * LSB, -1.9 * LSB, 1.3 * LSB]
    for bit in range(1, 10):
        inputs += [centre(2**bit - 1), centre(2**bit), centre(1023 - 2**bit), centre(1024 - 2**bit)]
    inputs += [(code + fraction - 512) * LSB for code, fraction in
               ((37, 0.1), (37, 0.9), (300, 0.25), (300, 0.75), (681, 0.06), (681, 0.94))]
    inputs += between_codes(24, seed=11)
    for differential in inputs:
        await bench.convert(differential, mode=0)
        bench.check(level(bench.outputs["FAST"]) == 1, "FAST low in fast mode")
    bench.check(bench.reference.conversions == len(inputs), "conversions missing")
    bench.finish()


@cocotb.test(timeout_time=800, timeout_unit="us")
async def dc_codes_quiet(dut):
    """DC inputs in quiet mode at 4 MHz."""
    bench = Bench(dut)
    await bench.begin(QUIET_PERIOD, mode=1)
    inputs = [-0.9 + 0.5 * LSB, 0.9 - 0.5 * LSB, -0.4 * LSB, 0.4 * LSB, centre(255), centre(256)]
    inputs += between_codes(8, seed=23)
    for differential in inputs:
        await bench.convert(differential, mode=1)
        bench.check(level(bench.outputs["FAST"]) == 0, "FAST high in quiet mode")
    bench.check(bench.reference.conversions == len(inputs), "conversions missing")
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def start_during_conversion(dut):
    """A START in cycles 0 to 14 is ignored, and the input after sampling is not seen."""
    bench = Bench(dut)
    await bench.begin()

    # START in some busy cycles, input moved after sampling
    for first, second, busy in ((centre(300), centre(900), range(1, 15, 2)),
                                (centre(801), centre(12), range(2, 15, 2)),
                                (centre(450), centre(451), range(0, 15))):
        await bench.idle()
        bench.drive(differential=first, start=1)
        await FallingEdge(dut.CLK)
        for cycle in range(15):
            bench.drive(start=int(cycle in busy))
            if cycle == 6:
                bench.drive(differential=second)
            await FallingEdge(dut.CLK)
        bench.drive(start=0)
        bench.check(bench.reference.cycle == 15, "the conversion did not run its 16 cycles")
        bench.check_code(first)
        await bench.cycles(3)
    bench.check(len(bench.ready_rises) == 3, f"READY rose {len(bench.ready_rises)} times, expected 3")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def start_in_cycle_15_and_held(dut):
    """A START in cycle 15 and a held START give back-to-back conversions."""
    bench = Bench(dut)
    await bench.begin()

    # START in cycle 15
    await bench.convert(centre(640))
    await bench.until_cycle(15)
    bench.drive(differential=centre(128), start=1)
    await FallingEdge(dut.CLK)
    bench.check(bench.reference.cycle == 0, "START in cycle 15 not taken by the reference")
    bench.check(level(dut.READY) == 0, "READY not cleared by the START in cycle 15")
    bench.drive(start=0)
    await bench.cycles(14)
    bench.check_code(centre(128))
    rises = bench.ready_rises
    bench.check(len(rises) == 2 and rises[1] - rises[0] == 16, f"READY rose at edges {rises}, not 16 apart")

    # held START, a new input each conversion
    await bench.idle()
    codes = [5, 1000, 511, 512, 77, 930]
    first = len(bench.ready_rises)
    bench.drive(differential=centre(codes[0]), start=1)
    for index, code in enumerate(codes):
        await bench.until_cycle(8)
        if index + 1 < len(codes):
            bench.drive(differential=centre(codes[index + 1]))
        await bench.until_cycle(14)
        bench.check(level(dut.D) == sar_code(centre(code)),
                    f"held START, conversion {index + 1}: code {level(dut.D)}, expected {code}")
        if index + 1 == len(codes):
            bench.drive(start=0)
    await bench.idle()
    held = bench.ready_rises[first:]
    bench.check(len(held) == len(codes), f"{len(held)} conversions under a held START, expected {len(codes)}")
    bench.check(all(later - earlier == 16 for earlier, later in zip(held, held[1:])),
                f"held START conversions at edges {held}, not 16 apart")
    bench.finish()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def mode_latched_at_start(dut):
    """MODE between and during conversions; FAST follows it only at an accepted START."""
    bench = Bench(dut)
    await bench.begin()

    # between conversions, each mode on its own clock
    for mode, code in ((1, 200), (0, 820), (1, 515), (0, 3)):
        await bench.idle()
        bench.set_period(QUIET_PERIOD if mode else FAST_PERIOD)
        await bench.cycles(2)
        await bench.convert(centre(code), mode=mode)
        bench.check(level(bench.outputs["FAST"]) == 1 - mode, f"FAST not latched from MODE {mode}")

    # MODE toggled every cycle, and with ignored STARTs, during a conversion
    for mode in (0, 1):
        await bench.idle()
        bench.set_period(QUIET_PERIOD if mode else FAST_PERIOD)
        await bench.cycles(2)
        bench.drive(differential=centre(345), start=1, mode=mode)
        await FallingEdge(dut.CLK)
        for cycle in range(15):
            bench.drive(start=int(cycle % 3 == 0), mode=(mode + cycle + 1) % 2)
            await FallingEdge(dut.CLK)
            bench.check(level(bench.outputs["FAST"]) == 1 - mode, f"FAST moved with MODE in cycle {cycle}")
        bench.drive(start=0, mode=mode)
        bench.check_code(centre(345))

    # MODE changed with the START in cycle 15, then under a held START; the
    # clock follows the mode from the accepting edge on
    modes = (1, 0, 1, 1, 0)
    await bench.idle()
    bench.set_period(FAST_PERIOD)
    await bench.convert(centre(700), mode=0)
    await bench.until_cycle(15)
    bench.drive(start=1, mode=modes[0])
    bench.set_period(QUIET_PERIOD)
    await FallingEdge(dut.CLK)
    bench.check(level(bench.outputs["FAST"]) == 0, "FAST not latched by the START in cycle 15")
    for index in range(1, len(modes)):
        await bench.until_cycle(3)
        bench.drive(mode=1 - modes[index - 1])
        await bench.until_cycle(15)
        bench.drive(mode=modes[index])
        bench.set_period(QUIET_PERIOD if modes[index] else FAST_PERIOD)
        await FallingEdge(dut.CLK)
        bench.check(level(bench.outputs["FAST"]) == 1 - modes[index],
                    f"held START, conversion {index + 1}: FAST not latched from MODE {modes[index]}")
    bench.drive(start=0)
    await bench.idle()
    bench.check(bench.reference.conversions == 12, f"{bench.reference.conversions} conversions, expected 12")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def beyond_full_scale(dut):
    """Inputs beyond full scale clip to 0 and 1023, and the next code is right."""
    bench = Bench(dut)
    await bench.begin()
    for differential, following in ((-0.95, centre(300)), (0.95, centre(700)), (-1.2, centre(1)),
                                    (1.2, centre(1022)), (-1.8, 0.4 * LSB), (1.8, -0.4 * LSB)):
        await bench.convert(differential)
        bench.check(level(dut.D) == (0 if differential < 0 else 1023), f"{differential} V not clipped")
        await bench.convert(following)
    bench.finish()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def reset_during_conversion(dut):
    """RST_N asserted in a conversion resets the outputs, and the next conversion is right."""

    # Quiet mode, so that the reset of FAST shows
    bench = Bench(dut)
    await bench.begin(QUIET_PERIOD, mode=1)
    for cycle, delay, code in ((2, 0.2, 42), (7, 0.4, 977), (9, 1.3, 600), (14, 0.1, 321), (15, 1.6, 888)):
        await bench.convert(centre(1023 - code), mode=1)
        bench.drive(differential=centre(code), start=1)
        await bench.until_cycle(cycle)
        await bench.assert_reset(delay * bench.half)
        for name, value in (("SAMPLE", 0), ("ZERO", 1), ("STROBE", 0), ("FAST", 1)):
            bench.check(level(bench.outputs[name]) == value,
                        f"{name} not reset after cycle {cycle}")
        bench.check(level(dut.READY) == 0 and level(dut.D) == 0, f"READY and D not reset after cycle {cycle}")

        # START stays high through reset and its release
        await bench.cycles(2)
        dut.RST_N.value = 1
        bench.reset_n = 1
        await bench.cycles(2)
        bench.check(bench.reference.cycle is None and level(dut.READY) == 0, "START taken inside the synchroniser")
        await FallingEdge(dut.CLK)
        bench.check(bench.reference.cycle == 0, "START not taken after the synchroniser")
        bench.drive(start=0)
        await bench.cycles(14)
        bench.check_code(centre(code))
        await bench.convert(centre(code) + 0.3 * LSB, mode=1)
    bench.finish()


@cocotb.test(timeout_time=400, timeout_unit="us")
async def reset_and_idle_in_hold(dut):
    """SAMPLE stays low and ZERO high through reset and idle, whatever the input does."""

    # START held through reset and its release
    bench = Bench(dut)
    await bench.begin(start=1)
    codes = [700, 12, 1001]
    for index, code in enumerate(codes):
        bench.drive(differential=centre(code))
        await bench.until_cycle(14)
        bench.check_code(centre(code))
        if index + 1 == len(codes):
            bench.drive(start=0)
    await bench.idle()

    # a long idle in each mode with the input moving every cycle
    chooser = random.Random(31)
    for period, mode, code in ((FAST_PERIOD, 0, 333), (QUIET_PERIOD, 1, 666)):
        bench.set_period(period)
        for _ in range(40):
            bench.drive(differential=chooser.uniform(-0.9, 0.9), mode=chooser.randint(0, 1))
            await FallingEdge(dut.CLK)
        await bench.convert(centre(code), mode=mode)

    # reset asserted while idle and released with START low
    await bench.idle()
    await bench.assert_reset(0.3 * bench.half)
    await bench.cycles(5)
    dut.RST_N.value = 1
    bench.reset_n = 1
    await bench.cycles(8)
    bench.check(bench.reference.idle, "not idle after the release")
    await bench.convert(centre(519), mode=1)

    bench.check(bench.reference.conversions == len(codes) + 3,
                f"{bench.reference.conversions} conversions, expected {len(codes) + 3}")
    bench.finish()
