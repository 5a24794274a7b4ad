* switch.sp   sampling switch on-resistance and tracking
* ------------------------------------------------------------------------------

.option savecurrents=0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

VDD    VDD 0 {vdd}
VREFS  VREF_SRC 0 0.9
RREF   VREF_SRC VREF 10
CREF   VREF 0 100n

* Inputs, 1 kOhm and 2 pF per pin. VINP also carries the on-resistance sweep.
VINP   INP_SRC 0 dc 0.84 pwl(0 0.84 250n 0.84 251n 0.96)
RINP   INP_SRC INP 1k
CINP   INP 0 2p
VINN   INN_SRC 0 dc 0.96 pwl(0 0.96 250n 0.96 251n 0.84)
RINN   INN_SRC INN 1k
CINN   INN 0 2p

* The old input is held from 200 ns, the input steps during the hold, and
* tracking starts again at 300 ns
VSAMP  SAMPLE_SRC 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd})
RSAMP  SAMPLE_SRC SAMPLE 50

* ------------------------------------------------------------------------------
* Switches, DAC in its reset state, top-plate loads
* ------------------------------------------------------------------------------

XSWP   INP TOPP SAMPLE VDD 0 sample_switch
XSWN   INN TOPN SAMPLE VDD 0 sample_switch

VLOW   CTL_LOW_SRC 0 0
RLOW   CTL_LOW_SRC CTL_LOW 50
VHIGH  CTL_HIGH_SRC 0 {vdd}
RHIGH  CTL_HIGH_SRC CTL_HIGH 50
XDAC   TOPP TOPN
+ CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW
+ CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW
+ CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW
+ CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW CTL_HIGH CTL_LOW
+ VREF 0 dac

* Route and comparator input gate on each top plate
CRTP   TOPP 0 20f
CRTN   TOPN 0 20f
XGP    0 TOPP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN    0 TOPN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Test current for the on-resistance sweep, off during the transient
ITEST  TOPP 0 dc 1u

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(INP) v(TOPP) v(TOPN) v(INP_SRC) v(INN_SRC)

* On-resistance from 0.45 to 1.35 V, 0.9 V included
dc VINP 0.45 1.35 0.025
let ron = (v(INP) - v(TOPP)) / 1u
let ron_kohm = vecmax(ron) / 1000
let ron_mid_kohm = ron[18] / 1000
echo "ron_kohm = $&ron_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"

* Tracking of a 0.12 V step on each pin, 250 ns after SAMPLE rises
alter ITEST dc = 0
tran 0.2n 552n 0 0.5n
let vtop = v(TOPP) - v(TOPN)
let vsrc = v(INP_SRC) - v(INN_SRC)
meas tran vtop_end find vtop at=550n
meas tran vsrc_end find vsrc at=550n
let track_err_mv = abs(vtop_end - vsrc_end) * 1000
echo "track_err_mv = $&track_err_mv"
.endc

.end
