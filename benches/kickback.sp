* kickback: top-plate disturbance of a comparator decision on the DAC
* ------------------------------------------------------------------------------
* kickback.sp   comparator kickback onto the sampled DAC top plates
* ------------------------------------------------------------------------------

* Four copies of the front end, fast and quiet mode, each at 1 mV and at 90% of
* full scale. Each idles in hold with the plates zeroed until 200 ns, so the
* boot capacitors are charged, samples its input for four fast cycles, opens
* the switches at 450 ns and makes one decision from 500 ns. The figure is the peak change of the differential
* top-plate voltage from just before the strobe to 40 ns after it ends. The
* step still left at the end of that window is printed beside it.
.param vdd = 1.8

* ------------------------------------------------------------------------------
* Front end with the DAC held in its reset state
* ------------------------------------------------------------------------------

.subckt frontend INP_SRC INN_SRC SAMPLE ZERO STROBE FAST VREF TOPP TOPN VDD
rinp INP_SRC INP 1k
rinn INN_SRC INN 1k
cinp INP 0 2p
cinn INN 0 2p
xswitchp INP TOPP SAMPLE VDD 0 sample_switch
xswitchn INN TOPN SAMPLE VDD 0 sample_switch
xzero TOPP TOPN ZERO VREF VDD 0 zero_switch
xdac TOPP TOPN
+ CTLP16 CTLP15 CTLP14 CTLP13 CTLP12 CTLP11 CTLP10 CTLP9 CTLP8
+ CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0
+ CTLN16 CTLN15 CTLN14 CTLN13 CTLN12 CTLN11 CTLN10 CTLN9 CTLN8
+ CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0
+ VREF 0 dac
ibias VDD IBIAS 2u
rbias VDD IBIAS 10meg
cbias IBIAS 0 1p
xbias IBIAS VBN 0 bias
xcomparator TOPP TOPN STROBE FAST VBN VREF DOUT DOUTB VDD 0 comparator

* next stage and route estimates
xload DOUT 0 0 VDD VDD DOUT_LOAD sky130_fd_sc_hd__inv_1
cdout  DOUT  0 10f
cdoutb DOUTB 0 10f
ctopp TOPP 0 20f
ctopn TOPN 0 20f
cvbn  VBN  0 10f

* controls held in the reset state through 50 Ohm each
RCTLP16 0    CTLP16 50
RCTLP15 VDD  CTLP15 50
RCTLP14 0    CTLP14 50
RCTLP13 VDD  CTLP13 50
RCTLP12 0    CTLP12 50
RCTLP11 VDD  CTLP11 50
RCTLP10 0    CTLP10 50
RCTLP9  VDD  CTLP9  50
RCTLP8  0    CTLP8  50
RCTLP7  VDD  CTLP7  50
RCTLP6  0    CTLP6  50
RCTLP5  VDD  CTLP5  50
RCTLP4  0    CTLP4  50
RCTLP3  VDD  CTLP3  50
RCTLP2  0    CTLP2  50
RCTLP1  VDD  CTLP1  50
RCTLP0  0    CTLP0  50
RCTLN16 0    CTLN16 50
RCTLN15 VDD  CTLN15 50
RCTLN14 0    CTLN14 50
RCTLN13 VDD  CTLN13 50
RCTLN12 0    CTLN12 50
RCTLN11 VDD  CTLN11 50
RCTLN10 0    CTLN10 50
RCTLN9  VDD  CTLN9  50
RCTLN8  0    CTLN8  50
RCTLN7  VDD  CTLN7  50
RCTLN6  0    CTLN6  50
RCTLN5  VDD  CTLN5  50
RCTLN4  0    CTLN4  50
RCTLN3  VDD  CTLN3  50
RCTLN2  0    CTLN2  50
RCTLN1  VDD  CTLN1  50
RCTLN0  0    CTLN0  50
CCTLP16 CTLP16 0 10f
CCTLP15 CTLP15 0 10f
CCTLP14 CTLP14 0 10f
CCTLP13 CTLP13 0 10f
CCTLP12 CTLP12 0 10f
CCTLP11 CTLP11 0 10f
CCTLP10 CTLP10 0 10f
CCTLP9  CTLP9  0 10f
CCTLP8  CTLP8  0 10f
CCTLP7  CTLP7  0 10f
CCTLP6  CTLP6  0 10f
CCTLP5  CTLP5  0 10f
CCTLP4  CTLP4  0 10f
CCTLP3  CTLP3  0 10f
CCTLP2  CTLP2  0 10f
CCTLP1  CTLP1  0 10f
CCTLP0  CTLP0  0 10f
CCTLN16 CTLN16 0 10f
CCTLN15 CTLN15 0 10f
CCTLN14 CTLN14 0 10f
CCTLN13 CTLN13 0 10f
CCTLN12 CTLN12 0 10f
CCTLN11 CTLN11 0 10f
CCTLN10 CTLN10 0 10f
CCTLN9  CTLN9  0 10f
CCTLN8  CTLN8  0 10f
CCTLN7  CTLN7  0 10f
CCTLN6  CTLN6  0 10f
CCTLN5  CTLN5  0 10f
CCTLN4  CTLN4  0 10f
CCTLN3  CTLN3  0 10f
CCTLN2  CTLN2  0 10f
CCTLN1  CTLN1  0 10f
CCTLN0  CTLN0  0 10f
.ends frontend

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vref_src vref_src 0 0.9
rvref vref_src vref 10
cvref vref 0 100n

