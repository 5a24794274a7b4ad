Converter bench too long for one deck
=====================================

The first converter bench was one deck of eight back-to-back conversions in
fast mode, 8.35 us of transient with the controller as 1,838 kit-cell
transistors. ``signoff sim signoff/zansar.toml adc_fast --corner tt`` took 19.6
minutes of one core at tt (18,423 time points), on the schematic. The slow
corners take more time points, so a corner would pass the 20-minute bound that
the converter runs are given, and four corners in series would not fit the CI
time.

The bench is now a command bench, ``python3 -m zansar.converter``. Each of the
eight conversions runs from reset in its own single-thread ngspice run. The
converter tracks the previous input while idle, and the source steps to the new
input on the edge that accepts START, so every sample still settles from the
previous input. At tt, four runs at a time, this took 5.5 minutes of wall time
and 21 minutes of CPU time, about 2.7 minutes a conversion. Each run holds
about 1.2 GB, so CI runs two at a time for each corner, to keep five corner
runs within the machine's memory. Its codes (443, 985, 173, 715, 38, 579, 851,
308) agree within one code with those of the back-to-back deck (443, 986, 172,
715, 37, 579, 851, 308), and the fits are 0.75 and 0.39 LSB. The back-to-back
deck is kept as the ``adc_burst`` bench and runs by ``make burst``, outside CI.

CI time on a slower machine
---------------------------

The figures above were measured on the machine of the first design work. On
a later, slower machine, ``bash .ci/run`` on a clean clone of commit
2a3c4e4 took 41 minutes of wall time and 312 minutes of CPU time on 8 cores,
with the same codes and figures at every corner. One fast conversion at tt,
run alone in the sign-off's ngspice set-up, took 5.3 minutes of one core
there, against about 2.7 minutes a conversion, four at a time, on the first
machine. The converter benches take
nearly all of the CPU time, so the run is bound by the cores, and it stays
above the 30-minute aim and under the 60-minute bound.

A looser relative tolerance for the converter runs alone (1e-3 in place of
the configuration's 1e-4) was tried as the fix, with ``signoff sim
signoff/zansar.toml adc_fast --corner tt,ss_hot,ss_cold,ff_hot`` and
``adc_quiet --corner tt`` on the schematic. It halved the time of a
conversion (2.6 minutes alone at tt), but it was not kept:

- at ff_hot no conversion ended. A run that saved the controller's nodes
  showed bit 2 of the cycle counter clearing at a rising STROBE edge, with no
  clock edge and an ideal supply, so the counter went back from cycle 12 to
  cycle 8 and READY never rose. This is taken as a false solution of the
  looser tolerance, because at 1e-4 the same conversions end with their
  codes at ff_hot;
- at tt two codes moved by one (986 for 985, 852 for 851), and the fit went
  from 0.75 to 1.14 LSB; at ss_cold three of six codes moved by one, and in
  quiet mode two of six; only ss_hot gave the same codes. The last two runs
  at ss_cold and in quiet mode were stopped before they ended, so those two
  sets are incomplete;
- the supply power at tt rose by 3%, to 30.5 uW.

The converter runs keep the configuration's 1e-4.
