Controller's kit cells and wiring in the power row
==================================================

The converter runs used to simulate the routed controller on the kit's plain
cell netlists, whose transistors carry no junction areas and whose cells
carry no wiring, with only a 10 fF route estimate on each control line.
power_fast printed 90.2 uW at tt against the specification's 100 uW. The
controller's cells switch about twice that charge on silicon, so the row left
out about 22 uW and its margin was not there.

The sign-off now simulates each kit cell from the kit's layout, extracted by
signoff with junction areas and the cell's own wiring, and loads every routed
net with its capacitance from the flow's parasitics (flow/wire_caps.tcl into
build/sar_logic.spice). signoff simulates a listed parent's children from
their plain netlists, so the controller is no cell of the configuration. The
converter decks include its netlist, and its kit cells are listed as cells
(signoff/kit_cells.toml, checked by ``make kit``). On these views, with the
controller and comparator as they were then (commit e4b844b), power_fast gave
116.5 uW at tt, the mean of the adc_fast bench's eight conversions in
``signoff sim``. A deck of two back-to-back conversions with the analog and
logic supplies apart gave 65.2 uW analog, IBIAS included, and 50.2 uW logic.
The controller's 39 flops were clocked on every edge, although 28 of them load
only once or twice a conversion.

The repair is at the cause, in two parts. The controller clocks each DAC
bit pair, the code register, READY with the mode, and the reset synchroniser
through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), enabled
only in the cycles that load them, so seven flops and twelve gates see every
clock edge. The clock tree is built on CLK alone and does not balance the
gates' insertion delay. Balanced, it had put eight delay buffers on CLK, and
built on every gated clock, three buffers on each of them. The preamplifier's
load-bias branch is one finger of the bias diode's size in place of two, 2 uA
in place of 4 uA. Its noise is common to both PMOS loads, so the
preamplifier's noise does not follow it. The comparator was redrawn, and DRC,
LVS and its extraction pass.

With every bit pair gated, the tree on every clock and the load-bias branch at
2 uA, ``signoff sim`` of adc_fast at tt gave 97.9 uW over six of the eight
conversions, and with all twelve gates 96.8 uW over all eight. With the tree
on CLK alone,
the sign-off run of commit 7eb24e5 gave 93.5 uW at tt, and every other row
held at every corner with the same codes as before. The extracted kit cells
make each converter run about 1.7 times slower, so that run took 59.0 minutes
on 8 cores, against the 30 minutes that CI aims at. All these figures are
transistor level, with the extracted comparator and the schematic DAC,
switches and bias.
