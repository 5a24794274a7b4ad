Preamplifier kickback at full scale
===================================

The preamplifier removed the first build's kickback at 1 mV (now below
0.03 mV), but at 90% of full scale the first cut gave 1.64 mV at ff_hot in
fast mode (``signoff sim signoff/zansar.toml kickback --corner
tt,ff_hot,ss_cold,ss_hot`` on the schematic, against the 1 mV row and the
plan's 0.5 mV budget).

A copy of the ff_hot run that saved the preamplifier nodes showed the cause.
At 90% of full scale the input on the higher plate (1.31 V) holds its device
in deep triode, with PAN at 0.59 V and the common source PCS at 0.57 V, so
the whole channel of that device couples its gate to PAN and PCS. At the
strobe the dual-tail stage pulls both preamplifier outputs down (PAP by
0.14 V, PAN by 65 mV), and the low-threshold neutralising device on PAP,
with 0.13 V across it, was near its threshold and coupled more than the
overlap it was sized for. The peak came 0.2 ns into the rising strobe edge.

Each change below was run with the same command on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - fast, 90% of full scale, ff_hot
     - fast, 1 mV, ff_hot
   * - first cut
     - 1.64 mV
     - 0.006 mV
   * - 10 um by 10 um MIM on PCS, which holds the common source and so the
       channel of the device in triode
     - 1.27 mV
     - 0.006 mV
   * - dual-tail pair cut from 5 um to 3 um, less charge on the outputs
     - 0.81 mV
     - 0.004 mV
   * - neutralising devices of standard threshold, 5 um
     - 0.43 mV
     - 0.020 mV
   * - the same with low-threshold devices of 4 um
     - 0.45 mV
     - 0.024 mV

A standard-threshold neutraliser stays off with 0.4 V across it, so it adds
only its overlap at full scale. Its width balances the spikes at 1 mV, where
the full 8 um neutraliser of the first cut was exact, against those at full
scale, where a narrower one couples less. The capacitor on PCS carries no
differential signal, so it costs no bandwidth.

With the 24 uA tail and the drawing's wiring added to the schematic, the
5 um neutraliser gave 0.60 mV at ff_hot, and the same command with a
neutraliser of 4 um gave 0.50 mV, of 3 um 0.44 mV, and of 4 um with a
13 um by 13 um MIM on PCS 0.48 mV, with 0.026 mV at 1 mV for the 3 um one.
The neutraliser went to 2 um with the changes of the third extraction
(comparator layout design-failure note), where the drawing's asymmetry, not
the neutraliser, set the 1 mV figure.
