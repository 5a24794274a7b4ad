zansar: 10-bit differential SAR ADC on SKY130
=============================================

1. Description
--------------

zansar is a 10-bit differential successive-approximation ADC hard macro on
SKY130 for the housekeeping channel of a power-management chip. It converts a
1.8 V peak-to-peak differential input around 0.9 V at 1 MS/s in fast mode, on
a 16 MHz clock, and at 250 kS/s in quiet mode, on a 4 MHz clock, where its
comparator integrates longer for less noise. One LSB is 1.76 mV.

The input is sampled on the top plates of a split binary capacitor DAC of
cap_mim_m3_1 units through bootstrapped NMOS switches, whose gate is held
about VDD above the input while they track, so their on-resistance and
charge follow the input far less than a transmission gate's. A zeroing
switch returns both top plates to VREF before every sample. The DAC's
two-level drivers keep the comparator's common mode at 0.9 V through the
conversion. The comparator has a static preamplifier on the top plates (gain
4.7 to 6.8) and a dual-tail dynamic latch behind it. In fast mode a clocked
input tail and a constant-current tail both discharge the latch outputs. In
quiet mode the second tail is off, so the integration lasts about five times
longer and the input-referred noise falls. A synchronous controller resolves
one bit per clock cycle and is routed through the kit's stock OpenROAD flow
on sky130_fd_sc_hd.

Every figure in this datasheet comes from one sign-off run, named in section
5, and says whether it comes from the extracted comparator layout, a
schematic, the routed controller or the real-number model.

2. Block diagram
----------------

The signal path and the controls between the blocks are shown below.

::

   VINP ─┐
   VINN ─┴─► sample_switch ─► TOPP, TOPN ─► comparator ─► DOUT ─► sar_logic ─► D[9:0], READY
                   ▲               ▲  ▲         ▲   ▲                 │  ▲
                   │    zero_switch┘ dac       bias  │                 │  └── CLK, START, MODE, RST_N
                   │          ▲     ▲   ▲       ▲    │                 │
                   │          │     │  VREF   IBIAS  │                 │
                   └─ SAMPLE ─┴ ZERO┴─ CTLP, CTLN ───┴── STROBE, FAST ─┘

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Circuit
     - View in the figures
   * - sample_switch
     - bootstrapped standard-threshold NMOS, 0.75 um by 0.15 um, with a
       24 um by 24 um MIM boot capacitor, one a side
     - schematic
   * - zero_switch
     - transmission gate from each top plate to VREF (low-threshold NMOS,
       standard PMOS) and a low-threshold NMOS from plate to plate, on while
       ZERO is high
     - schematic
   * - dac
     - 512 units of 2 um by 2 um a side, bits 8 to 1 split in two halves,
       17 inverter drivers a side between VREF and VSS
     - schematic
   * - bias
     - NMOS diode mirror of the 2 uA IBIAS, decoupled
     - schematic
   * - comparator
     - static preamplifier, dual-tail latch, NAND SR latch; 3,520 um2
     - extracted layout (C only)
   * - sar_logic
     - SystemVerilog controller, synthesised with Yosys, placed and routed
       by the OpenROAD flow, with twelve integrated clock gates
     - routed netlist, kit cells extracted from their layouts, routed wire
       capacitance on every net

3. Pins
-------

The macro's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VINP, VINN
     - analog in
     - 0.9 V common mode, 1.8 V peak-to-peak differential full scale. Drive
       from a low-impedance source. The top plates settle from VREF in the
       four sampling cycles, so a higher source impedance gives a gain error.
       The figures of section 5 are for 1 kOhm with 2 pF on each pin.
   * - VREF
     - analog in
     - 0.9 V reference, high rail of the DAC drivers
   * - IBIAS
     - analog in
     - 2 uA sunk into the bias mirror
   * - CLK
     - digital in
     - 16 MHz in fast mode, 4 MHz in quiet mode, 50% duty cycle
   * - START
     - digital in
     - sampled on the rising edge of CLK, accepted when idle or in cycle 15
   * - MODE
     - digital in
     - 1 selects quiet mode, latched when START is accepted
   * - RST_N
     - digital in
     - active low, asserted asynchronously and released synchronously
   * - D[9:0]
     - digital out
     - offset-binary code, 0 at negative full scale
   * - READY
     - digital out
     - set when D is updated, cleared when the next START is accepted

4. Timing
---------

