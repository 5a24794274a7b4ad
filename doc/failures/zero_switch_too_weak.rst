Zero switch too weak to return the plates
=========================================

The first zero switch used minimum transmission gates (0.42 um), to keep its
junctions off the plates. ``signoff sim signoff/zansar.toml switch --corner
tt`` on the schematic showed a plate that had held 1.25 V at 1.045 V after
cycles 14 and 15, so the next sample still started 0.45 V from its input
plus the 0.15 V left over, which the stress row does not allow for at ff_hot.

With 5.8 pF a side the two cycles of 62.5 ns need about 5 kOhm or less at the
slow corner. Both devices of each gate were made 2 um wide, which was enough
at tt and ff_hot but left a plate 0.19 V short at ss_cold, where standard
devices at 1.62 V and -40 C barely conduct at VREF. The gates are now
low-threshold devices (nfet_01v8_lvt 2 um by 0.15 um, pfet_01v8_lvt 2 um by
0.35 um). The same bench then showed the plates within 36 mV of VREF at the
start of the next sample at ss_cold, 11 mV at ss_hot and under 1 mV at tt and
ff_hot, and a hold droop of at most 0.014 LSB (ss_hot), from the PMOS, which
is only 0.27 V beyond its source there.

The low-threshold PMOS later proved to leak at the ff_high crossing, and the
zero switch was changed again (zero switch leakage design-failure note).
