Preamplifier bandwidth inside the quiet noise band
==================================================

With 16 uA in the preamplifier and the clocked tail of the first build
(0.5 um by 1 um), ``signoff sim signoff/zansar.toml noise --corner ff_hot`` on
the schematic gave noise_quiet 0.578 mV rms, against the 0.5 mV row. The
noise bench printed a preamplifier gain-bandwidth of 0.71 GHz against a quiet
noise band 1/(2 t0) of 0.47 GHz (t0 of 1.07 ns), a ratio of 1.5 where DR11
asks for 3. A copy of that run with a noise summary of every device gave the
shares below.

.. list-table::
   :header-rows: 1

   * - Source
     - mV rms, both devices
   * - preamplifier pair
     - 0.46
   * - PMOS loads
     - 0.23
   * - dual-tail pair
     - 0.19
   * - poly resistors
     - 0.18

The preamplifier's own density dominates, and it is integrated over the whole
band. Three changes were made together, each run with ``signoff sim
signoff/zansar.toml noise t0 delay --corner ff_hot,ss_cold`` on the schematic:

- the preamplifier tail went from 16 uA to 20 uA (gm 171 uS at ff_hot), with
  the poly resistors cut from 2 x 16 um to 2 x 13.5 um a side to keep the
  gain inside 4 to 8,
- the dual-tail pair went to 3 um (gate-dip design-failure note), which
  raised the gain-bandwidth to 1.07 GHz,
- the clocked tail was lengthened, which lengthens t0 in quiet mode and so
  narrows the band.

The tail length trades noise against delay_quiet, as the table shows for the
full set of comparator benches at tt, ss_hot, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Clocked tail
     - noise_quiet at ff_hot
     - gain-bandwidth over band at ff_hot
     - delay_quiet at ss_hot
   * - 0.5 um by 1 um
     - 0.578 mV
     - 1.5
     - not run
   * - 0.5 um by 2.6 um
     - 0.358 mV
     - 5.0
     - 19.26 ns
   * - 0.5 um by 2 um, kept
     - 0.403 mV
     - 3.96
     - 15.78 ns

At 2.6 um the quiet-mode decision needed 19.3 ns of its 20 ns at ss_hot,
because the latch regenerates on the same small tail current (7.8 uA there).
The 2 um tail leaves about 20% of margin on both rows.

Once drawn, the wiring on PAP and PAN (about 8 fF each) lowered the
gain-bandwidth again (comparator layout design-failure note). The tail was
raised to 24 uA, with the resistors cut to 2 x 11.7 um a side, and the
neutralisers to 3 um. With 8 fF added on each preamplifier output and the
drawing's wiring added on the other critical nets, the same benches on the
schematic gave noise_quiet 0.345 mV, a gain-bandwidth of 4.6 times the band
at ff_hot, and delay_quiet 17.4 ns at ss_hot. The third extraction moved the
clocked tail to 1.7 um (comparator layout design-failure note). The figures
of the drawn comparator are those of the sign-off run in the README.