A conversion takes 16 clock cycles, counted from the rising edge of CLK that
accepts START: four of sampling, ten decisions and two spare. The DAC switches
on the rising edge and settles while CLK is high, and the comparator decides
while CLK is low. The diagram below shows a conversion started from idle and
followed by the next with START held. A decision is taken while CLK is low,
and the DAC bit that it sets (b8 to b0) switches on the next rising edge.

::

   cycle   idle    0    1    2    3    4    5    6   ..   13   14   15    0
   CLK      /‾‾\_/‾‾\_/‾‾\_/‾‾\_/‾‾\_/‾‾\_/‾‾\_/‾‾\_ ... /‾‾\_/‾‾\_/‾‾\_/‾‾\_
   START    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   SAMPLE   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________ ... _______________/‾‾‾‾
   ZERO     ‾‾‾‾‾\__________________________________ ... _____/‾‾‾‾‾‾‾‾‾\____
   STROBE   ____________________________/‾\__/‾\__/‾ ... \__/‾\______________
   decides                              D9   D8   D7 ...    D0
   CTL       rst  rst  rst  rst  rst  rst |b8  |b7   ... |b0  |rst  rst  rst
   D        =old==================================== ... =====X new==========
   READY    ‾‾‾‾‾\__________________________________ ... _____/‾‾‾‾‾‾‾‾‾\____

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Activity
   * - 0 to 3
     - SAMPLE high and ZERO low, DAC bottom plates in their reset state, top
       plates track the input
   * - 4
     - SAMPLE falls on the rising edge, decision D9 on the falling edge
   * - 5 to 13
     - the previous decision switches one DAC bit on the rising edge, and the
       next decision follows on the falling edge
   * - 14
     - D and READY are updated and ZERO rises on the rising edge
   * - 14, 15
     - spare, the DAC returns to reset, ZERO holds both top plates at VREF,
       and a START in cycle 15 starts the next conversion at cycle 16
   * - idle, reset
     - SAMPLE low and ZERO high, DAC bottom plates in their reset state, top
       plates at VREF

SAMPLE and ZERO are internal controls of the sampling switches and the
zeroing switch. Both come from flip-flops on the rising edge of CLK, and they
are never high together. The converter holds in reset and while idle, so the
input is sampled only in cycles 0 to 3, and every sample starts from top
plates at VREF, whatever the previous input was.

A START during a conversion is ignored. An input beyond full scale gives code
0 or 1023, and the next conversion is unaffected.

5. Electrical characteristics
-----------------------------

All figures come from one run, ``bash .ci/run`` with an empty HOME on a clean
clone of commit 7eb24e5, on 2026-12-26, whose last steps are ``signoff run
signoff/comparator.toml`` (SIGNOFF PASS) and ``signoff run
signoff/zansar.toml`` (SIGNOFF PASS). The run took 59.0 minutes of wall time
and 409 minutes of CPU time on 8 cores. The commits after it change only the
documents.

The corners are listed in the table below. The kit's high passives go with
the slow corners and its low passives with the fast one.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 125 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 125 C
     - low

Every row of the specification is listed in the table below with its limit,
its worst figure over the corners that it names, that corner, and the view
that was simulated. A row with two bounds shows its least and greatest
figures. Offsets and the DAC's mismatch are the sigma of 40 fixed-seed
mismatch samples at tt. The table is written by ``make datasheet`` from the
run's own values. The last rows, from dac_settling on, are the design
review's own rows beside the specification's. The logic and flow rows are
judged once, with no analog corner: the logic in Icarus, and the routed
controller at the kit's slow and fast Liberty views. The gain error and the
input range that does not clip follow the rows.

.. include:: characteristics.rst

