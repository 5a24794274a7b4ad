Offset with the 6 um input pair
===============================

With a low-threshold input pair of 6 um by 0.4 um,
``signoff sim signoff/zansar.toml offset --corner tt --samples 6`` gave an
offset sigma of 4.69 mV in fast mode and 4.62 mV in quiet mode on the
schematic, above the 3.5 mV budget and close to the 5 mV limit. Doubling the
pair area lowered the sigma of the same twelve direct ngspice samples from
4.85 mV to 3.41 mV, which shows that the pair dominates.

The pair is now 12 um by 0.4 um. The full run (40 samples at tt) gave
4.23 mV in fast mode and 3.96 mV in quiet mode, inside the limit but still
above the 3.5 mV budget.
