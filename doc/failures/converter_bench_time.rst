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

Cost of one conversion
----------------------

One conversion was profiled on the schematic, with the comparator of the
first build, before the preamplifier was added. The deck is the one that
``python3 -m zansar.converter fast`` writes for conversion 1 (-116 mV after
-347 mV), with the header, netlist and start-up file that ``signoff sim
signoff/zansar.toml adc_fast`` writes for tt, ff_hot or ss_hot. It was run by
``/usr/bin/time -v ngspice -b conversion.sp``, with ``rusage everything``
printed at the START edge and at the end, and with the top plates saved. Other
jobs shared that machine, and the unchanged deck took 147 s and 168 s of CPU
time in two runs, so the time points and iterations, which do not depend on
the load, are the steadier figures.

At tt the unchanged deck took 147 s. Reading and expanding the netlist took
6 s and the operating point 1.2 s. The transient took 141 s for 3,385 time
points, 813 of them rejected, and 15,734 Newton iterations. The reset preamble
of 4.5 periods before START took 17.6 s (380 points, 1,778 iterations), and
the 16.5 periods from START the rest. Of the transient, loading the devices
into the matrix took 92 s, factoring it 28 s and solving it 13 s. With
``.options itl4=30`` the deck gave the same 3,385 points and the same
waveforms, so the rejected points are rejected by the truncation error, not
by Newton failures. The linearize and the table written after the run took
0.2 s, so the saved vectors were left as they are. At ff_hot the unchanged
deck took 141 s (3,328 points, 15,005 iterations).

Every change below was run on the same deck at tt and compared with the
unchanged deck on its code and on the differential top-plate voltage 2 ns
before SAMPLE falls and 3 ns before each of the ten STROBE edges. Every run
gave code 443.

==================================================  =======  ======  ========  ==========  ================
Deck                                                CPU (s)  Points  Rejected  Iterations  Top-plate change
==================================================  =======  ======  ========  ==========  ================
unchanged                                           147      3,385   813       15,734
``.options klu``                                    99       3,384   803       15,897      1.2 uV
``.options bypass=1``                               134      3,361   793       15,648      1.5 uV
largest step 5 ns in place of 2 ns                  138      3,067   795       14,850      2.9 uV
START at 2.5 periods, end 16 periods after it       154      3,154   771       14,733      1.4 uV
``.options method=gear``                            230      4,687   1,177     19,870      1.7 uV
the three kept changes                              97       2,902   755       14,014      2.2 uV
kept and ``bypass=1``                               92       2,866   745       13,819      4.9 uV
kept and ``bypass=1``, largest step 10 ns           84       2,816   748       13,775      6.2 uV
kept and ``bypass=1``, ``.options trtol=14``        60       2,031   446       10,658      3.8 uV
==================================================  =======  ======  ========  ==========  ================

The kept changes are KLU, a largest step of 5 ns in fast mode, as in quiet
mode, and a shorter reset preamble. The deck now releases RST_N a quarter
period after the start. The reset synchroniser lets the controller go after
the clock edges at 0.5 and 1.5 periods, so START is accepted at 2.5 periods in
place of 4.5. The operating point at the start already holds the reset state
with the top plates on the previous input, and the source still steps at the
START edge, so the sample still settles from the previous input for four
cycles. The run ends where the power window ends, 16 periods after START, and
no longer runs on into the next sample.

The kept deck, run alongside the unchanged one with the machine otherwise
nearly idle, took 94 s against 147 s at tt (14,014 iterations against 15,734)
and 79 s against 121 s at ff_hot (13,588 against 15,005). Both kept code 443,
with the top plates within 2.2 uV at tt and 1.4 uV at ff_hot, and the supply
power of the conversion moved by 0.2% and 0.3%. In quiet mode (``python3 -m
zansar.converter quiet``, conversion 1 at tt) the kept deck took 116 s against
192 s in separate runs, with code 444 and the top plates within 3.1 uV.

The whole bench was then run with the kept deck on the schematic, two
conversions at a time. Its codes at every corner are those of the CI run of
commit 2a3c4e4, which used the unchanged bench.

==========  =========================================  ========  ===========  ========  ==========
Corner      Codes                                      Fit       Supply       Wall      CPU
==========  =========================================  ========  ===========  ========  ==========
tt          443, 985, 173, 715, 38, 579, 851, 308      0.75 LSB  29.5 uW      6.7 min   12.9 min
ff_hot      443, 989, 170, 716, 34, 580, 853, 307      0.13 LSB  55.2 uW      6.1 min   12.2 min
ss_hot      444, 984, 174, 714, 39, 579, 849, 309      0.18 LSB  24.7 uW      5.6 min   11.1 min
ss_cold     444, 982, 175, 713, 41, 579, 848, 310      0.13 LSB  22.6 uW      6.3 min   12.3 min
tt, quiet   444, 985, 173, 715, 38, 579, 850, 308      0.59 LSB  10.1 uW      7.8 min   15.4 min
==========  =========================================  ========  ===========  ========  ==========

The rows come from ``signoff sim signoff/zansar.toml adc_fast --corner tt``,
the same for the other corners, and ``signoff sim signoff/zansar.toml
adc_quiet --corner tt``, each timed by ``/usr/bin/time -v`` while other jobs
loaded the machine. The CI run on the slower machine was not repeated.

Not kept:

- Device bypass (``bypass=1``) skips a transistor's evaluation while its
  voltages and predicted current move by less than the Newton tolerance. It
  took a further 5% off a fast conversion at tt and a quarter off a quiet one
  (87 s against 116 s for conversion 1). With bypass, ``signoff sim
  signoff/zansar.toml adc_fast --corner ss_hot`` gave code 40 for conversion 5
  in place of 39, and a fit of 0.49 LSB in place of 0.18. The deck of that
  conversion showed the top plates moved by up to 14 uV, and the seventh
  decision, on a residue of 1.08 mV, lay within 10 uV of the point where the
  comparator's decision turns. Without bypass the same deck kept code 39 with
  the top plates within 3.5 uV.
- Gear integration took 4,687 points in place of 3,385 and half as much time
  again.
- A larger ``itl4`` changed nothing, as no time point needs ten iterations.
- A largest step of 10 ns saved only 50 points over 5 ns.
- ``trtol=14`` cut the iterations by a further 23%, with the same code, but
  it loosens the truncation-error control as the rejected reltol of 1e-3 did,
  and it raised the supply power of conversion 1 by 1.1%.

With the preamplified comparator drawn and extracted, ``bash .ci/run`` with an
empty HOME on a clean clone of commit 3791da2 took 13.1 minutes of wall time
and 91 minutes of CPU time on 8 cores, on this machine, with every converter
code listed in the README.
