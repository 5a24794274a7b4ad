Controller transient limited by the print step
==============================================

The first transistor-level run of the synthesised controller (127 kit cells,
1,838 devices) covered one conversion at 16 MHz, tt, 1.8 V and 27 C, 1.40 us in
all. It was written with a print step of 0.05 ns, which ngspice also takes as
its largest internal step. The run needed 28,817 time points and 537 s of CPU
time, of which 486 s was the transient itself. At that rate an eight-conversion
converter run would spend about an hour in the controller alone.

The same deck with a 0.5 ns step needed 4,854 time points and 155 s of CPU time
(112 s of transient), and gave the same outputs at every half cycle and the
same supply current within 2% (17.7 uW against 17.3 uW over one conversion).
The converter benches must therefore leave ngspice free to choose its step,
with a print step of 0.5 ns or longer. Selecting KLU cut the transient to 98 s.
All figures are from the schematic, at tt only.
