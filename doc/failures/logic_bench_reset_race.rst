Reset asserted on the logic bench's own check instant
=====================================================

The first run of the logic bench's test of reset and idle in hold, through
``signoff sim signoff/zansar.toml logic``, reported three failed checks: FAST,
D and READY still held their last conversion's values while the reference
expected reset levels. The test asserted RST_N a quarter of a quiet-mode
period after a falling edge, which is exactly when the bench's monitor checks
the outputs of the low half. Both coroutines woke in the same time step. The
test had already reset the reference, but its write of RST_N had not yet
reached the controller, so the monitor compared reset expectations with the
outputs of before the reset. The controller was right.

The test now asserts RST_N 0.3 of a half period after the falling edge, away
from both check instants, as the test of reset during a conversion already
did. The bench then reported no failed check in any of its eight tests.
