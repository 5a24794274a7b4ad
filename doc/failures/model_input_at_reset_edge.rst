Model testbench stepping its input on the reset edge of SAMPLE
==============================================================

The model's Icarus testbench applied each input when SAMPLE rose and counted
samples on the falling edges of SAMPLE. With the controller that idled with
SAMPLE high, the first edge out of reset was a rise, and the count skipped it.
Once the controller resets with SAMPLE low, the first event on SAMPLE is its
change from unknown to low at reset, which Verilog counts as a falling edge.
The count is then one ahead from the start, so each conversion takes the next
conversion's input and every code is paired with the wrong sample. With the
old testbench and the new controller,
``signoff sim signoff/zansar.toml model --corner tt`` gave an SNDR of 31.2 dB
in quiet mode against the 57 dB row.

The testbench now counts the rises of SAMPLE alone and applies input k at the
k-th rise, which is the start of tracking of the k-th conversion. The same run
then gave 59.27 dB at tt. Both runs used the model with its front end as it
was before the zeroing switch, with parameters from the schematic switch, DAC
and bias and the extracted comparator.
