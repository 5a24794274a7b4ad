zansar preamplifier gain and settling
* ==============================================================================
* preamp.sp   preamplifier gain and settling after a full-scale step
* ==============================================================================

.param vcm = 0.9
.param lsb = '1.8/1024'

* ------------------------------------------------------------------------------
* Supplies, bias and reference
* ------------------------------------------------------------------------------

VDDC   vddc  0  {vdd}
VDDB   vddb  0  {vdd}
VDDD   vddd  0  {vdd}
VSS    vss   0  0

IBIAS  vddb  ibias  2u
RBIAS  vddb  ibias  10Meg
CBIAS  ibias 0      1p
XBIAS  ibias vbn vss bias

VREFS  vrefs 0      0.9
RREF   vrefs vref   10
CREF   vref  0      100n

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------

* The plates are driven with 1 ns steps, so the figure is the preamplifier's
* own settling after the DAC has moved them. Copy 1 holds 1 mV for the gain;
* copies 2 and 3 step from +-0.9 V to 0.5 mV at 100 ns.
VP1    srcp1 0  {vcm+0.5m}
VN1    srcn1 0  {vcm-0.5m}
VP2    srcp2 0  PWL(0 {vcm+0.45} 100n {vcm+0.45} 101n {vcm+0.25m})
VN2    srcn2 0  PWL(0 {vcm-0.45} 100n {vcm-0.45} 101n {vcm-0.25m})
VP3    srcp3 0  PWL(0 {vcm-0.45} 100n {vcm-0.45} 101n {vcm+0.25m})
VN3    srcn3 0  PWL(0 {vcm+0.45} 100n {vcm+0.45} 101n {vcm-0.25m})
RP1    srcp1 inp1  10
RN1    srcn1 inn1  10
RP2    srcp2 inp2  10
RN2    srcn2 inn2  10
RP3    srcp3 inp3  10
RN3    srcn3 inn3  10

* ------------------------------------------------------------------------------
* Comparators, held in reset in fast mode
* ------------------------------------------------------------------------------

VSTR   strs  0  0
VFST   fsts  0  {vdd}
RSTR   strs  strd  50
RFST   fsts  fstd  50
XDSTR  strd  vss vss vddd vddd strobe sky130_fd_sc_hd__buf_4
XDFST  fstd  vss vss vddd vddd fast   sky130_fd_sc_hd__buf_4

XCMP1  inp1 inn1 strobe fast vbn vref dout1 doutb1 vddc vss comparator
XCMP2  inp2 inn2 strobe fast vbn vref dout2 doutb2 vddc vss comparator
XCMP3  inp3 inn3 strobe fast vbn vref dout3 doutb3 vddc vss comparator

CDP1   dout1  vss  10f
CDN1   doutb1 vss  10f
CDP2   dout2  vss  10f
CDN2   doutb2 vss  10f
CDP3   dout3  vss  10f
CDN3   doutb3 vss  10f

.control
set num_threads=1
set numdgt=12
save v(xcmp1.pap) v(xcmp1.pan) v(xcmp2.pap) v(xcmp2.pan) v(xcmp3.pap) v(xcmp3.pan)
tran 50p 400n

* gain from the 1 mV copy, error of the stepped copies 25 ns after the step
* against their value at 400 ns, referred to the input by that gain
let out1 = v(xcmp1.pap) - v(xcmp1.pan)
let out2 = v(xcmp2.pap) - v(xcmp2.pan)
let out3 = v(xcmp3.pap) - v(xcmp3.pan)
meas tran held find out1 at=90n
let gain = held/1m
meas tran early2 find out2 at=126n
meas tran late2 find out2 at=400n
meas tran early3 find out3 at=126n
meas tran late3 find out3 at=400n
meas tran cm_v find v(xcmp1.pap) at=90n
let settle_lsb = max(abs(early2 - late2), abs(early3 - late3))/gain/(1.8/1024)
print gain settle_lsb
.endc

.end
