* ------------------------------------------------------------------------------
* frontend.inc   sampling switches, DAC, bias and comparator together
* ------------------------------------------------------------------------------

* Set by the deck that includes it: the input sources inp_src and inn_src,
* sample_src, zero_src, and one source a control line, ctlp16_src to
* ctln0_src. STROBE
* stays low and FAST high, so the comparator loads the plates as it does
* between decisions.

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------

vdd      vdd      0 {vdd}
vref_src vref_src 0 0.9
rvref    vref_src vref 10
cvref    vref     0 100n

ibias vdd   ibias 2u
rbias vdd   ibias 10meg
cbias ibias 0     1p

rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp     0   2p
cinn inn     0   2p

rsample sample_src sample 50
rzero   zero_src   zero   50
rstrobe 0          strobe 50
rfast   vdd        fast   50

rctlp16 ctlp16_src ctlp16 50
rctlp15 ctlp15_src ctlp15 50
rctlp14 ctlp14_src ctlp14 50
rctlp13 ctlp13_src ctlp13 50
rctlp12 ctlp12_src ctlp12 50
rctlp11 ctlp11_src ctlp11 50
rctlp10 ctlp10_src ctlp10 50
rctlp9  ctlp9_src  ctlp9  50
rctlp8  ctlp8_src  ctlp8  50
rctlp7  ctlp7_src  ctlp7  50
rctlp6  ctlp6_src  ctlp6  50
rctlp5  ctlp5_src  ctlp5  50
rctlp4  ctlp4_src  ctlp4  50
rctlp3  ctlp3_src  ctlp3  50
rctlp2  ctlp2_src  ctlp2  50
rctlp1  ctlp1_src  ctlp1  50
rctlp0  ctlp0_src  ctlp0  50
rctln16 ctln16_src ctln16 50
rctln15 ctln15_src ctln15 50
rctln14 ctln14_src ctln14 50
rctln13 ctln13_src ctln13 50
rctln12 ctln12_src ctln12 50
rctln11 ctln11_src ctln11 50
rctln10 ctln10_src ctln10 50
rctln9  ctln9_src  ctln9  50
rctln8  ctln8_src  ctln8  50
rctln7  ctln7_src  ctln7  50
rctln6  ctln6_src  ctln6  50
rctln5  ctln5_src  ctln5  50
rctln4  ctln4_src  ctln4  50
rctln3  ctln3_src  ctln3  50
rctln2  ctln2_src  ctln2  50
rctln1  ctln1_src  ctln1  50
rctln0  ctln0_src  ctln0  50

* ------------------------------------------------------------------------------
* Front end, wired as in the top level
* ------------------------------------------------------------------------------

xswitchp inp topp sample vdd 0 sample_switch
xswitchn inn topn sample vdd 0 sample_switch
xzero    topp topn zero vref vdd 0 zero_switch
xdac topp topn ctlp16 ctlp15 ctlp14 ctlp13 ctlp12 ctlp11 ctlp10 ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4
+ ctlp3 ctlp2 ctlp1 ctlp0 ctln16 ctln15 ctln14 ctln13 ctln12 ctln11 ctln10 ctln9 ctln8 ctln7 ctln6
+ ctln5 ctln4 ctln3 ctln2 ctln1 ctln0 vref 0 dac
xbias ibias vbn 0 bias
xcomparator topp topn strobe fast vbn vref dout doutb vdd 0 comparator
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
cdoutb doutb 0 10f

* route estimates of the top level
ctopp   topp   0 20f
ctopn   topn   0 20f
csample sample 0 10f
czero   zero   0 10f
cstrobe strobe 0 10f
cfast   fast   0 10f
cdout   dout   0 10f
cvbn    vbn    0 10f
cctlp16 ctlp16 0 10f
cctlp15 ctlp15 0 10f
cctlp14 ctlp14 0 10f
cctlp13 ctlp13 0 10f
cctlp12 ctlp12 0 10f
cctlp11 ctlp11 0 10f
cctlp10 ctlp10 0 10f
cctlp9  ctlp9  0 10f
cctlp8  ctlp8  0 10f
cctlp7  ctlp7  0 10f
cctlp6  ctlp6  0 10f
cctlp5  ctlp5  0 10f
cctlp4  ctlp4  0 10f
cctlp3  ctlp3  0 10f
cctlp2  ctlp2  0 10f
cctlp1  ctlp1  0 10f
cctlp0  ctlp0  0 10f
cctln16 ctln16 0 10f
cctln15 ctln15 0 10f
cctln14 ctln14 0 10f
cctln13 ctln13 0 10f
cctln12 ctln12 0 10f
cctln11 ctln11 0 10f
cctln10 ctln10 0 10f
cctln9  ctln9  0 10f
cctln8  ctln8  0 10f
cctln7  ctln7  0 10f
cctln6  ctln6  0 10f
cctln5  ctln5  0 10f
cctln4  ctln4  0 10f
cctln3  ctln3  0 10f
cctln2  ctln2  0 10f
cctln1  ctln1  0 10f
cctln0  ctln0  0 10f
