Preamplifier common mode below VREF
===================================

The load currents were set to half the preamplifier tail by a quarter-size
PMOS diode on 2.5 uA. An operating point of the comparator at each corner
(a deck kept outside the project, on the schematic) gave 8.5 uA in each load
against 9.9 uA in each half of the tail at tt, and 8.3 uA against 10.6 uA at
ss_cold, where the dual-tail gates sat at 0.826 V in place of 0.9 V. The
diode sees 1.3 V from source to drain and the loads only 0.7 to 1.1 V, so the
loads carry less than the mirror ratio, and the shortfall flows in the poly
resistors from VREF.

The NMOS that feeds the diode now sinks 2.9 uA. The t0 bench prints the gate
common mode, and ``signoff sim signoff/zansar.toml t0 --corner
tt,ss_hot,ss_cold,ff_hot`` on the schematic gave 0.904 V at tt, 0.882 V at
ss_hot, 0.880 V at ss_cold and 0.904 V at ff_hot. With the low gates the
fast common source at ss_cold had been 0.078 V, and delay_fast 4.09 ns;
after the change they were 0.088 V and 3.72 ns.

Most of that shortfall turned out to be finger width, not drain voltage. The
diode was one 2 um finger and the loads two 4 um fingers, and the first
drawing split the mirrors into other fingers again (comparator layout
design-failure note). With every mirror of the preamplifier built of the bias
diode's 2 um fingers, and the loads of the PMOS diode's, 2 uA a finger into a
two-finger diode gives the loads their 12 uA with the ratio alone, and the
gates sit at 0.896 V to 0.920 V over the corners and crossings on the
schematic.
