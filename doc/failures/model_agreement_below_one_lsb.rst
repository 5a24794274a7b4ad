Model agreement blind to the front end's bow
============================================

The model_agreement row compares the noiseless model's codes with the
transistor codes of the eight DC inputs, to 1 LSB. A model error smaller
than one code only shows where an input lies near a code edge, so the row
could not say whether the model carries the front end's bow correctly. With
the measured bow scaled by 0 or by 2 in the model, the row still passed at
tt, while the model's quiet-mode SNDR at tt, the mean of its eight seed
pairs, moved from 59.16 dB to 61.43 dB and 55.42 dB. These SNDR figures are
Icarus runs of the model with the parameters of one model bench run at tt
and the bow scaled by hand, outside CI.

The model_residue row now compares analog levels. For each input, the
differential top-plate voltage just before the last decision is read from
the transistor run, and the model replays the first nine decisions of the
transistor code and prints its own top-plate difference at the same strobe.
The largest difference is held to 0.25 LSB.

The check was repeated at tt with adc_fast on copies of the project whose
model scaled the bow, with the schematic front end and the extracted
comparator. The table below lists the result.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bow in the model
     - model_lsb
     - residue_lsb
     - Caught by
   * - measured
     - 0
     - 0.094
     - neither, as intended
   * - none
     - 1
     - 0.466
     - model_residue
   * - doubled
     - 0
     - 0.279
     - model_residue

The doubled bow is caught by 0.03 LSB only. The other corners were not run
with a scaled bow.

With the bootstrapped switch and the zeroing, the bow fell to 0.32 to
0.54 mV. The same check, made on the adc_fast runs of the sign-off run of
commit f54e548 by running the noiseless model again with the bow scaled,
gave residue_lsb 0.264 and 0.249 at tt, 0.261 and 0.2502 at ss_cold, 0.150
and 0.162 at ss_hot, and 0.230 and 0.218 at ff_hot, for no bow and a doubled
one, while model_lsb stayed at 1 or below. So either error still fails a run,
at ss_cold and for no bow also at tt, but by 0.01 LSB or less, and the row
cannot see a bow error much smaller than the whole bow. It is left at the
0.25 LSB that it was given.
