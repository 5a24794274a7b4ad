* dac.sp   capacitor DAC kT/C, midscale mismatch and bit-8 settling
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

VDD    VDD 0 {vdd}
VREFS  VREF_SRC 0 0.9
RREF   VREF_SRC VREF 10
CREF   VREF 0 100n

VINP   INP_SRC 0 0.9
RINP   INP_SRC INP 1k
CINP   INP 0 2p
VINN   INN_SRC 0 0.9
RINN   INN_SRC INN 1k
CINN   INN 0 2p

* SAMPLE and ZERO are low at the operating point, so the AC analysis sees the
* held top plates. The transient idles in hold with the plates zeroed for
* 300 ns, which charges the boot capacitors, then tracks for 100 ns.
VSAMP  SAMPLE_SRC 0 dc 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
RSAMP  SAMPLE_SRC SAMPLE 50
VZERO  ZERO_SRC 0 dc 0 pwl(0 {vdd} 300n {vdd} 301n 0)
RZERO  ZERO_SRC ZERO 50

* Control waveforms. The STEP lines make the bit-8 step of a first decision
* with P higher at 450 ns. The MID lines complete pattern 512 at 700 ns, and
* every line takes its pattern-511 level at 900 ns.
VW1    W1 0 pwl(0 0 450n 0 451n {vdd} 900n {vdd} 901n 0)
RW1    W1 STEP_UP 50
VW2    W2 0 pwl(0 {vdd} 450n {vdd} 451n 0 900n 0 901n {vdd})
RW2    W2 STEP_DOWN 50
VW3    W3 0 pwl(0 0 900n 0 901n {vdd})
RW3    W3 LATE_UP 50
VW4    W4 0 pwl(0 {vdd} 900n {vdd} 901n 0)
RW4    W4 LATE_DOWN 50
VW5    W5 0 pwl(0 0 700n 0 701n {vdd} 900n {vdd} 901n 0)
RW5    W5 MID_UP 50
VW6    W6 0 pwl(0 {vdd} 700n {vdd} 701n 0 900n 0 901n {vdd})
RW6    W6 MID_DOWN 50

* Kelvin temperature as a node voltage, for kT/C
BTEMP  KELVIN 0 v={temper + 273.15}
RTEMP  KELVIN 0 1meg

* ------------------------------------------------------------------------------
* Control drivers, one standard cell and 10 fF of route per line
* ------------------------------------------------------------------------------

XBP16  STEP_UP   0 0 VDD VDD CTLP16  sky130_fd_sc_hd__buf_2
CRP16  CTLP16  0 10f
XBP15  LATE_DOWN 0 0 VDD VDD CTLP15  sky130_fd_sc_hd__buf_2
CRP15  CTLP15  0 10f
XBP14  LATE_UP   0 0 VDD VDD CTLP14  sky130_fd_sc_hd__buf_2
CRP14  CTLP14  0 10f
XBP13  MID_DOWN  0 0 VDD VDD CTLP13  sky130_fd_sc_hd__buf_2
CRP13  CTLP13  0 10f
XBP12  LATE_UP   0 0 VDD VDD CTLP12  sky130_fd_sc_hd__buf_2
CRP12  CTLP12  0 10f
XBP11  MID_DOWN  0 0 VDD VDD CTLP11  sky130_fd_sc_hd__buf_2
CRP11  CTLP11  0 10f
XBP10  LATE_UP   0 0 VDD VDD CTLP10  sky130_fd_sc_hd__buf_2
CRP10  CTLP10  0 10f
XBP9   MID_DOWN  0 0 VDD VDD CTLP9   sky130_fd_sc_hd__buf_2
CRP9   CTLP9   0 10f
XBP8   LATE_UP   0 0 VDD VDD CTLP8   sky130_fd_sc_hd__buf_2
CRP8   CTLP8   0 10f
XBP7   MID_DOWN  0 0 VDD VDD CTLP7   sky130_fd_sc_hd__buf_2
CRP7   CTLP7   0 10f
XBP6   LATE_UP   0 0 VDD VDD CTLP6   sky130_fd_sc_hd__buf_2
CRP6   CTLP6   0 10f
XBP5   MID_DOWN  0 0 VDD VDD CTLP5   sky130_fd_sc_hd__buf_2
CRP5   CTLP5   0 10f
XBP4   LATE_UP   0 0 VDD VDD CTLP4   sky130_fd_sc_hd__buf_2
CRP4   CTLP4   0 10f
XBP3   MID_DOWN  0 0 VDD VDD CTLP3   sky130_fd_sc_hd__buf_2
CRP3   CTLP3   0 10f
XBP2   LATE_UP   0 0 VDD VDD CTLP2   sky130_fd_sc_hd__buf_2
CRP2   CTLP2   0 10f
XBP1   MID_DOWN  0 0 VDD VDD CTLP1   sky130_fd_sc_hd__buf_2
CRP1   CTLP1   0 10f
XBP0   LATE_UP   0 0 VDD VDD CTLP0   sky130_fd_sc_hd__buf_2
CRP0   CTLP0   0 10f
XBN16  LATE_UP   0 0 VDD VDD CTLN16  sky130_fd_sc_hd__buf_2
CRN16  CTLN16  0 10f
XBN15  STEP_DOWN 0 0 VDD VDD CTLN15  sky130_fd_sc_hd__buf_2
CRN15  CTLN15  0 10f
XBN14  MID_UP    0 0 VDD VDD CTLN14  sky130_fd_sc_hd__buf_2
CRN14  CTLN14  0 10f
XBN13  LATE_DOWN 0 0 VDD VDD CTLN13  sky130_fd_sc_hd__buf_2
CRN13  CTLN13  0 10f
XBN12  MID_UP    0 0 VDD VDD CTLN12  sky130_fd_sc_hd__buf_2
CRN12  CTLN12  0 10f
XBN11  LATE_DOWN 0 0 VDD VDD CTLN11  sky130_fd_sc_hd__buf_2
CRN11  CTLN11  0 10f
XBN10  MID_UP    0 0 VDD VDD CTLN10  sky130_fd_sc_hd__buf_2
CRN10  CTLN10  0 10f
XBN9   LATE_DOWN 0 0 VDD VDD CTLN9   sky130_fd_sc_hd__buf_2
CRN9   CTLN9   0 10f
XBN8   MID_UP    0 0 VDD VDD CTLN8   sky130_fd_sc_hd__buf_2
CRN8   CTLN8   0 10f
XBN7   LATE_DOWN 0 0 VDD VDD CTLN7   sky130_fd_sc_hd__buf_2
CRN7   CTLN7   0 10f
XBN6   MID_UP    0 0 VDD VDD CTLN6   sky130_fd_sc_hd__buf_2
CRN6   CTLN6   0 10f
XBN5   LATE_DOWN 0 0 VDD VDD CTLN5   sky130_fd_sc_hd__buf_2
CRN5   CTLN5   0 10f
XBN4   MID_UP    0 0 VDD VDD CTLN4   sky130_fd_sc_hd__buf_2
CRN4   CTLN4   0 10f
XBN3   LATE_DOWN 0 0 VDD VDD CTLN3   sky130_fd_sc_hd__buf_2
CRN3   CTLN3   0 10f
XBN2   MID_UP    0 0 VDD VDD CTLN2   sky130_fd_sc_hd__buf_2
CRN2   CTLN2   0 10f
XBN1   LATE_DOWN 0 0 VDD VDD CTLN1   sky130_fd_sc_hd__buf_2
CRN1   CTLN1   0 10f
XBN0   MID_UP    0 0 VDD VDD CTLN0   sky130_fd_sc_hd__buf_2
CRN0   CTLN0   0 10f

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

