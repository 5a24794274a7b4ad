* ------------------------------------------------------------------------------
* zansar.spice   top level of the converter
* ------------------------------------------------------------------------------

.subckt zansar VINP VINN VREF IBIAS CLK START MODE RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 READY VDD VSS

* front end
xswitchp VINP TOPP SAMPLE VDD VSS sample_switch
xswitchn VINN TOPN SAMPLE VDD VSS sample_switch
xzero TOPP TOPN ZERO VREF VDD VSS zero_switch
xdac TOPP TOPN CTLP16 CTLP15 CTLP14 CTLP13 CTLP12 CTLP11 CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4
+ CTLP3 CTLP2 CTLP1 CTLP0 CTLN16 CTLN15 CTLN14 CTLN13 CTLN12 CTLN11 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6
+ CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 VREF VSS dac

* comparator and its bias
xbias IBIAS VBN VSS bias
xcomparator TOPP TOPN STROBE FAST VBN VREF DOUT DOUTB VDD VSS comparator

* controller
xlogic CLK RST_N START MODE DOUT SAMPLE ZERO STROBE FAST CTLP16 CTLP15 CTLP14 CTLP13 CTLP12 CTLP11
+ CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN16 CTLN15 CTLN14 CTLN13
+ CTLN12 CTLN11 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 D9 D8 D7 D6 D5 D4
+ D3 D2 D1 D0 READY VDD VSS sar_logic

* Estimated wire loads of the routes between blocks. Each block's own
* wiring is inside its netlist, so a drawn block replaces only its own.
ctopp  TOPP   VSS 20f
ctopn  TOPN   VSS 20f
csample SAMPLE VSS 10f
czero  ZERO   VSS 10f
cstrobe STROBE VSS 10f
cfast  FAST   VSS 10f
cdout  DOUT   VSS 10f
cvbn   VBN    VSS 10f
cctlp16 CTLP16 VSS 10f
cctlp15 CTLP15 VSS 10f
cctlp14 CTLP14 VSS 10f
cctlp13 CTLP13 VSS 10f
cctlp12 CTLP12 VSS 10f
cctlp11 CTLP11 VSS 10f
cctlp10 CTLP10 VSS 10f
cctlp9  CTLP9  VSS 10f
cctlp8  CTLP8  VSS 10f
cctlp7  CTLP7  VSS 10f
cctlp6  CTLP6  VSS 10f
cctlp5  CTLP5  VSS 10f
cctlp4  CTLP4  VSS 10f
cctlp3  CTLP3  VSS 10f
cctlp2  CTLP2  VSS 10f
cctlp1  CTLP1  VSS 10f
cctlp0  CTLP0  VSS 10f
cctln16 CTLN16 VSS 10f
cctln15 CTLN15 VSS 10f
cctln14 CTLN14 VSS 10f
cctln13 CTLN13 VSS 10f
cctln12 CTLN12 VSS 10f
cctln11 CTLN11 VSS 10f
cctln10 CTLN10 VSS 10f
cctln9  CTLN9  VSS 10f
cctln8  CTLN8  VSS 10f
cctln7  CTLN7  VSS 10f
cctln6  CTLN6  VSS 10f
cctln5  CTLN5  VSS 10f
cctln4  CTLN4  VSS 10f
cctln3  CTLN3  VSS 10f
cctln2  CTLN2  VSS 10f
cctln1  CTLN1  VSS 10f
cctln0  CTLN0  VSS 10f
.ends zansar
