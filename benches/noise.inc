* ------------------------------------------------------------------------------
* noise.inc   noise bench of the comparator, after its bias
* ------------------------------------------------------------------------------

VREFS  vrefs 0      0.9
RREF   vrefs vref   10
CREF   vref  0      100n

* ------------------------------------------------------------------------------
* Top plates, 4.7 pF a side behind 1 kOhm
* ------------------------------------------------------------------------------

* the plates float during a decision, so the feed resistors are noiseless
VINP   srcp  0  {vcm}
VINN   srcn  0  {vcm}
RINP   srcp  topp  1k  noisy=0
RINN   srcn  topn  1k  noisy=0
XCTP   topp  vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1
XCTN   topn  vss  sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1

* noise input, between the plate and the gate
VAC    topp  inp  DC 0 AC 1
VDC    topn  inn  DC 0

* ------------------------------------------------------------------------------
* Controller drive, kit buffers fed with 50 Ohm and 1 ns edges
* ------------------------------------------------------------------------------

* one fast strobe, then one quiet strobe; the series sources hold STROBE
* high and set FAST for the operating point of the noise analysis
VSTR   strs  0     PWL(0 0 100n 0 101n {vdd} 131.25n {vdd} 132.25n 0
+                      250n 0 251n {vdd} 375n {vdd} 376n 0)
VSTROP strs2 strs  DC 0
VFST   fsts  0     PWL(0 {vdd} 150n {vdd} 151n 0)
VFSTOP fsts2 fsts  DC 0
RSTR   strs2 strd    50
RFST   fsts2 fstd    50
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
* Output hold for the noise analysis, open in transient
* ------------------------------------------------------------------------------

* the noise output is the difference of the two hold currents through 1 Ohm
VHOLD  hold  0     DC {vdd}
RHOLDP hold  xcmp.outn  1e9  noisy=0
RHOLDN hold  xcmp.outp  1e9  noisy=0

* ------------------------------------------------------------------------------
* Poly resistor alone, for its noise against an ideal resistor
* ------------------------------------------------------------------------------

* one segment of the preamplifier load, fed 1 uA to read its resistance
VRPOLY rpa   0     DC 0 AC 1
XRPOLY rpa   rpb   vss  sky130_fd_pr__res_high_po_0p35 l=11.7
IRPOLY 0     rpb   1u
VRIDL  ria   0     DC 0 AC 1
RIDEAL ria   rib   10k
IRIDL  0     rib   1u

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
save v(strobe) v(vddc) v(vrep) v(xcmp.outp) v(xcmp.outn)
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
let t0_fast = end_fast - start_fast
let t0_quiet = end_quiet - start_quiet
let f_fast = 1/(2*t0_fast)
let f_quiet = 1/(2*t0_quiet)
let hold_fast = v(vddc)[0] - 0.5*vth_fast
let hold_quiet = v(vddc)[0] - 0.5*vth_quiet
let vddv = v(vddc)[0]
let vddneg = -vddv
let t0_fast_ns = 1e9*t0_fast
let t0_quiet_ns = 1e9*t0_quiet
print t0_fast_ns t0_quiet_ns

* the noise runs leave the transient plot, so carry the values as strings
set band_quiet = $&f_quiet
set band_fast = $&f_fast
set level_quiet = $&hold_quiet
set level_fast = $&hold_fast
set supply = $&vddv
set supply_neg = $&vddneg

* strobe high, outputs held halfway to |Vthp|
alter vstrop dc = $supply
alter rholdp = 1
alter rholdn = 1

* the noise plots are empty under a save list
delete all

* quiet mode, FAST pulled to 0 by its series source
alter vhold dc = $level_quiet
alter vfstop dc = $supply_neg

* preamplifier gain and gain-bandwidth at the quiet operating point
op
let rpoly = v(rpb)/1u
set rpoly_text = $&rpoly
ac dec 40 1meg 100g
let pgain = abs(v(xcmp.pap) - v(xcmp.pan))
meas ac pa_gain find pgain at=1meg
let pa_level = pa_gain/sqrt(2)
meas ac pa_pole when pgain=$&pa_level fall=1
let gbw_ghz = 1e-9*pa_gain*pa_pole
let band_quiet_ghz = 1e-9*$band_quiet
let gbw_over_band = gbw_ghz/band_quiet_ghz
print gbw_ghz band_quiet_ghz gbw_over_band

* the kit's poly resistor must make the thermal noise of its resistance
alter rideal = $rpoly_text
noise v(rpb) vrpoly dec 2 1k 10k
set poly_total = $&onoise_total
noise v(rib) vridl dec 2 1k 10k
let res_noise_ratio = $poly_total/onoise_total
print res_noise_ratio

noise v(xcmp.outn,xcmp.outp) vac dec 20 1k $band_quiet
let vn_quiet_mv = 1e3*inoise_total
echo "vn_quiet_mv = $&vn_quiet_mv"

* fast mode
alter vhold dc = $level_fast
alter vfstop dc = 0
noise v(xcmp.outn,xcmp.outp) vac dec 20 1k $band_fast
let vn_fast_mv = 1e3*inoise_total
echo "vn_fast_mv = $&vn_fast_mv"
.endc
