Model testbench stepping its input on the reset edge of SAMPLE
==============================================================

The model's Icarus testbench applied each input when SAMPLE rose and counted
samples on the falling edges of SAMPLE. With the controller that idled with
SAMPLE high, the first edge out of reset was a rise, and the count skipped it.
Once the controller resets with SAMPLE low, the first event on SAMPLE is its
change from unknown to low at reset, which Verilog counts as a falling edge.
The count would then have been one ahead from the start, so the first
conversion would have converted the second input and every code would have
been paired with the wrong input. This was found by reading the testbench
against the new reset level, before any run of the model.

The testbench now counts the rises of SAMPLE alone and applies input k at the
k-th rise, which is the start of tracking of the k-th conversion. No model run
was made with either version on this controller.
