Boosted gate kicked below VSS at the start of sampling
======================================================

With the connecting PMOS lengthened to slow the gate's rising edge, ``signoff
sim signoff/zansar.toml switch --corner tt,ss_hot,ss_cold,ff_hot`` on the
schematic gave a stress figure of 2.13 V to 2.19 V at ff_hot, across the
charge device and the connecting device, at the start of sampling.

Two charges were dumped at that moment. The fall of CONNECT coupled through
the connecting device's gate into the boosted gate while the discharge stack
was letting go, which took the gate to -0.15 V. CONNECT's own charge was then
pulled through its pull-down into the bottom plate, which had just been
released, and lifted the capacitor's top plate 0.05 V to 0.3 V above VDD. At
1.98 V either is enough to cross 2.08 V.

The stack now lets go only once the delayed SAMPLE has risen (a NAND of
SAMPLE and the delayed SAMPLE), CONNECT is switched by the delayed SAMPLE,
and the bottom plate is released by an inverter of the delayed SAMPLE, so
CONNECT's charge goes to VSS through the bottom-plate device. The resistor
that slows the gate's edge sits between the capacitor and the connecting
device, where a kick cannot take a node below VSS. The stress at ff_hot fell
to 2.06 V.
