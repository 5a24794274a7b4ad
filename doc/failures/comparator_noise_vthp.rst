Quiet-mode noise at ff_hot with a short latch PMOS
==================================================

With pfet_01v8_lvt latch devices of 0.35 um length, the replica threshold of
the noise testbench (gate drive at 0.1 uA x W/L) was 0.295 V at tt but only
0.074 V at ff_hot. The quiet-mode t0 at ff_hot fell to 1.17 ns and
vn_quiet_mv reached 0.489, just inside the 0.5 mV limit. These are direct
ngspice runs of the noise deck on the schematic.

The threshold of the low-threshold PMOS rises with length and levels off near
1 um (0.19 V at ff_hot, 0.66 V at ss_cold). The latch PMOS are now 3 um by
1 um, which gave 0.395 mV at ff_hot in the same run, and the final design
gives 0.379 mV at ff_hot (``signoff sim signoff/zansar.toml noise``).
