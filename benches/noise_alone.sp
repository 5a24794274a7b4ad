zansar comparator input-referred noise estimate, comparator alone
* ==============================================================================
* noise_alone.sp   noise of the comparator alone, on a kit bias diode
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figures are an estimate. The outputs are held by the
* bench at VDD - |Vthp|/2, halfway through the integration, and the
* input-referred density is integrated from 1 kHz to 1/(2 t0), with t0 taken
* from a transient of the same circuit.

.param vcm = 0.9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDDC   vddc  0  {vdd}
VDDB   vddb  0  {vdd}
VDDD   vddd  0  {vdd}
VSS    vss   0  0

IBIAS  vddb  vbn    2u
RBIAS  vddb  vbn    10Meg
CBIAS  vbn   0      1p

* bias diode and decoupling as in the bias cell, drawn from kit devices
* because only the comparator is extracted in this configuration
XMD    vbn   vbn    vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XCDEC  vbn   vss    sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

.include benches/noise.inc

.end
