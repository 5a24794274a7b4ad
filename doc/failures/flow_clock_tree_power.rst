Clock tree of the routed controller over the power row
======================================================

The first routed controller came out of the stock OpenROAD flow with its
default clock tree: eight clkbuf_16 buffers and dummy loads on a block of 127
cells, 67 um on a side. With that netlist in the converter runs,
``signoff sim signoff/zansar.toml adc_fast --corner tt`` gave the same eight
codes and fit as the synthesised netlist (443, 985, 173, 715, 38, 580, 850,
308, fit 0.66 LSB), but a supply power of 105.4 uW against the
specification's 100 uW. The synthesised netlist had drawn 82.4 uW in the same
bench. The cause is the tree itself. Each clkbuf_16 and its dummy load switch
at 16 MHz whether or not a conversion runs, and the tree's input capacitance
loads the CLK pin that the bench drives.

The tree is now built from clkbuf_2 alone, with no dummy loads (CTS_ARGS in
the flow configuration). The block has a few tens of clock sinks, so eight
small buffers still meet every flow row: the worst setup slack is 0.52 ns at
the slow view and the worst hold slack 0.15 ns at the fast one, with no
routing violation. The same bench then gave the same codes and fit, and 88.1
uW. This is 5.7 uW above the synthesised netlist, for the clock buffers, the
hold and input buffers that the flow adds, and the routed wiring's cell sizes.
All figures are transistor level, with the extracted comparator and the
schematic DAC, switch and bias.
