Discharge stack overstressed at the end of sampling
===================================================

The first cut of the bootstrapped switch had a standard-threshold upper device
in the gate discharge stack, a lower device as strong as the upper one, and a
stack node that floated while sampling. ``signoff sim signoff/zansar.toml
switch --corner tt`` on the schematic gave a stress figure of 2.30 V at tt,
from the upper device's drain-source voltage just after SAMPLE fell.

The stack node fell to VSS within a fraction of a nanosecond, while the gate
still held the input plus VDD, because the connecting device was on and tied
the gate to the boot capacitor. A standard-threshold upper device with its
body effect also starts to conduct only once the stack node is about 0.8 V
below VDD at ss_cold, so the gate and the stack node are over 2.1 V apart at
1.35 V of input there. A low-threshold upper device alone was no cure, since
at ff_hot its leakage lifted the floating stack node to about 2.1 V, above VDD,
across the lower device.

The upper device is now a low-threshold nfet_01v8_lvt, 4 um by 0.5 um, a
PMOS keeper holds the stack node at VDD while sampling, the lower device is
driven by DISCHARGE, which rises over about 2 ns on a MIM load, and the gate
feed resistor limits what the connecting device draws from the capacitor
while the gate falls. The delay that holds off the bottom-plate discharge and
the pull-up of CONNECT had to grow as well, from about 2.5 ns to about
14 ns at ff_hot, because with the slower fall CONNECT was pulled up
before the gate was low and left 2.15 V across the connecting device. The
same bench over the four corners then gave 1.89 V to 2.06 V.
