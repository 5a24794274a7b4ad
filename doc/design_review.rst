Design review of zansar
=======================

1. Findings
-----------

The plan was reviewed before design work, by reading it against the
specification and working concrete cases through it. A second reading of the
plan added case R1. Each finding below names the failing case, its severity,
the fix taken, and the row or run that covers it. Figures come from the
schematic unless marked otherwise, and from the sign-off run named in
section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With all four comparator nodes reset, the tails first pull the pair's
       drains down by a threshold, so t0 over C_L |Vthp| / (Itail1 + Itail2)
       comes out 1.5 to 2.6.
     - serious
     - Only the outputs are reset, each output carries a 5 um by 5 um MIM
       load (C_L of about 137 fF against 8.3 fF on a drain), and a MIM charge
       dump on the common source takes the charge that node collects in reset.
     - t0_fast and t0_quiet at every corner: ratio_fast 0.97 at tt and 1.19 at ss_cold (0.77 at ff_hot is the lowest), ratio_quiet 1.06 at tt and 1.12 at ss_cold
   * - DR2
     - A constant-current tail built as two sinks on the pair's drains turns
       their mismatch into a differential signal, 6 to 9 mV of fast-mode
       offset sigma.
     - serious
     - The second tail is one mirror device at the pair's common source, where
       its mismatch is common mode.
     - offset_fast and offset_quiet, 40 fixed-seed samples at tt: sigma 4.23 mV in fast mode and 3.96 mV in quiet mode, within the 5 mV row but above the plan's 3.5 mV budget, because the input pair dominates
   * - DR3
     - A noise budget set at 27 C lands on the 0.5 mV row at ff_hot, where kT is
       higher and gm/Id and |Vthp| are lower.
     - serious
     - The latch PMOS are 1 um long, which raises |Vthp| at ff_hot, and the
       output loads are sized for the noise there.
     - noise_quiet at every corner: 0.379 mV rms at ff_hot and 0.186 mV at tt (estimates from .noise), within the 0.5 mV row but above the 0.35 mV stretch target, which the model will judge
   * - DR4
     - A 0.15 um latch PMOS reaches |Vthp| of about 0.95 V at ss_cold, and the
       outputs stall before it conducts.
     - serious
     - Low-threshold latch PMOS, long low-threshold latch NMOS, and a
       low-threshold input pair so that the tails keep their drain voltage.
     - delay_fast, delay_quiet and the t0 rows at ss_cold: at ss_cold, 3.63 ns fast and 7.72 ns quiet, with t0 ratios of 1.19 and 1.12
   * - DR5
     - A driver sized by a small-signal rule slews at ss_cold and leaves about
       75 mV of the bit-8 step at the next strobe.
     - serious
     - The bit-8 pull-up is a 10 um by 0.35 um low-threshold PMOS with its
       n-well on VREF, and the others scale by weight.
     - dac_settling at every corner (see R1) and linearity_fast at ss_cold:
       0.0012 LSB left at ss_cold, and a fit of 0.13 LSB there
   * - DR6
     - The top-plate parasitics shrink every DAC step, so a model with an
       exact gain misses the transistor codes by 2 to 5 LSB at the ends.
     - serious
     - The model is not built yet. The converter runs print the front end's
       gain, 1.021 to 1.036 over the corners, about 10 to 17 LSB at 90% of full scale, for the model to take.
     - model_agreement, pending until the model exists
   * - DR7
     - An eight-conversion run of the whole converter with the controller as
       transistors may not fit the CI time.
     - serious
     - One deck of eight back-to-back conversions took 19.6 minutes at tt, so
       the converter bench runs each conversion from reset in its own
       single-thread ngspice run, two at a time a corner.
     - The back-to-back deck and the split bench agree within one code
       (converter bench design-failure note). On the machine of the first measurement the split bench took 5.5 minutes at tt with four runs at a time, and the whole CI run 19 minutes on 8 cores. On a slower machine the CI run on a clean clone of commit 2a3c4e4 took 41 minutes, above the 30-minute aim and under the 60-minute bound; a looser tolerance for the converter runs was tried and not kept.
   * - DR8
     - At 90% of full scale the end of a decision drives one input device into
       triode, and about 2 mV reaches the top plates.
     - moderate
     - Each input also drives a copy of its device with source and drain on
       STROBE, which returns the pair's charge. The step left after a decision
       is now small, but spikes under 1 ns at the strobe edges remain above
       the row.
     - kickback_fast and kickback_quiet, each the worse of 1 mV and 90% of
       full scale: 17.3 mV fast (ff_hot) and 11.0 mV quiet (ss_hot), 0.85 to 2.01 mV at the 1 mV input, with at most 0.20 mV left 40 ns after the decision. The rows are pending, with the three attempts in the kickback design-failure note
   * - DR9
     - At 1.62 V and -40 C with 0.9 V on the switch, a W/L of 5 gives 15 to
       35 kOhm, and a step between inputs is not settled after 250 ns.
     - serious
     - The switch NMOS is 15 um by 0.5 um and the PMOS 20 um by 0.35 um, both
       low threshold. The converter bench steps the input before every sample.
     - switch_ron at every corner and linearity_fast at ss_cold: 0.92 kOhm at ss_cold, and a fit of 0.13 LSB there
   * - R1
     - Weak pull-ups at ss_cold leave 9 mV of the bit-8 step at the strobe. The
       eight linearity inputs stay at least 96 mV from decisions 2 and 3, so
       they pass, but 0.4425 V gives 768 for 763.
     - serious
     - The dac bench switches the bit-8 step through the real drivers from
       kit buffers and measures what is left at the strobe edge, 31.25 ns
       later, against the 0.25 LSB budget.
     - dac_settling at every corner: 0.0003 to 0.0012 LSB, worst at ss_cold

2. Runs
-------

The figures of section 1 come from these runs, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Figures
   * - ``signoff run signoff/zansar.toml`` in ``.ci/run``, on a clean clone of
       the commit that carries this table
     - every row's figure at tt, ss_hot, ss_cold and ff_hot, and the converter
       codes, gain and power (listed in the README)
   * - ``signoff sim signoff/zansar.toml adc_fast --corner tt`` with the
       back-to-back deck, before the converter bench was split (the deck is
       now the ``adc_burst`` bench)
     - the 19.6 minutes of DR7 and the codes that the split bench is compared
       with
   * - ``signoff sim signoff/zansar.toml adc_fast --corner tt`` with the split
       bench, four runs at a time, before it was set to two runs at a time
     - the 5.5 minutes of DR7
   * - ``bash .ci/run`` on a clean clone of commit 2a3c4e4, and ``signoff
       sim`` of adc_fast at the four corners and adc_quiet at tt with the
       converter runs at a relative tolerance of 1e-3, an edit of the
       converter bench that was not committed
     - the 41 minutes of DR7, and the codes that rejected the looser
       tolerance (converter bench design-failure note)
   * - ``signoff sim`` of the shortest benches and adc_fast, outside CI, with
       two corners added in a copy of the configuration (ss devices with low
       passives at -40 C, ff devices with high passives at 125 C, both at
       1.62 V), on the circuits as committed here
     - t0_fast at 0.689 at the second corner, below its row, and every other
       row met (comparator t0 crossing design-failure note)