* inputs, 1 mV and 0.81 V differential around 0.9 V
vp1 p1 0 0.9005
vn1 n1 0 0.8995
vp9 p9 0 1.305
vn9 n9 0 0.495

* ZERO falls and SAMPLE rises at 200 ns, SAMPLE falls at 450 ns; STROBE
* opens at 500 ns for one half period
vzero zero_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vsample sample_src 0 pwl(0 0 200n 0 201n {vdd} 450n {vdd} 451n 0)
vstf strobe_fast_src  0 pwl(0 0 500n 0 501n {vdd} 531.25n {vdd} 532.25n 0)
vstq strobe_quiet_src 0 pwl(0 0 500n 0 501n {vdd} 625n {vdd} 626n 0)
rzero zero_src zero 50
rsample sample_src sample 50
rstf strobe_fast_src strobe_fast 50
rstq strobe_quiet_src strobe_quiet 50
rfast1 vdd fast_on 50
rfast0 0 fast_off 50

xf1 p1 n1 sample zero strobe_fast  fast_on  vref tpf1 tnf1 vdd frontend
xf9 p9 n9 sample zero strobe_fast  fast_on  vref tpf9 tnf9 vdd frontend
xq1 p1 n1 sample zero strobe_quiet fast_off vref tpq1 tnq1 vdd frontend
xq9 p9 n9 sample zero strobe_quiet fast_off vref tpq9 tnq9 vdd frontend

* differential top-plate voltages, for the measures only
bf1 df1 0 v=v(tpf1)-v(tnf1)
bf9 df9 0 v=v(tpf9)-v(tnf9)
bq1 dq1 0 v=v(tpq1)-v(tnq1)
bq9 dq9 0 v=v(tpq9)-v(tnq9)

.tran 0.1n 680n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.meas tran pref1 find v(df1) at=499n
.meas tran hif1  max  v(df1) from=499n to=572n
.meas tran lof1  min  v(df1) from=499n to=572n
.meas tran pref9 find v(df9) at=499n
.meas tran hif9  max  v(df9) from=499n to=572n
.meas tran lof9  min  v(df9) from=499n to=572n
.meas tran preq1 find v(dq1) at=499n
.meas tran hiq1  max  v(dq1) from=499n to=666n
.meas tran loq1  min  v(dq1) from=499n to=666n
.meas tran preq9 find v(dq9) at=499n
.meas tran hiq9  max  v(dq9) from=499n to=666n
.meas tran loq9  min  v(dq9) from=499n to=666n

.meas tran dv_fast_1mv_mv  param='1e3*max(hif1-pref1, pref1-lof1)'
.meas tran dv_fast_fs_mv   param='1e3*max(hif9-pref9, pref9-lof9)'
.meas tran dv_quiet_1mv_mv param='1e3*max(hiq1-preq1, preq1-loq1)'
.meas tran dv_quiet_fs_mv  param='1e3*max(hiq9-preq9, preq9-loq9)'
.meas tran dv_fast_mv  param='max(dv_fast_1mv_mv, dv_fast_fs_mv)'
.meas tran dv_quiet_mv param='max(dv_quiet_1mv_mv, dv_quiet_fs_mv)'

* step left 40 ns after the strobe falls
.meas tran endf1 find v(df1) at=572n
.meas tran endf9 find v(df9) at=572n
.meas tran endq1 find v(dq1) at=666n
.meas tran endq9 find v(dq9) at=666n
.meas tran step_fast_mv  param='1e3*max(abs(endf1-pref1), abs(endf9-pref9))'
.meas tran step_quiet_mv param='1e3*max(abs(endq1-preq1), abs(endq9-preq9))'

.control
set num_threads=1
save v(df1) v(df9) v(dq1) v(dq9)
run
* end here, or batch mode runs the analysis again
quit
.endc
.end
