Tail currents of an extracted comparator
========================================

The t0 bench read the two tail currents from the schematic's devices by name
(@m.xcmp.xmt1 and @m.xcmp.xmt2). An extracted netlist renumbers its devices,
and the layout draws the mirror tail as twelve separate fingers, so those
probes cannot run on the layout.

The first replacement drove kit devices of the tails' sizes with voltage
sources that followed the tails' drains during the transient. ``signoff sim
signoff/zansar.toml t0 --corner tt,ff_hot,ss_cold,ss_hot`` on the schematic,
with the old probes kept beside the new ones, gave ratio_fast 1.64 at ff_hot
against 1.02 from the probes, because the drains fall by up to 1 V within the
window and the replicas' junction and overlap capacitance added its charging
current to the drain current.

The bench now reads each tail's mean drain voltage over the t0 window and
holds a replica at that voltage in an operating point after the transient,
with the clocked tail's gate at VDD. In the same run with the probes kept,
the fast tail current agreed within 5% (ff_hot, 51.9 uA against 49.3 uA) and
the quiet one within 1% at every corner. The replicas' sizes are written in
the bench and must follow XMT1 and XMT2.
