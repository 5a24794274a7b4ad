Slow gate edge bought with boost
================================

The first cut raised the gate in 0.16 ns at tt, against the 3 ns floor. A
connecting PMOS of 0.42 um by 6 um met the floor, 3.5 ns at ff_hot, but
``signoff sim signoff/zansar.toml switch --corner ff_hot`` on the schematic
gave a boosted Vgs of 0.88 VDD, under the 0.9 VDD goal, and a direct run of
one switch at ff_hot showed a Vgs that fell by 0.135 V per volt of input.

The long device's gate charge and the charge device, whose gate lagged the
capacitor's top plate during the slow rise and so let the capacitor leak into
VDD, took the boost, and took more of it at high inputs, which bends the
sampled value. A 1 um connecting device alone cut the slope to 0.042 V per
volt, but raised the gate again in under 2 ns.

The edge is now set by a 180 um high-resistance poly resistor (about
190 kOhm) between the capacitor and a 0.42 um by 1 um connecting device, and
the boot capacitor grew from 16 um to 24 um square. The same bench gave
0.94 VDD at ff_hot and 0.97 to 0.99 VDD elsewhere, with edges of 3.4 ns at
ff_hot and up to 5.9 ns at ss_hot.
