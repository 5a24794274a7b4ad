Comparator decision set by the previous one
===========================================

With the NAND SR latch driven straight from the latch outputs OUTP and OUTN,
the comparator resolved the second fast strobe of the delay testbench the wrong
way at tt (1 mV overdrive, INP above INN), and the measures of the DOUT edge
found nothing. This was a direct ngspice run of the delay deck on the
schematic, with lvt latch NMOS of 2 um by 1 um. The input capacitance of a NAND
gate depends on the state of its other input and of its output, so after each
decision the two outputs carried loads that differed by a few femtofarads, and
the comparator showed a few millivolts of hysteresis.

Each output now drives its own inverter pair before the SR latch. Both
inverters start every decision in the same state, so the loads on OUTP and
OUTN no longer depend on the previous decision. The same run then decided
correctly, with td_fast_ns = 3.16 at tt.
