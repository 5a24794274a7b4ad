zansar comparator input-referred noise estimate
* ==============================================================================
* noise.sp   quiet and fast mode noise from .noise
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

IBIAS  vddb  ibias  2u
RBIAS  vddb  ibias  10Meg
CBIAS  ibias 0      1p
XBIAS  ibias vbn vss bias

.include benches/noise.inc

.end