The noise rows are estimates from .noise at the comparator's integration
operating point, integrated to 1/(2 t0), because ngspice has no periodic
noise analysis. The model's figures (sndr_quiet, sndr_quiet_stretch,
noise_quiet_stretch) come from the real-number model, with every parameter
measured by block simulations at the same corner in the same run.
At every corner the model samples a -0.5 dBFS sine in quiet mode at 250 kS/s,
1,024 conversions with START held and the tone in bin 103, with kT/C,
comparator noise and DAC unit mismatch on. The model bench repeats the record
with eight fixed pairs of mismatch and noise seeds on one set of block runs,
and sndr_db, the figure of both SNDR rows, is the mean of the eight. The
SNDR of each corner is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - SNDR, quiet mode, model (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - mean of the eight seed pairs
     - 60.17
     - 60.82
     - 60.64
     - 59.07
   * - least and greatest pair
     - 59.86, 60.52
     - 60.63, 61.12
     - 60.24, 61.03
     - 58.70, 59.41
   * - SFDR of the first pair
     - 70.5
     - 72.5
     - 69.9
     - 69.9

The worst corner is ff_hot, where the mean meets the 59 dB stretch row by
0.07 dB, and some of the eight pairs fall below it (the least gives
58.70 dB). The first build, with transmission gates, gave 59.03 dB at ss_cold
with the first pair alone. The bootstrapped switch holds its gate drive nearly
constant over the input, so the front end's bow, which the model takes from
the front-end run, has a smaller third-order part: at tt the model's SFDR rose
from 64.3 dB to 70.5 dB, and the first pair's SNDR rose by 1.1 to 1.7 dB at
tt, ss_hot and ss_cold. At ff_hot the first pair gives 59.13 dB, within
0.2 dB of the 59.30 dB before, since the comparator's quiet-mode noise of 0.359 mV rms and
kT/C of 0.053 mV, not the bow, set the SNDR there. The code-domain signal is
0.11 to 0.18 dB above the
input's -0.5 dBFS, because the converter's gain is above 1. The comparator
noise that the model carries in quiet mode is 0.359 mV rms at ff_hot, which
meets the 0.5 mV row but misses the 0.35 mV stretch row by 2.7%. A stretch
row gates nothing, and this one is printed as missed in every run.

The model's parameters at each corner are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter, from block simulations at the corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - top-plate capacitance a side (pF)
     - 4.83
     - 5.85
     - 5.86
     - 3.95
   * - top-plate parasitic a side, besides the units (fF)
     - 101
     - 100
     - 106
     - 97
   * - sampled kT/C, differential (mV rms)
     - 0.041
     - 0.043
     - 0.033
     - 0.053
   * - sampling gain of the switch and plates
     - 1.0000
     - 1.0000
     - 1.0000
     - 0.9999
   * - front-end gain near the common mode
     - 0.9949
     - 0.9970
     - 0.9948
     - 0.9956
   * - largest bow of the held input from its line (mV)
     - 0.55
     - 0.32
     - 0.54
     - 0.49
   * - unit capacitor mismatch sigma (%)
     - 0.219
     - 0.209
     - 0.209
     - 0.229
   * - comparator offset, fast and quiet, nominal devices (mV)
     - -0.15, -0.09
     - -0.26, -0.15
     - -0.09, -0.09
     - -0.26, -0.21
   * - comparator noise, fast and quiet (mV rms)
     - 0.386, 0.168
     - 0.485, 0.189
     - 0.201, 0.094
     - 0.858, 0.359
   * - comparator delay at 1 mV, fast and quiet (ns)
     - 3.03, 10.58
     - 4.03, 16.75
     - 4.22, 13.58
     - 2.95, 11.68
   * - regeneration time constant, fast and quiet (ns)
     - 0.37, 1.43
     - 0.48, 2.36
     - 0.53, 1.81
     - 0.38, 1.65

The eight DC inputs of the linearity rows give the codes below on transistors,
with the extracted comparator and the routed controller, in fast mode at every
corner and in quiet mode at tt. The noiseless model (kT/C, noise and mismatch
off, since the transistor runs carry no mismatch draw) gives the same codes at
every corner, so model_lsb is 0. Codes cannot show a model error below
one LSB, so the model_residue row compares analog levels as well. For each
input, the differential top-plate voltage just before the last decision
(STROBE rising in cycle 13) is read from the transistor run, and the
noiseless model replays the first nine decisions of the transistor code and
gives its own top-plate difference at the same strobe. The row holds the
largest difference to 0.25 LSB, and the run gave at most 0.038 LSB (0.07 mV).
The gain is the fitted slope against the ideal 1,024 codes over 1.8 V. Supply
power is analog plus logic, with IBIAS drawn from VDD, and the reference's own
charge is listed apart. The controller's kit cells are simulated from their
extracted layouts, with junction areas and the cells' own wiring, and each of
its routed nets carries its wire capacitance from the flow's parasitics. The reference figure is the net of the DAC's charge
and the small current that the preamplifier's poly resistors return into
VREF, so it goes negative where the DAC draws little, at ff_hot and in quiet
mode.

.. list-table::
   :header-rows: 1
   :widths: 12 38 8 8 10 11 13

   * - Corner
     - Codes for -116, 810, -579, 347, -810, 116, 579, -347 mV
     - Fit (LSB)
     - Gain
     - Supply (uW)
     - Reference (uW)
     - Model residue (LSB)
   * - tt
     - 444, 980, 177, 712, 43, 579, 846, 311
     - 0.43
     - 1.016
     - 93.5
     - 0.13
     - 0.025
   * - ss_hot
     - 445, 979, 178, 712, 44, 579, 846, 311
     - 0.48
     - 1.015
     - 89.4
     - 0.68
     - 0.019
   * - ss_cold
     - 444, 978, 178, 712, 45, 579, 845, 311
     - 0.66
     - 1.013
     - 76.9
     - 1.09
     - 0.038
   * - ff_hot
     - 444, 982, 175, 713, 41, 579, 848, 310
     - 0.13
     - 1.021
     - 123.5
     - -0.57
     - 0.017
   * - tt, quiet mode
     - 444, 980, 177, 712, 43, 579, 846, 311
     - 0.43
     - 1.016
     - 63.0
     - -0.12
     - not judged

The sampling switches and the zeroing switch are judged by their own benches,
with the DAC in its reset state, the 20 fF route estimate and the extracted
comparator on each plate. The figures of each corner are listed in the table
below. The on-resistance is read while the switch tracks ten levels from
0.45 V to 1.35 V with 5 uA drawn from each plate. The stress is the largest
gate-source, gate-drain or drain-source voltage of any device of both sampling
switches and the zeroing switch over conversions with a full-scale step
between samples, against the 1.8 V devices' rating plus 10% and 0.1 V for
edges. The gate drive is the boosted gate-source voltage over VDD while
sampling 1.35 V. The droop is that of +0.9 V held over a quiet-mode conversion
while the pins sit at -0.9 V. The SFDR is that of 64 held top-plate
differences of a -0.5 dBFS sine of 31 periods at 1 MS/s, read at the first
decision. The start-up and memory figures come from the whole converter on
transistors: VDD rises from 0 in 100 ns with every capacitor empty, RST_N is
released a quarter period later and START is held, so the first conversion
(+0.9 V) starts on the first edge that can accept it and 0.1 V follows back to
back. Its code is held against 0.1 V converted from reset.

.. list-table::
   :header-rows: 1
   :widths: 36 10 16 16 16 16

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - on-resistance, worst (kOhm), switch_ron
     - 4
     - 1.36
     - 2.46
     - 1.51
     - 1.38
   * - stress (V), switch_stress
     - 2.08
     - 1.999
     - 1.932
     - 1.971
     - 2.058
   * - gate rising edge, 10% to 90% (ns)
     - 3 or more
     - 4.22
     - 5.88
     - 5.84
     - 3.44
   * - gate drive over VDD while sampling
     - 
     - 0.976
     - 0.973
     - 0.987
     - 0.935
   * - plates from VREF after zeroing (mV)
     - 
     - 0.0005
     - 1.53
     - 75
     - 0.0006
   * - droop over a quiet conversion (LSB), hold_droop
     - 0.1
     - 0.0010
     - 0.0007
     - 0.0009
     - 0.0015
   * - SFDR of the held samples (dB), switch_sfdr
     - 72
     - 83.3
     - 76.8
     - 79.5
     - 85.6
   * - first gate drive over its settled value, switch_startup
     - 0.95
     - 0.9998
     - 0.9994
     - 0.9998
     - 0.9990
   * - 0.1 V after +0.9 V, against 0.1 V from reset (LSB), memory
     - 1
     - 0 (570)
     - 0 (570)
     - 0 (569)
     - 0 (570)

The stress row has 22 mV of margin at ff_hot, the switch's weakest corner of
the four. It fails at the ss_low crossing (section 7).
The switch bench also prints how far the plates are from VREF after cycles 14
and 15 (zero_mv, no row).

The controller's rows come from commands that no analog corner bears on. The
cocotb bench drives the model with an ideal front end around the sar_logic
RTL, checks every output against an independent Python reference of the SAR
search in the middle of every half clock period, and covers DC inputs across
the range in both modes, a START during a conversion, a START in cycle 15 and
a held START, MODE changed between and during conversions, inputs beyond full
scale, and RST_N during a conversion. It found no failed check. The Icarus
reset test drives unknown and floating values on the inputs before and during
reset and found no unknown output after reset, on the RTL and on the routed
netlist. A further test holds START through reset, runs three conversions back
to back, idles 40 cycles in each mode with the input and MODE moving, and
asserts and releases RST_N while idle. At every check point SAMPLE and ZERO are
never high together, and SAMPLE rises and ZERO falls once for each accepted
START. The routed controller has 110 logic cells, twelve of them integrated
clock gates, with a clock tree of three clkbuf_2 on CLK that stops at the
gates. Timed one corner at a time on its own RC extraction with a 5% derate,
its worst setup slack is 0.27 ns at the slow view (ss_n40C_1v60) and 1.38 ns
at the fast one (ff_n40C_1v95), and its worst hold slack 0.37 ns and 0.16 ns.
The slow setup path is CLK to STROBE, held to 2 ns. The kit has no view at 1.62 V or 1.98 V, so the
slow view is 20 mV below the lowest supply and the fast one 30 mV below the
highest. The routed design has no DRC marker, antenna violation or unrouted
net.

6. Typical performance curves
-----------------------------

The model's spectrum, the codes and the comparator's modes below are drawn
by ``make datasheet`` (zansar/datasheet.py) from the output of the run of
section 5. The transistor spectrum is drawn by ``make spectrum``, outside CI.
On 64 samples it gives an SNDR of 62.07 dB, an SFDR of 69.5 dB (largest spur
in bin 17) and an ENOB of 10.02 bits, against 61.09 dB, 67.7 dB and 9.85 bits
for the noiseless model on the same record. The held samples lag the input by
about 8.5 ns, so the transistors quantize the same tone at another phase. On 64 samples the quantization error
depends on that phase: an ideal 10-bit quantizer gives 60.9 to 63.1 dB for
lags of 0 to 12 ns. The lag was fitted to the transistor codes and the ideal
quantizer computed by a script outside the project. So the record shows no loss to what
the model leaves out, and cannot show one below about 2 dB. The run, on commit
7eb24e5, took 31.8 minutes on 8 cores. The delay
against overdrive and the layout picture are drawn by ``make plots``, outside
CI, on commit 7eb24e5.

.. figure:: model_spectrum.png

   Spectrum of the model in quiet mode at ff_hot, the corner of the lowest
   SNDR, -0.5 dBFS input, 1,024 samples with no window, first seed pair.
   Model.

.. figure:: transistor_spectrum.png

   Spectrum of 64 back-to-back conversions of a -0.5 dBFS sine in bin 29, fast
   mode at tt, no window, from ``make spectrum`` on commit 7eb24e5 (eight decks
   of eight conversions, each from its own reset), beside the noiseless model's
   codes for the same record. Transistors: extracted comparator, routed
   controller with its kit cells extracted and its wires, schematic DAC,
   switches and bias.

.. figure:: transistor_codes.png

   Codes of the eight DC inputs on transistors at every corner, their
   distance from the straight-line fit, and the noiseless model's codes less
   the transistors'. Extracted comparator, routed controller, schematic DAC,
   switch and bias.

.. figure:: comparator_modes.png

   Comparator input-referred noise (estimate from .noise) and delay at 1 mV
   overdrive in both modes at every corner. Extracted layout.

.. figure:: comparator_delay.png

   Comparator delay against overdrive at tt in both modes. Extracted layout.

.. figure:: comparator_layout.png

   The drawn comparator, 3,520 um2, both input pairs in two-by-two common
   centroid with dummies and guard rings.

7. Verification
---------------

The planted faults of the run of section 5 were each caught. A dropped source
contact on one preamplifier finger failed LVS. A bypassed mode switch of the
second tail failed t0_quiet. One unit missing from the P side's bit-8 half A
failed sndr_quiet, through the model, which reads the DAC's unit counts from
its netlist. The discharge stack's upper gate tied to the boosted node in
place of VDD failed switch_stress at ff_hot (2.108 V). MODE sampled on every
clock edge failed logic_bench, and so did ZERO left high into cycle 0, where it
overlaps SAMPLE.

Every comparator row and every switch row but one also holds where the
passives cross the transistors (ff devices with high passives at 1.62 V and
125 C, and ss devices with low passives at 1.98 V and -40 C), in the table
Front end at the crossing corners, outside CI (``make crossings`` on the
circuits and benches of commit 7eb24e5). switch_stress fails at ss_low, where
the discharge stack's upper device exceeds 2.08 V for about 0.2 ns as SAMPLE
falls. The switch bench's largest time step of 0.5 ns is longer than that
peak, so its own figure there is too low. The case is listed in
signoff/pending. The hold droop at ss_low is 0.0013 LSB. An earlier zero switch with low-threshold PMOS
leaked 0.96 LSB away in the hold at ff_high, and was changed (zero switch
leakage design-failure note). The DAC, the sampling and zeroing switches
and the bias cell are not drawn, so they are simulated from their schematics
with estimated wire loads.
