# ------------------------------------------------------------------------------
# sar_reference.py   reference SAR search and controller schedule
# ------------------------------------------------------------------------------

BITS = 10
FULL_SCALE = 1.8
LSB = FULL_SCALE / 2**BITS

# DAC controls at rest: half B of bits 8 to 1 (odd lines) high on both sides
CONTROLS_AT_REST = sum(1 << (2 * k - 1) for k in range(1, 9))


def sar_code(differential):
    """Code of a binary search of the sampled differential input against an
    ideal DAC, most significant bit first."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if differential > (trial - 2 ** (BITS - 1)) * LSB:
            code = trial
    return code


def decisions(code):
    """Comparator decisions of a conversion, D9 first."""
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def controls(code, cycle):
    """(CTLP, CTLN) in a cycle of a conversion that ends in code."""
    positive = negative = CONTROLS_AT_REST
    if cycle is None or not 5 <= cycle <= 13:
        return positive, negative
    for step, high in enumerate(decisions(code)[: cycle - 4]):
        k = 8 - step
        if k == 0:
            if high:
                positive |= 1
            else:
                negative |= 1
        elif high:
            positive |= 1 << (2 * k)
            negative &= ~(1 << (2 * k - 1))
        else:
            negative |= 1 << (2 * k)
            positive &= ~(1 << (2 * k - 1))
    return positive, negative


class Controller:
    """Expected controller state, advanced at every rising clock edge.

    cycle is None while idle, else the cycle of the conversion (0 to 15)."""

    def __init__(self):
        self.conversions = 0
        self.reset()

    def reset(self):
        self.cycle = None
        self.synchroniser = 0
        self.fast = 1
        self.ready = 0
        self.code = 0
        self.pending = 0
        self.accepted = False

    def edge(self, start, mode, reset_released, differential):
        """Advance by one rising edge with the inputs sampled at that edge."""
        self.accepted = False
        if not reset_released:
            self.reset()
            return
        if self.synchroniser < 2:
            self.synchroniser += 1
            return

        if start and self.cycle in (None, 15):
            self.cycle = 0
            self.fast = 0 if mode else 1
            self.ready = 0
            self.accepted = True
        elif self.cycle is not None:
            self.cycle = None if self.cycle == 15 else self.cycle + 1

        # SAMPLE falls at the edge into cycle 4
        if self.cycle == 4:
            self.pending = sar_code(differential)
        if self.cycle == 14:
            self.code = self.pending
            self.ready = 1
            self.conversions += 1

    @property
    def idle(self):
        return self.synchroniser == 2 and self.cycle is None

    def expected(self, clock_low):
        """{output: value} expected in the high (clock_low false) or low half of the current cycle."""
        cycle = self.cycle
        sample = 1 if cycle is not None and cycle <= 3 else 0
        zero = 1 if cycle is None or cycle >= 14 else 0
        strobe = 1 if clock_low and cycle is not None and 4 <= cycle <= 13 else 0
        positive, negative = controls(self.pending, cycle)
        return {"SAMPLE": sample, "ZERO": zero, "STROBE": strobe, "FAST": self.fast, "CTLP": positive,
                "CTLN": negative, "D": self.code, "READY": self.ready}
