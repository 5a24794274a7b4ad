t0 below its row where the passives cross the transistors
=========================================================

The shortest benches were run once outside CI at two corners that the
specification's ranges allow but CI does not run: ss transistors with low
passives at 1.62 V and -40 C, and ff transistors with high passives at 1.62 V
and 125 C. The configuration was signoff/zansar.toml with these two corners
added, in a copy outside the repository, run by ``signoff sim`` on the
schematic.

Every row held there but one. At ff with high passives, 1.62 V and 125 C, the
t0 bench gave ratio_fast 0.689, below the 0.7 limit, with t0 of only 0.41 ns,
\|Vthp\| of 0.19 V, C_L of 165 fF and 52.9 uA in the two tails. At so short a t0
the strobe edge and the charge-dump step on the common source take a
noticeable part of the measured time. The same run gave ratio_quiet 0.74, and
the other corner gave 1.26 and 1.20, so the spread of the ratio over the
corners (0.69 to 1.26) is nearly as wide as the row (0.7 to 1.3).

This is not mended yet and is listed in signoff/pending. The rest of that run
on the schematic: delay_fast 3.00 and 3.15 ns, delay_quiet 6.61 and 7.28 ns,
noise_quiet 0.117 and 0.392 mV rms (estimates), dac_ktc 0.041 and 0.044 mV,
dac_settling at most 0.0018 LSB, switch_ron at most 0.92 kOhm, and
linearity_fast 0.59 and 0.18 LSB with 22.1 and 30.7 uW of supply power.

With the preamplifier
---------------------

The crossings are now a make target. ``make crossings`` runs every
comparator bench at ff devices with high passives (1.62 V, 125 C) and at ss
devices with low passives (1.98 V, -40 C), through ``signoff sim
signoff/crossings.toml``, and writes the table Comparator at the crossing
corners. On the extraction of the drawn comparator at commit 3791da2 every
row was met. The lowest t0 ratio was 0.754 (t0_fast at ff devices with high
passives), and t0_quiet was 0.831 there. The crossing's margin on t0_fast
(7.7%) is below the 10% held at the four corners of CI.
