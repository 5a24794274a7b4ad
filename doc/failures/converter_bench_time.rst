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
