t0 stretched by the dual-tail gates' dip
========================================

The first cut of the preamplifier drove the dual-tail pair of the first build
(12 um by 0.4 um, four fingers a device). ``signoff sim signoff/zansar.toml
noise t0 delay --corner tt,ff_hot,ss_cold`` on the schematic gave ratio_fast
1.33 at tt and 1.48 at ff_hot, against the 1.3 limit, and t0_fast at ff_hot
doubled from 0.32 ns to 0.65 ns.

The pair's gates used to sit on 4.7 pF plates. Behind the preamplifier they
sit on about 30 kOhm and 40 fF. At the strobe the common source falls by
about 0.7 V, and the channel charge of the pair is drawn from the gates, so
both gates dip by over 0.1 V for about a nanosecond. The pair then carries
less than the tails, which spend part of their current on the common source,
and the clocked tail's current fell from 23.5 uA to 14.1 uA at ff_hot.

The pair was cut to 4 um and then to 3 um by 0.4 um (two fingers a device),
which the preamplifier's gain allows, since the pair's offset is now divided
by it. The same run with 4 um gave ratio_fast 0.91 to 1.11 and ratio_quiet
0.88 to 1.02 over tt, ff_hot and ss_cold. The smaller pair also takes load off
the preamplifier outputs (DR11) and reduces the kick that reaches the plates
at full scale (preamplifier kickback design-failure note). delay_fast rose
from 3.99 ns to 4.54 ns at ss_cold, because the common source sits lower,
and came back to 3.72 ns once the gate common mode was corrected
(preamplifier common-mode design-failure note).
