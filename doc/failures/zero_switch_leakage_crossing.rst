Zero switch leaking at the fast, hot, low-supply crossing
==========================================================

``make crossings``, which runs the comparator and switch benches with ff
devices and high passives at 1.62 V and 125 C (ff_high), and with ss devices
and low passives at 1.98 V and -40 C (ss_low), gave a hold droop of 0.96 LSB
at ff_high against the 0.1 LSB row. Every row held at the four sign-off
corners, where the worst droop was 0.013 LSB (ss_hot).

In the quiet-mode hold the P plate sits at 1.35 V. The zero switch's
low-threshold PMOS then has its gate at VDD, only 0.27 V above the plate at
1.62 V, and with ff devices at 125 C it conducted about 4 nA towards VREF. At
ff_hot the same gate is 0.63 V above the plate, which is why the sign-off
corners did not show it. A copy of the switch bench with a standard-threshold
PMOS gave 0.0006 LSB at ff_high, but the plates then stopped 331 mV short of
VREF after cycles 14 and 15 at ss_cold, where the low-threshold NMOS alone
barely conducts above VREF.

Five variants were run on copies of the switch bench at ff_high, ss_low,
ss_cold and ss_hot. The zero switch now has standard-threshold PMOS of 2 um
by 0.35 um, low-threshold NMOS to VREF of 4 um, and an 8 um low-threshold
NMOS from plate to plate, whose source is the lower plate and so keeps its
drive where the gates to VREF fade. The droop is at most 0.0018 LSB at every
corner and crossing, the plates come within 75 mV of VREF at ss_cold (36 mV
before), and the stress stays at 2.077 V at ss_low and 2.054 V at ff_hot.
