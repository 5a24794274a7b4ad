t0 longer than the equation predicts
====================================

With only the outputs reset and each output loaded by about 55 fF (eight times
the 8.3 fF measured on XP), ``signoff sim signoff/zansar.toml t0 --corner
tt,ss_hot,ss_cold,ff_hot`` still gave ratio_fast from 1.50 to 2.76 and
ratio_quiet from 1.31 to 1.98 on the schematic, worst at ff_hot. In reset the
common source CS floats up to about one threshold below the higher input, and
at the strobe the tails must first remove that charge (about 20 fF of pair
source capacitance over 0.3 V) before the outputs move. At ff_hot, where
\|Vthp\| is only 0.19 V, this charge is comparable to C_L \|Vthp\|. The current
of the second tail was also read at its switch, which includes the charge
that CS shares with the mirror drain at the strobe.

The second-tail current is now read at the mirror device, and a 6 um by 6 um
MIM capacitor (DUMP) is emptied during reset and connected to CS at the
strobe, so that CS drops to its operating point without tail current. The same
command then gave ratio_fast from 0.77 (ff_hot) to 1.19 (ss_cold) and
ratio_quiet from 0.95 to 1.12.
