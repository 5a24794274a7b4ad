zansar comparator delay testbench
* ==============================================================================
* delay.sp   strobe to decision at 1 mV overdrive
* ==============================================================================

.param vcm = 0.9
.param overdrive = 1m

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

VREFS  vrefs 0      0.9
RREF   vrefs vref   10
CREF   vref  0      100n

* ------------------------------------------------------------------------------
* Top plates, 4.7 pF a side behind 1 kOhm
* ------------------------------------------------------------------------------

* the sign of the input alternates so that DOUT toggles on every strobe
VINP   srcp  0  PWL(0 {vcm-overdrive/2} 140n {vcm-overdrive/2} 141n {vcm+overdrive/2} 200n {vcm+overdrive/2} 201n {vcm-overdrive/2}
+                   290n {vcm-overdrive/2} 291n {vcm+overdrive/2} 540n {vcm+overdrive/2} 541n {vcm-overdrive/2})
VINN   srcn  0  PWL(0 {vcm+overdrive/2} 140n {vcm+overdrive/2} 141n {vcm-overdrive/2} 200n {vcm-overdrive/2} 201n {vcm+overdrive/2}
+                   290n {vcm+overdrive/2} 291n {vcm-overdrive/2} 540n {vcm-overdrive/2} 541n {vcm+overdrive/2})
RINP   srcp  inp  1k
RINN   srcn  inn  1k
XCTP   inp   vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1
XCTN   inn   vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1

* ------------------------------------------------------------------------------
* Controller drive, kit buffers fed with 50 Ohm and 1 ns edges
* ------------------------------------------------------------------------------

* fast mode: three strobes of 31.25 ns at 16 MHz
* quiet mode: two strobes of 125 ns at 4 MHz
VSTR   strs  0  PWL(0 0 100n 0 101n {vdd} 131.25n {vdd} 132.25n 0
+                   162.5n 0 163.5n {vdd} 193.75n {vdd} 194.75n 0
+                   225n 0 226n {vdd} 256.25n {vdd} 257.25n 0
+                   375n 0 376n {vdd} 500n {vdd} 501n 0
+                   625n 0 626n {vdd} 750n {vdd} 751n 0)
VFST   fsts  0  PWL(0 {vdd} 270n {vdd} 271n 0)
RSTR   strs  strd    50
RFST   fsts  fstd    50
XDSTR  strd  vss vss vddd vddd strobe sky130_fd_sc_hd__buf_4
XDFST  fstd  vss vss vddd vddd fast   sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XCMP   inp inn strobe fast vbn vref dout doutb vddc vss comparator

XLDP   dout  vss vss vddd vddd ldp  sky130_fd_sc_hd__inv_1
XLDN   doutb vss vss vddd vddd ldn  sky130_fd_sc_hd__inv_1
CDP    dout  vss  10f
CDN    doutb vss  10f

.control
set num_threads=1
set numdgt=12
save v(strobe) v(dout) v(vddc) i(vddc) v(xcmp.pap) v(xcmp.pan) v(xcmp.cs)
tran 50p 800n
let vmid = 0.5*v(vddc)[0]

* the first strobe sets DOUT low, and every later one toggles it
meas tran rise_fast when v(dout)=$&vmid rise=1 from=162n to=194n
meas tran fall_fast when v(dout)=$&vmid fall=1 from=225n to=257n
meas tran strobe_rise_fast when v(strobe)=$&vmid rise=1 from=162n to=194n
meas tran strobe_fall_fast when v(strobe)=$&vmid rise=1 from=225n to=257n
meas tran rise_quiet when v(dout)=$&vmid rise=1 from=375n to=501n
meas tran fall_quiet when v(dout)=$&vmid fall=1 from=625n to=751n
meas tran strobe_rise_quiet when v(strobe)=$&vmid rise=1 from=375n to=501n
meas tran strobe_fall_quiet when v(strobe)=$&vmid rise=1 from=625n to=751n

* dual-tail gates' common mode before the strobes, and the common source
* over the first nanoseconds of a fast and a quiet decision
let gate_cm = 0.5*(v(xcmp.pap) + v(xcmp.pan))
meas tran gate_cm_v find gate_cm at=160n
meas tran cs_fast_v avg v(xcmp.cs) from=$&strobe_rise_fast to=$&rise_fast
meas tran cs_quiet_v avg v(xcmp.cs) from=$&strobe_rise_quiet to=$&rise_quiet

let td_fast_ns = 1e9*max(rise_fast - strobe_rise_fast, fall_fast - strobe_fall_fast)
let td_quiet_ns = 1e9*max(rise_quiet - strobe_rise_quiet, fall_quiet - strobe_fall_quiet)
print td_fast_ns td_quiet_ns

* comparator supply power at 1 MS/s, drivers and loads excluded (VDDD)
* Three fast periods from 100 ns give the charge of one decision, and the idle
* current before them covers the six other cycles of a conversion.
meas tran charge_three integ i(vddc) from=100n to=287.5n
meas tran idle_current avg i(vddc) from=60n to=95n
let p_fast_uw = -1e6*v(vddc)[0]*(10*charge_three/3 + idle_current*(1u - 10*62.5n))/1u
print p_fast_uw
.endc

.end
