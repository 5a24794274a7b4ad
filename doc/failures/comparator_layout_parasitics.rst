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

3. Delay and the inputs on the third extraction
-----------------------------------------------

With the mirrors corrected, ``signoff sim signoff/zansar.toml noise t0 delay
kickback preamp --corner tt,ss_hot,ss_cold,ff_hot`` on the extraction still
missed delay_fast (5.48 ns at ss_cold) and left delay_quiet at 19.05 ns at
ss_hot. The t0 bench put the fast tail current 15% to 30% below the
schematic's. The second tail's enable passed through a NAND and an inverter
of 0.42 um devices, and with about 15 fF of wiring on each of their outputs
it switched the tail on late in a t0 of 0.7 ns at ff_hot. At ss_cold the
dual-tail common source sat at 0.08 V, so both tails ran in triode.

The changes were weighed on the schematic with the extraction's wiring of
every net added as capacitance to VSS, which gave delay_fast 5.41 ns and
delay_quiet 19.00 ns for the unchanged circuit, close to the extraction's
5.48 ns and 19.05 ns. The kept set, in the same runs, gave delay_fast
4.19 ns, delay_quiet 16.9 ns and noise_quiet 0.364 mV:

- STROBE and FAST now switch the second tail directly, as two 4 um devices
  in series, and the enable gate is gone,
- the output buffers and the SR latch are twice as wide,
- the dual-tail pair is 0.25 um long, which lifts the common source,
- the clocked tail is 1.7 um long, which shortens quiet decisions, with the
  preamplifier's margin on its band taken back by the 24 uA tail,
- the neutralisers are 2 um wide.

The drawing that followed also showed a spike of 0.22 mV at the strobe edge
with a 1 mV input, against 0.02 mV on the schematic. The extraction put
0.29 fF between XN and the riser of one input and almost none on the other,
so the latch's swing reached one plate only. With both input risers mirrored
over the pair's end dummies and screened by VSS, every switching net couples
less than 0.01 fF to either input, and the same run gave 0.022 mV. The last
step set the charge-dump MIM to 5 um by 5 um, which raised ratio_fast at
ff_hot from 0.769 to 0.786 and left the kickback at 0.458 mV. The figures of
the drawn comparator are those of the sign-off run in the README.
