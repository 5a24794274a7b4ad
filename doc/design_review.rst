Design review of zansar
=======================

1. Findings
-----------

The plan was reviewed before design work, by reading it against the
specification and working concrete cases through it. A second reading of the
plan added case R1, the plan's move to a static preamplifier added DR10
to DR13, and its bootstrapped switch with top-plate zeroing added DR14 and
DR18. Findings DR15 to DR17 belong to the start-up offset calibration, which
is not built yet, and stand in signoff/pending with it. Each finding below names the failing case, its severity, the fix
taken, and the row or run that covers it. Comparator figures come from the
extraction of the drawn comparator, the others from the schematic, and all
from the first sign-off run named in section 2 unless another run is named.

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
       drains down by a threshold, so t0 over C_L \|Vthp\| / (Itail1 + Itail2)
       comes out 1.5 to 2.6.
     - serious
     - Only the outputs are reset, each output carries a 5 um by 5 um MIM
       load (C_L of about 155 fF against 9.5 fF on a drain, once drawn), and a MIM charge
       dump on the common source takes the charge that node collects in reset.
     - t0_fast and t0_quiet at every corner: ratio_fast 0.950 at tt and 1.057 at ss_cold (0.786 at ff_hot is the lowest), ratio_quiet 1.031 at tt and 1.028 at ss_cold
   * - DR2
     - A constant-current tail built as two sinks on the pair's drains turns
       their mismatch into a differential signal, 6 to 9 mV of fast-mode
       offset sigma.
     - serious
     - The second tail is one mirror device at the pair's common source, where
       its mismatch is common mode.
     - offset_fast and offset_quiet, 40 fixed-seed samples at tt: sigma 3.08 mV in fast mode and 3.07 mV in quiet mode, within the 5 mV row and the plan's 4 mV budget, now that the preamplifier's pair sets most of it
   * - DR3
     - A noise budget set at 27 C lands on the 0.5 mV row at ff_hot, where kT is
       higher and gm/Id and \|Vthp\| are lower.
     - serious
     - The latch PMOS are 1 um long, which raises \|Vthp\| at ff_hot, and the
       output loads are sized for the noise there.
     - noise_quiet at every corner: 0.359 mV rms at ff_hot and 0.168 mV at tt (estimates from .noise), within the 0.5 mV row. The model carries the same figure, so its stretch row of 0.35 mV is missed at ff_hot by 2.6%; a stretch row gates nothing
   * - DR4
     - A 0.15 um latch PMOS reaches \|Vthp\| of about 0.95 V at ss_cold, and the
       outputs stall before it conducts.
     - serious
     - Low-threshold latch PMOS, long low-threshold latch NMOS, and a
       low-threshold input pair so that the tails keep their drain voltage.
     - delay_fast, delay_quiet and the t0 rows at ss_cold: at ss_cold, 4.33 ns fast and 14.02 ns quiet, with t0 ratios of 1.057 and 1.028
   * - DR5
     - A driver sized by a small-signal rule slews at ss_cold and leaves about
       75 mV of the bit-8 step at the next strobe.
     - serious
     - The bit-8 pull-up is a 10 um by 0.35 um low-threshold PMOS with its
       n-well on VREF, and the others scale by weight.
     - dac_settling at every corner (see R1) and linearity_fast at ss_cold:
       0.0039 LSB left at ss_cold, and a fit of 0.66 LSB there
   * - DR6
     - The top-plate parasitics shrink every DAC step, so a model with an
       exact gain misses the transistor codes by 2 to 5 LSB at the ends.
     - serious
     - The model takes the sampling gain, the top-plate parasitic (97 to
       106 fF a side), the offset and the bow of the switches, DAC and
       comparator together from a front-end transient at the same corner,
       with 17 sampled inputs, none of them a converter input (model
       front-end bow design-failure note).
     - model_agreement at every corner: the noiseless model gives exactly the
       transistor codes at every corner (model_lsb 0, against 1 LSB); the
       converter runs
       give a gain of 1.013 to 1.021. Below one LSB, model_residue (R3)
   * - DR7
     - An eight-conversion run of the whole converter with the controller as
       transistors may not fit the CI time.
     - serious
     - One deck of eight back-to-back conversions took 19.6 minutes at tt, so
       the converter bench runs each conversion from reset in its own
       single-thread ngspice run, two at a time a corner.
     - The back-to-back deck and the split bench agree within one code
       (converter bench design-failure note). On the machine of the first measurement the split bench took 5.5 minutes at tt with four runs at a time, and the whole CI run 19 minutes on 8 cores. On a slower machine the CI run on a clean clone of commit 2a3c4e4 took 41 minutes, above the 30-minute aim; a looser tolerance for the converter runs was tried and not kept. With KLU, a 5 ns step limit in fast mode and a shorter reset preamble, one conversion takes 1.56 CPU minutes in place of 2.46 at tt, and the CI run on a clean clone of commit 3791da2, the drawn comparator included, took 13.1 minutes. With the model, the logic bench, the flow and the routed controller in the converter runs, the CI run on a clean clone of commit cee233d took 19.7 minutes and 135 CPU minutes. With the bootstrapped switch, the switch benches, the power-up and memory runs and eight seed pairs in the model bench, the CI run on a clean clone of commit 66e1c35 took 27.6 minutes and 183 CPU minutes, and with the zero switch of commit f54e548 29.2 minutes and 194 CPU minutes, just inside the 30-minute aim. With the controller's kit cells extracted and its routed wires, the CI run on a clean clone of commit 7eb24e5 took 59.0 minutes and 409 CPU minutes, twice the aim (signoff/pending).
   * - DR8
     - At 90% of full scale the end of a decision drives one input device into
       triode, and about 2 mV reaches the top plates.
     - moderate
     - Three attempts with copies of the input devices clocked by STROBE only
       moved the spikes in time (kickback design-failure note). A static
       preamplifier now sits between the plates and the dual-tail stage, so no
       device whose source moves with the strobe hangs on a plate, and its
       pair's gate-drain coupling is held by a MIM on its common source and
       standard-threshold neutralisers (preamplifier kickback design-failure
       note).
     - kickback_fast and kickback_quiet, each the worse of 1 mV and 90% of
       full scale: 0.458 mV fast and 0.211 mV quiet (both ff_hot), 0.022 mV at the 1 mV input, with at most 0.022 mV left 40 ns after the decision
   * - DR9
     - At 1.62 V and -40 C with 0.9 V on the switch, a W/L of 5 gives 15 to
       35 kOhm, and a step between inputs is not settled after 250 ns.
     - serious
     - The first build's transmission gate had a 15 um by 0.5 um NMOS and a
       20 um by 0.35 um PMOS, both low threshold. The bootstrapped switch
       that replaced it holds its gate about 0.93 VDD or more above the
       input, so a 0.75 um by 0.15 um standard-threshold device is enough.
       The converter bench steps the input before every sample.
     - switch_ron at every corner and linearity_fast at ss_cold: 2.46 kOhm at ss_hot, the worst corner, and 1.51 kOhm at ss_cold, where the fit is 0.66 LSB
   * - DR10
     - With diode-connected PMOS loads the preamplifier's outputs, which are
       the dual-tail gates, sit at VDD less a PMOS \|Vgs\| and move by about
       0.7 V over the corners, so the 60 uA tail falls into triode at ss_cold
       and the clocked tail carries 1.7 times its current at ff_hot.
     - serious
     - Long standard-threshold PMOS current sources carry the pair current, and
       two 11.7 um segments of p+ poly a side to VREF set the gain and hold the
       common mode, with no loop. Every mirror of the preamplifier is built of
       the bias diode's 2 um fingers, and its loads of their diode's
       (preamplifier common-mode design-failure note).
     - The t0 and delay benches print the gates' common mode before the strobe,
       its lowest point and the common source over t0. On the extracted
       layout: 0.903 V at ss_cold and 0.920 V at ff_hot (lowest 0.856 V and
       0.850 V in fast mode), with the fast common source at 0.079 V and
       0.141 V (t0 windows). At the crossings, in the table Comparator at the
       crossing corners: 0.906 V at ff devices with high passives and 0.916 V
       at ss devices with low passives, with the common source at 0.165 V and
       0.089 V. delay_fast 4.33 ns at ss_cold
   * - DR11
     - In quiet mode at ff_hot 1/(2 t0) is 0.3 to 0.5 GHz, near the
       preamplifier's gain-bandwidth, so above its pole the dual-tail stage's
       noise is not divided, and the row is missed.
     - serious
     - The preamplifier tail is 24 uA, the dual-tail pair is 3 um by 0.25 um,
       the critical nets of the drawing are kept short (PAP and PAN under
       11 fF of wiring), and the clocked tail is 1.7 um long, which sets t0
       at ff_hot (preamplifier noise-band design-failure note).
     - noise_quiet at every corner, with the gain-bandwidth printed beside it:
       on the extracted layout 0.359 mV rms at ff_hot, with a gain-bandwidth of
       0.96 GHz against a band of 0.275 GHz (3.5 times). Of the noise at
       ff_hot, the preamplifier pair gives 66% of the power, its loads 18%, the
       poly resistors 8% and the dual-tail pair 7% (noise summary of that run)
   * - DR12
     - Low-threshold PMOS loads match badly (13.9 mV um), and a 1 um2 diode
       load alone adds 4.9 mV of offset sigma at a gain of 4.
     - serious
     - The loads are standard-threshold current sources, six 2 um by 2 um
       fingers a side, whose mismatch is referred to the input by gm_p/gm_n.
     - offset_loads, a project row, prints the loads' share from a replica load
       pair with its own mismatch draw, referred by the pair's gm:
       0.76 mV sigma of 40 samples at tt, beside offset_fast 3.08 mV and
       offset_quiet 3.07 mV, both on the extracted layout
   * - DR13
     - The strobe's kick dips the dual-tail gates, the tails must remove
       another 10 to 15 fC, and ratio_fast reaches about 1.29 at ss_cold.
     - moderate
     - The dual-tail pair is small (its gate charge is what dips the gates),
       and the charge dump and the clocked tail are sized to hold 10% of
       margin on both t0 rows (0.77 to 1.17).
     - t0_fast and t0_quiet at every corner on the extracted layout:
       ratio_fast 0.786 (ff_hot) to 1.057 (ss_cold), ratio_quiet 0.949
       (ss_hot) to 1.033 (ff_hot); the gates dip by 47 mV at ss_cold and
       70 mV at ff_hot in fast mode
   * - DR14
     - Each sample starts from the previous one, so with a 1 ns gate edge the
       main switch's gate-drain voltage is 0.91 VDD plus the input step until
       the plate follows: 2.46 V at ff_hot after a full-scale step, against
       the 1.98 V rating.
     - serious
     - The zeroing switch returns both plates to VREF in cycles 14 and 15
       and while idle, so a sample starts about 0.45 V from its input at
       most. The boosted gate is fed through
       a 190 kOhm poly resistor, which sets its rising edge at 3 ns or
       slower. The discharge stack's upper device is low threshold with a
       keeper on the stack node, and every device is checked against one
       limit, 2.08 V, at every corner (switch discharge-stack design-failure
       note).
     - switch_stress at every corner, with a full-scale step between samples
       and the gate's 10-90% rise time printed beside it: 1.999 V at tt, 1.932 V at ss_hot, 1.971 V at ss_cold and 2.058 V at ff_hot, with rising edges of 4.22, 5.88, 5.84 and 3.44 ns. It fails at the ss_low crossing, where the stack's upper device exceeds 2.08 V for about 0.2 ns as SAMPLE falls (signoff/pending)
   * - DR18
     - The first controller reset with SAMPLE high, so after power-up the
       first sample is taken before the boot capacitor has ever been charged,
       and the plate stops a threshold below the input.
     - moderate
     - The controller resets and idles with SAMPLE low and ZERO high, and
       samples only in cycles 0 to 3, so the boot capacitors charge while
       RST_N is low and no boosted gate floats between conversions.
     - switch_startup, run with VDD rising from 0 in 100 ns with every
       capacitor empty, RST_N released a quarter period later and START held,
       so the first conversion starts on the first edge that can accept it:
       the first gate drive over its settled value is 0.9998 at tt, 0.9994 at ss_hot, 0.9999 at ss_cold and 0.9990 at ff_hot, against 0.95, and the first code is 1023 for +0.9 V at every corner. The logic bench checks SAMPLE low and ZERO high in reset and
       idle at every half period (test reset_and_idle_in_hold)
   * - R2
     - A sample after a full-scale input may keep some of it, which a
       housekeeping channel behind a multiplexer cannot accept.
     - serious
     - The zeroing of DR14 returns both plates to VREF before every sample.
     - memory: 0.1 V converted right after +0.9 V against 0.1 V converted
       from reset, 0 LSB at every corner (570, 570, 569 and 570 both ways at tt, ss_hot, ss_cold and ff_hot)
   * - R3
     - A noiseless model that matches the transistor codes within 1 LSB can
       still carry a wrong bow, because codes do not show errors below one
       LSB. Scaling the measured bow by 0 or by 2 passed model_agreement at
       every corner.
     - serious
     - The model_residue row compares the top-plate difference just before
       the last decision, on the transistors' own DAC pattern, to 0.25 LSB.
     - model_residue at every corner: 0.025 LSB at tt, 0.023 at ss_hot, 0.034 at ss_cold and 0.016 at ff_hot. With the model's bow scaled
       by 0 or by 2, model_agreement stays within 1 LSB at every corner,
       while residue_lsb reaches 0.264 (no bow) at tt and 0.261 (no bow) and
       0.2502 (doubled bow) at ss_cold, which fail, and 0.150 to 0.249
       elsewhere, which pass. So a wrong bow of its whole size fails a run,
       only just (bow scaling check, in the README)
   * - R4
     - power_fast left out the controller's junction areas, cell wiring and
       routed wires, with which it gave 116.5 uW at tt.
     - serious
     - Extracted kit cells and wires, twelve clock gates, 2 uA load bias.
     - power_fast, 93.5 uW at tt, commit 7eb24e5
   * - R1
     - Weak pull-ups at ss_cold leave 9 mV of the bit-8 step at the strobe. The
       eight linearity inputs stay at least 96 mV from decisions 2 and 3, so
       they pass, but 0.4425 V gives 768 for 763.
     - serious
     - The dac bench switches the bit-8 step through the real drivers from
       kit buffers and measures what is left at the strobe edge, 31.25 ns
       later, against the 0.25 LSB budget.
     - dac_settling at every corner: 0.0003 to 0.0039 LSB, worst at ss_cold

