zansar comparator input offset search
* ==============================================================================
* offset.sp   untrimmed offset of one mismatch sample
* ==============================================================================

* The offset is found by bisection on the differential input over +-30 mV,
* ten decisions a mode (0.06 mV resolution). Every decision is one transient
* from the operating point, so no decision is left in the latch.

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

VSTR   strs  0  PWL(0 0 20n 0 21n {vdd})
VFST   fsts  0  DC {vdd}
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
* Preamplifier load replica
* ------------------------------------------------------------------------------

* A second pair of PMOS loads with its own mismatch draw, at the loads' bias
* and drain voltage, and one input device at the pair's bias. The current
* difference of the loads over the input device's gm is one sample of the
* loads' share of the offset. The sizes must follow XMPL1, XMPL2 and XMPA1.
EPB    rpb   0     xcmp.pb   0  1
EPAP   rpd   0     xcmp.pap  0  1
EPCS   rps   0     xcmp.pcs  0  1
VRL1   rpd   rl1d  0
XRL1   rl1d  rpb   vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=2 nf=6
+      ad=1.74 as=2.32 pd=13.74 ps=18.32
VRL2   rpd   rl2d  0
XRL2   rl2d  rpb   vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=2 nf=6
+      ad=1.74 as=2.32 pd=13.74 ps=18.32
VRAD   rpd   rad   0
VRAG   rag   0     DC 0.9
XRA    rad   rag   rps  vss  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4
+      ad=2.32 as=3.48 pd=17.16 ps=25.74

.control
set num_threads=1
set numdgt=12
save v(dout) v(doutb) v(srcp) v(vddc) i(vrl1) i(vrl2) i(vrad)

op
let cmv = v(srcp)
let vddv = v(vddc)
set common = $&cmv
set supply = $&vddv

* loads' share, in fast mode at zero input
let load_delta = i(vrl1) - i(vrl2)
let ihigh = i(vrad)
set load_delta_text = $&load_delta
set ihigh_text = $&ihigh
let gate_low = cmv - 1m
set gate_low_text = $&gate_low
alter vrag dc = $gate_low_text
op
let gm_pair = ($ihigh_text - i(vrad))/1m
let vos_loads_mv = 1e3*$load_delta_text/gm_pair
echo "vos_loads_mv = $&vos_loads_mv"
destroy all

* the strobe rises at 20.5 ns, and the decision is read at the end of the
* evaluation half period of each mode
foreach fastlevel 1 0
  let fastv = $fastlevel*$supply
  set fast_text = $&fastv
  alter vfst dc = $fast_text
  if $fastlevel > 0
    set mode = fast
    set tstop = 51.75n
  else
    set mode = quiet
    set tstop = 145.5n
  end

  set low = -30m
  set high = 30m
  set count = 0
  while $count < 10
    let mid = ($low + $high)/2
    let vp = $common + mid/2
    let vn = $common - mid/2
    set mid_text = $&mid
    set plus_text = $&vp
    set minus_text = $&vn
    alter vinp dc = $plus_text
    alter vinn dc = $minus_text
    tran 50p $tstop
    let last = length(v(dout)) - 1
    let decision = v(dout)[last] - v(doutb)[last]
    if decision > 0
      set high = $mid_text
    else
      set low = $mid_text
    end
    let nextcount = $count + 1
    set count = $&nextcount
    destroy all
  end
  let vos = 1e3*($low + $high)/2
  echo "vos_{$mode}_mv = $&vos"
end
.endc

.end
