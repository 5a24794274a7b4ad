Comparator rows lost on the first extractions
=============================================

1. Wiring on the critical nets
------------------------------

The first complete drawing gave every net its own met2 track across the
cell. Simulated from its C-only extraction, ``signoff sim
signoff/zansar.toml noise t0 delay kickback preamp --corner
tt,ss_hot,ss_cold,ff_hot`` missed delay_fast (5.91 ns at ss_cold) and
delay_quiet (23.1 ns at ss_hot), and the noise bench printed a gain-bandwidth
of only 2.5 times the quiet noise band at ff_hot. The extraction put 22 to
25 fF of wiring on each of PAP, PAN, OUTP and OUTN, which raised C_L from
137 fF to 182 fF and halved the preamplifier's pole.

The preamplifier, its loads, the neutralisers, the resistor ends and the
dual-tail pair were then placed around one channel, and the latch, its MIM
loads and the buffer inputs around another, with the critical nets on short
local lanes and an empty lane beside each. The wiring fell to 7.9 fF on PAP
and PAN and 9.7 to 9.9 fF on OUTP and OUTN.

2. Mirror fingers
-----------------

The same run on the second drawing missed delay_fast by more (7.54 ns at
ss_cold), and the t0 bench printed a gate common mode of 0.834 V at ss_cold
and 0.940 V at ff_hot, where the schematic gave 0.880 V and 0.904 V. The
drawing had split the preamplifier tail into six fingers of 3.3 um and the
load bias NMOS into two of 1.45 um, where the schematic had four of 5 um and
one of 2.9 um, and the bias diode is one finger of 2 um. LVS merges parallel
fingers, so it matched, but the extraction is simulated finger by finger, and
narrow-width effects moved the mirror ratios by up to 15%.

Every VBN mirror of the preamplifier is now built of 2 um by 1 um fingers like
the diode, and its PMOS loads and their diode of 2 um fingers, and the
drawing follows the schematic's finger count for every device. An operating
point of the schematic then gave the gate common mode within 0.896 V to
0.918 V over the four corners and both crossings. The figures of the drawn
comparator are those of the sign-off run in the README.