XSWP   INP TOPP SAMPLE VDD 0 sample_switch
XSWN   INN TOPN SAMPLE VDD 0 sample_switch
XZERO  TOPP TOPN ZERO VREF VDD 0 zero_switch

XDAC   TOPP TOPN
+ CTLP16 CTLP15 CTLP14 CTLP13 CTLP12 CTLP11 CTLP10 CTLP9 CTLP8
+ CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0
+ CTLN16 CTLN15 CTLN14 CTLN13 CTLN12 CTLN11 CTLN10 CTLN9 CTLN8
+ CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0
+ VREF 0 dac

* Route and comparator input gate on each top plate
CRTP   TOPP 0 20f
CRTN   TOPN 0 20f
XGP    0 TOPP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN    0 TOPN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AC probes for the top-plate capacitance, open in the transient
IACP   TOPP 0 dc 0 ac 1
IACN   TOPN 0 dc 0 ac 1

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Top-plate capacitance per side and differential kT/C
save v(TOPP) v(TOPN) v(KELVIN)
op
let temperature = v(KELVIN)
set temperature = "$&temperature"
ac lin 1 1meg 1meg
let cp = abs(imag(1 / v(TOPP))) / (2 * pi * 1e6)
let cn = abs(imag(1 / v(TOPN))) / (2 * pi * 1e6)
let ktc_mv = 1000 * sqrt(1.380649e-23 * $temperature * (1 / cp + 1 / cn))
let ctop_p_pf = cp * 1e12
let ctop_n_pf = cn * 1e12
echo "ctop_p_pf = $&ctop_p_pf"
echo "ctop_n_pf = $&ctop_n_pf"
echo "ktc_mv = $&ktc_mv"

* Sampling, bit-8 step and the two midscale patterns
save v(TOPP) v(TOPN)
tran 0.1n 1100n 0 0.5n
let vd = v(TOPP) - v(TOPN)
let lsb = 2 * 0.9 / 1024
meas tran vd_hold find vd at=440n
meas tran vd_strobe find vd at=481.25n
meas tran vd_settled find vd at=690n
meas tran vd_512 find vd at=890n
meas tran vd_511 find vd at=1090n

* The strobe is 31.25 ns after the clock edge, taken as the start of the
* source edge ahead of the buffers. Register clock-to-output delay is not
* included.
let settle_lsb = abs(vd_strobe - vd_settled) / lsb
echo "settle_lsb = $&settle_lsb"

* Midscale DNL. The midscale threshold is the sampled input itself (the first
* decision switches nothing), so the width of code 512 is the step that
* pattern 512 makes from the held value, and that of code 511 the step of
* pattern 511.
let dnl_mid_lsb = -(vd_512 - vd_hold) / lsb - 1
let dnl_511_lsb = (vd_511 - vd_hold) / lsb - 1
echo "dnl_mid_lsb = $&dnl_mid_lsb"
echo "dnl_511_lsb = $&dnl_511_lsb"
.endc

.end
