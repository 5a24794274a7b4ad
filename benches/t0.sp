zansar comparator integration time against the t0 equation
* ==============================================================================
* t0.sp   simulated t0 over C_L |Vthp| / (Itail1 + Itail2)
* ==============================================================================

.param vcm = 0.9

* C_L is taken from the admittance of each output in reset. |Vthp| is the
* gate drive at which a replica of the latch PMOS carries 0.1 uA x W/L.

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

VINP   srcp  0  {vcm}
VINN   srcn  0  {vcm}
RINP   srcp  inp  1k
RINN   srcn  inn  1k
XCTP   inp   vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1
XCTN   inn   vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1

* ------------------------------------------------------------------------------
* Controller drive, kit buffers fed with 50 Ohm and 1 ns edges
* ------------------------------------------------------------------------------

* one fast strobe, then one quiet strobe
VSTR   strs  0  PWL(0 0 100n 0 101n {vdd} 131.25n {vdd} 132.25n 0
+                   250n 0 251n {vdd} 375n {vdd} 376n 0)
VFST   fsts  0  PWL(0 {vdd} 150n {vdd} 151n 0)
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

* ------------------------------------------------------------------------------
* Output capacitance probes, AC only
* ------------------------------------------------------------------------------

IACP   0  xcmp.outn  DC 0 AC 1
IACN   0  xcmp.outp  DC 0 AC 0
IACX   0  xcmp.xp    DC 0 AC 0

* ------------------------------------------------------------------------------
* Tail current replicas
* ------------------------------------------------------------------------------

* An extracted netlist renumbers its devices, so each tail current is read
* from a kit device of that tail's size, held at the tail's mean drain voltage
* over the t0 window in an operating point after the transient. The sizes
* must follow XMT1 and XMT2.
VRT1   rt1d  0     DC 0
VRT1G  rt1g  0     DC 0
XRT1   rt1d  rt1g  vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.7 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
VRT2   rt2d  0     DC 0
XRT2   rt2d  vbn   vss vss sky130_fd_pr__nfet_01v8 W=66 L=1 nf=12
+      ad=9.57 as=11.16 pd=69.48 ps=81.06

* ------------------------------------------------------------------------------
* Latch PMOS threshold
* ------------------------------------------------------------------------------

* replica of the latch PMOS, |Vthp| at 0.1 uA x W/L
XREP   vrep  vrep vddc vddc sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
IREP   vrep  0  {0.1u*3/1}

.control
set num_threads=1
set numdgt=12

* output capacitance in reset, Im(Y)/w at 100 MHz on each output alone
ac lin 1 100meg 100meg
let c_outn = imag(1/v(xcmp.outn))/(2*pi*100e6)
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let c_outp = imag(1/v(xcmp.outp))/(2*pi*100e6)
let c_load = ac1.c_outn + c_outp
set cl = $&c_load
alter iacn acmag = 0
alter iacx acmag = 1
ac lin 1 100meg 100meg
let c_x = imag(1/v(xcmp.xp))/(2*pi*100e6)
set cx = $&c_x

save v(strobe) v(vddc) v(vrep) v(xcmp.outp) v(xcmp.outn) v(xcmp.pap) v(xcmp.pan)
+    v(xcmp.cs) v(xcmp.sink) i(vrt1) i(vrt2)
tran 50p 400n
let vmid = 0.5*v(vddc)[0]
let vdrop = v(vddc) - 0.5*(v(xcmp.outp) + v(xcmp.outn))
let vthp = v(vddc) - v(vrep)
let margin = vdrop - vthp

* t0 runs from the strobe edge to the outputs' mean falling by |Vthp|
meas tran start_fast when v(strobe)=$&vmid rise=1 from=90n to=140n
meas tran end_fast when margin=0 rise=1 from=100n to=140n
meas tran vth_fast find vthp at=end_fast
meas tran start_quiet when v(strobe)=$&vmid rise=1 from=240n to=390n
meas tran end_quiet when margin=0 rise=1 from=250n to=390n
meas tran vth_quiet find vthp at=end_quiet

* tail drain voltages over each t0 window
meas tran cs_fast_v avg v(xcmp.cs) from=$&start_fast to=$&end_fast
meas tran sink_fast_v avg v(xcmp.sink) from=$&start_fast to=$&end_fast
meas tran cs_quiet_v avg v(xcmp.cs) from=$&start_quiet to=$&end_quiet

* dual-tail gates' common mode before the strobe, and its lowest point
let gate_cm = 0.5*(v(xcmp.pap) + v(xcmp.pan))
meas tran gate_cm_v find gate_cm at=99n
meas tran gate_low_fast_v min gate_cm from=$&start_fast to=$&end_fast
meas tran gate_low_quiet_v min gate_cm from=$&start_quiet to=$&end_quiet

* the operating points leave the transient plot, so carry the values as strings
let t0_fast = end_fast - start_fast
let t0_quiet = end_quiet - start_quiet
let vddv = v(vddc)[0]
set supply = $&vddv
set t0_fast_text = $&t0_fast
set t0_quiet_text = $&t0_quiet
set vth_fast_text = $&vth_fast
set vth_quiet_text = $&vth_quiet
set cs_fast = $&cs_fast_v
set sink_fast = $&sink_fast_v
set cs_quiet = $&cs_quiet_v

* tail currents, clocked tail switched on
alter vrt1g dc = $supply
alter vrt1 dc = $cs_fast
alter vrt2 dc = $sink_fast
op
let i1 = -i(vrt1)
let i2 = -i(vrt2)
set i1_fast_text = $&i1
set i2_fast_text = $&i2
alter vrt1 dc = $cs_quiet
op
let i1_quiet = -i(vrt1)

let i1_fast = $i1_fast_text
let i2_fast = $i2_fast_text
let ratio_fast = $t0_fast_text*(i1_fast + i2_fast)/($cl*$vth_fast_text)
let ratio_quiet = $t0_quiet_text*i1_quiet/($cl*$vth_quiet_text)

let c_load_ff = 1e15*$cl
let c_x_ff = 1e15*$cx
let t0_fast_ns = 1e9*$t0_fast_text
let t0_quiet_ns = 1e9*$t0_quiet_text
let itail_fast_ua = 1e6*(i1_fast + i2_fast)
let itail_quiet_ua = 1e6*i1_quiet
print c_load_ff c_x_ff t0_fast_ns t0_quiet_ns itail_fast_ua itail_quiet_ua
print ratio_fast ratio_quiet
.endc

.end