2. Runs
-------

The figures of section 1 come from these runs. The first is the sign-off
run of commit f54e548, the second that of commit 7eb24e5, and the others are
named in the findings.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Figures
   * - ``signoff run signoff/comparator.toml`` and ``signoff run
       signoff/zansar.toml`` in ``.ci/run``, on a clean clone of commit
       f54e548, before the controller's clock gates, its extracted kit cells
       and wires, and the 2 uA load-bias branch of the preamplifier
     - every row's figure at tt, ss_hot, ss_cold and ff_hot quoted in
       section 1, the comparator's from its extraction, the figures that the
       t0, delay, noise and switch benches print beside their rows, and the
       29.2 minutes of DR7
   * - the same run on a clean clone of commit 7eb24e5, whose circuits,
       benches and configuration are those of the commit that carries this
       table
     - power_fast of R4 and the 59.0 minutes of DR7. Its figures at every
       corner are those of the datasheet
   * - the noiseless model run again by a script outside the project, from
       the block runs of that run's adc_fast bench at each corner, with the
       measured bow scaled by 0 and by 2
     - the bow scaling check of R3
   * - ``make crossings`` on commit 66e1c35 and on the circuits and benches
       of commit f54e548
     - the hold droop of 0.96 LSB at ff_high that changed the zero switch
   * - ``signoff sim`` of the switch, switch_sfdr and kickback benches on
       copies of the switch cells, as named in each switch design-failure
       note
     - the steps that led to the sizes of DR14
   * - ``bash .ci/run`` on a clean clone of commit cee233d, with the first
       build's transmission gates and a controller that idled tracking
     - the figures of the first build quoted in DR9 and R3, and the 19.7
       minutes of DR7
   * - the same run on clean clones of commits b6be260 and 3791da2, before
       the model, the logic bench and the flow, with the synthesised
       controller in the converter runs
     - the same comparator figures, and the 13.1 minutes of DR7
   * - ``make crossings`` on commit b6be260, whose comparator is this one, which writes the table
       Comparator at the crossing corners
     - the common mode and common source of DR10 at the two crossings
   * - a copy of the ff_hot noise run of the sign-off run of commit b6be260, with a noise summary
       of every device (``pts_per_summary``), outside the project
     - the shares of the noise in DR11
   * - ``signoff sim`` of the comparator benches on copies of the repository
       with edited sizes, on the schematic and on extractions, as named in each
       preamplifier design-failure note
     - the steps that led to the sizes of DR10 to DR13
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
       1.62 V), on the first build's comparator
     - t0_fast at 0.689 at the second corner, below its row, then (comparator
       t0 crossing design-failure note)
