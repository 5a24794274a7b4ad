Kickback at 90% of full scale
=============================

1. Lasting step
---------------

A check deck kept outside the project (4.7 pF kit MIM top plates fed through
1 GOhm, so that they float during a decision) gave a differential step of
-2.2 mV at the end of a decision at 90% of full scale (gates at 1.305 V and
0.495 V) with the 6 um input pair, and -4.5 mV with the 12 um pair, both at
tt on the schematic. At the end of a decision XP, XN and CS reach VSS, so the
device on the higher input draws its full channel charge from its top plate,
while the device on the lower input stays near threshold. The step grows with
the difference of the inputs, so a 1 mV input shows only 3 uV.

Each input now also drives a copy of its input device whose source and drain
sit on STROBE. Its channel is present in reset and gone during evaluation, so
it returns to the plate the charge that the pair takes later. The same deck
gave 0.07 to 0.21 mV at tt, 0.13 to 0.24 mV at ss_hot, 0.06 to 0.17 mV at
ss_cold and 0.21 to 0.29 mV at ff_hot (fast and quiet mode), and at most
2 uV with a 1 mV input.

2. Peak disturbance (open)
--------------------------

The kickback testbench judges the peak of the differential top-plate voltage
from 1 ns before the strobe to 40 ns after it falls, on the real switch and
DAC. ``signoff sim signoff/zansar.toml kickback --corner
tt,ss_hot,ss_cold,ff_hot`` gave the figures below on the schematic, against
the 1 mV limit of the specification. The row is not met.

.. list-table::
   :header-rows: 1

   * - Corner
     - dv_fast_mv
     - dv_quiet_mv
     - fast, 1 mV input
     - quiet, 1 mV input
   * - tt
     - 17.29
     - 10.38
     - 1.36
     - 1.33
   * - ss_hot
     - 16.80
     - 11.01
     - 1.25
     - 1.23
   * - ss_cold
     - 12.60
     - 10.10
     - 0.85
     - 0.85
   * - ff_hot
     - 17.31
     - 10.74
     - 2.01
     - 1.96

The lasting step stays small (-0.36 mV at tt 4 ns after the fast strobe falls,
and -0.20 mV 40 ns after it).
The peak comes from spikes within about 1 ns of each strobe edge. Zero-volt
sources in series with the four gates of a copy of the tt run showed the
cause. The neutralising copies move their whole charge (36 fC on the higher
input) while STROBE crosses 0 to 0.9 V, which is 0.2 to 0.5 ns before CS
falls. The higher input device then takes about half its charge in the
0.3 ns step of CS onto the DUMP capacitor, and the rest over the next 3 ns
while CS decays from 0.35 V to VSS. The device on the lower input gains its
charge only as XN falls, 4 to 10 ns later. The differential charge error
reaches -20 fC at the strobe edge and +4 fC over the following 5 ns. Note
that the plates are stiffer for slow charge than for fast charge, because the
DAC bottom plates are held by drivers with time constants of a few
nanoseconds. The ratio of charge error to plate voltage in that run was about
1.6 pF, so 1 mV allows only about 1.6 fC, or 5% of the charge of one input
device, at every instant. With a 1 mV input the peak (1.4 mV at tt) comes at
the falling strobe, when XP is recharged through the latch NMOS before XN.

Three changes to the neutralising devices were run as direct ngspice runs of
the tt kickback deck with an edited copy of the comparator, on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - dv_fast_mv
     - dv_quiet_mv
     - Result
   * - source and drain on a local buffer of STROBE (two 1 um / 0.5 um inverters)
     - 14.69
     - 10.46
     - the copies now act about 0.2 ns after CS, and the spike changes sign
   * - the same buffer with 3 um and 6 um pull-ups
     - 22.61 to 24.70
     - 23.90 to 34.47
     - worse, the timing error moves with the edge rate
   * - source and drain on an inverter driven by CS (0.84 um and 3 um pull-ups)
     - 12.87 to 19.65
     - 7.33 to 9.82
     - CS recovers only to about 0.75 V in reset, so the copies stay off and leave a lasting step of +4 mV

None of these was kept, because each either moved the spike or added a lasting
step. Matching the copies to within 5% at every instant needs a drive that
follows CS continuously, in both directions and at every corner, and no such
node exists in the present circuit. The comparator keeps the STROBE-driven
copies, which hold the lasting step below 0.4 mV.

3. Structure changed
--------------------

After the three attempts above, the fix changed form. No device whose source
moves with the strobe hangs on a top plate any more: a static preamplifier
(a low-threshold NMOS pair with PMOS current-source loads and poly resistors
to VREF, gain 4.6 to 7.4) sits between the plates and the dual-tail stage,
and the STROBE-driven copies are gone. The plates now see only the
preamplifier's gates, whose charge changes when the DAC switches and not at
the strobe. What remains is the strobe's kick on the preamplifier outputs,
coupled back through the gate-drain capacitance of the pair. Its size at full
scale, and the three changes that brought it under the plan's 0.5 mV, are in
the preamplifier kickback design-failure note. The rows are now met; the
figures of the sign-off run are in the README.
