* ==============================================================================
* comparator.spice   dual-tail StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator INP INN STROBE FAST VBN DOUT DOUTB VDD VSS

* ------------------------------------------------------------------------------
* Input pair and tails
* ------------------------------------------------------------------------------

* input pair, drains XP and XN
* low threshold so that the tails keep some drain voltage at ss_cold,
* 4.8 um2 a device, since the pair sets most of the offset
XMINP  XP    INP    CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=12 L=0.4 nf=4
+      ad=1.74 as=2.61 pd=13.16 ps=19.74
XMINN  XN    INN    CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=12 L=0.4 nf=4
+      ad=1.74 as=2.61 pd=13.16 ps=19.74

* clocked tail, input dependent
* long and narrow, in triode it sets the quiet-mode current (17 to 30 uA)
XMT1   CS    STROBE VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-current tail, switch over a 30:1 mirror of the bias diode
XMS2   CS    EN2    SINK   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2   SINK  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=60 L=1 nf=12
+      ad=8.7 as=10.15 pd=63.5 ps=74.1

* ------------------------------------------------------------------------------
* Common-source charge dump
* ------------------------------------------------------------------------------

* CS floats up to about one threshold below the higher input in reset. DUMP
* is emptied in reset and shares that charge at the strobe, so the tails
* spend their charge on the outputs and t0 follows C_L |Vthp| / Itail.
XMDS   CS    STROBE DUMP   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDR   DUMP  STROBEB VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XCDMP  DUMP  VSS    sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1

XMSI1  STROBEB STROBE VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI2  STROBEB STROBE VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Kickback compensation
* ------------------------------------------------------------------------------

* Copies of the input devices with source and drain on STROBE. Each gives its
* input the channel charge that the pair takes from it when XP, XN and CS fall
* to VSS at the end of a decision, so the two cancel on each top plate.
XMKP   STROBE INP   STROBE VSS  sky130_fd_pr__nfet_01v8_lvt W=12 L=0.4 nf=4
+      ad=1.74 as=2.61 pd=13.16 ps=19.74
XMKN   STROBE INN   STROBE VSS  sky130_fd_pr__nfet_01v8_lvt W=12 L=0.4 nf=4
+      ad=1.74 as=2.61 pd=13.16 ps=19.74

* ------------------------------------------------------------------------------
* Latch and output reset
* ------------------------------------------------------------------------------

* latch NMOS, low threshold and longer than minimum for headroom at ss_cold
XMLNP  OUTN  OUTP   XP     VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLNN  OUTP  OUTN   XN     VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1
+      ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch PMOS, low threshold
* L of 1 um raises |Vthp| at ff_hot (0.19 V against 0.07 V at 0.35 um),
* which lengthens t0 where the noise is worst
XMLPP  OUTN  OUTP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLPN  OUTP  OUTN   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1
+      ad=0.87 as=0.87 pd=6.58 ps=6.58

* output-only reset, XP and XN are left to float
XMRP   OUTN  STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN   OUTP  STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* output loads, 5 um by 5 um MIM, about 55 fF each
XCLP   OUTN  VSS    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCLN   OUTP  VSS    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* ------------------------------------------------------------------------------
* Second-tail enable, STROBE and FAST
* ------------------------------------------------------------------------------

XMEA1  EN2B  STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEA2  EN2B  FAST   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEA3  EN2B  STROBE EAS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEA4  EAS   FAST   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42

XMEI1  EN2   EN2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEI2  EN2   EN2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

* Both buffers start every decision in the same state, so the load on OUTP
* and OUTN does not depend on the previous decision. A NAND input straight on
* the outputs gave a few mV of hysteresis.
XMBN1  OBN   OUTN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN2  OBN   OUTN   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN3  SETB  OBN    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.49 as=0.49 pd=3.94 ps=3.94
XMBN4  SETB  OBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26

XMBP1  OBP   OUTP   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2  OBP   OUTP   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP3  RSTB  OBP    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.49 as=0.49 pd=3.94 ps=3.94
XMBP4  RSTB  OBP    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------

* DOUT = NAND(SETB, DOUTB)
XMSA1  DOUT  SETB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSA2  DOUT  DOUTB  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSA3  DOUT  SETB   SAS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSA4  SAS   DOUTB  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26

* DOUTB = NAND(RSTB, DOUT)
XMSB1  DOUTB RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB2  DOUTB DOUT   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB3  DOUTB RSTB   SBS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB4  SBS   DOUT   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWXP   XP    VSS  2f
CWXN   XN    VSS  2f
CWCS   CS    VSS  2f
CWSK   SINK  VSS  2f
CWON   OUTN  VSS  2f
CWOP   OUTP  VSS  2f
CWEB   EN2B  VSS  2f
CWEN   EN2   VSS  2f
CWEA   EAS   VSS  2f
CWBN   OBN   VSS  2f
CWBP   OBP   VSS  2f
CWST   SETB  VSS  2f
CWRS   RSTB  VSS  2f
CWSA   SAS   VSS  2f
CWSB   SBS   VSS  2f
CWDP   DUMP  VSS  2f
CWSI   STROBEB VSS 2f

.ends comparator
