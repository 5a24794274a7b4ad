* ==============================================================================
* comparator.spice   preamplifier, dual-tail StrongARM and SR latch
* ==============================================================================

.subckt comparator INP INN STROBE FAST VBN VREF DOUT DOUTB VDD VSS

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* static pair on the top plates, drains PAN and PAP
* 8 um2 a device for offset. Near weak inversion at 12 uA for gm, and
* moderate inversion at ss_cold holds the gain inside 4 to 8 over the corners
XMPA1  PAN   INP    PCS    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4
+      ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPA2  PAP   INN    PCS    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4
+      ad=2.32 as=3.48 pd=17.16 ps=25.74

* tail, twelve fingers of the bias diode's size, 24 uA
* Every VBN mirror of the preamplifier is built of 2 um by 1 um fingers like
* the diode, since narrower or wider fingers shift its ratio by up to 15%.
XMPT   PCS   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=24 L=1 nf=12
+      ad=3.48 as=4.06 pd=27.48 ps=32.06

* holds the common source when one side is in triode at full scale, where
* the strobe's kick on PAN would reach INP through the whole channel
XCPCS  PCS   VSS    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* neutralisation, source and drain shorted, overlaps to the other output
* Standard threshold, so it stays off with 0.4 V across it at full scale.
* It cancels a quarter of the pair's overlap, since a full one (8 um) doubles
* the spike at 90% of full scale while the 1 mV spike stays under 0.03 mV.
XMNP   PAP   INP    PAP    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
+      ad=0.29 as=0.58 pd=2.58 ps=5.16
XMNN   PAN   INN    PAN    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
+      ad=0.29 as=0.58 pd=2.58 ps=5.16

* PMOS current sources, 12 uA each, long and in strong inversion, so that
* their mismatch is referred to the input by a small gm_p/gm_n
* six 2 um fingers against the diode's two, as three times its current
XMPL1  PAN   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=12 L=2 nf=6
+      ad=1.74 as=2.32 pd=13.74 ps=18.32
XMPL2  PAP   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=12 L=2 nf=6
+      ad=1.74 as=2.32 pd=13.74 ps=18.32

* bias of the loads, one finger of the loads' size on one of the diode's
* 2 uA, the least that keeps every finger alike. PB's noise is common to
* both loads, so the branch's current does not set the preamplifier's noise.
XMPB   PB    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBN  PB    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain and common mode, 2 x 11.7 um of p+ poly to VREF a side, 25 kOhm
* The load currents cancel the half tails, so the outputs sit near VREF.
XRP1   PAP   RPM    VSS  sky130_fd_pr__res_high_po_0p35 l=11.7
XRP2   RPM   VREF   VSS  sky130_fd_pr__res_high_po_0p35 l=11.7
XRN1   PAN   RNM    VSS  sky130_fd_pr__res_high_po_0p35 l=11.7
XRN2   RNM   VREF   VSS  sky130_fd_pr__res_high_po_0p35 l=11.7

* ------------------------------------------------------------------------------
* Input pair and tails
* ------------------------------------------------------------------------------

* input pair, drains XP and XN
* Low threshold and short, so that the tails keep some drain voltage at
* ss_cold. Small, since its offset is divided by the preamplifier's gain, its
* gate charge dips PAP and PAN at each strobe, and its gates load the
* preamplifier.
XMINP  XP    PAP    CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=3 L=0.25 nf=2
+      ad=0.435 as=0.87 pd=3.58 ps=7.16
XMINN  XN    PAN    CS     VSS  sky130_fd_pr__nfet_01v8_lvt W=3 L=0.25 nf=2
+      ad=0.435 as=0.87 pd=3.58 ps=7.16

* clocked tail, input dependent
* long and narrow, in triode it sets the quiet-mode current (9 to 16 uA)
* Its length sets t0 at ff_hot, where 1/(2 t0) must stay under a third of the
* preamplifier's gain-bandwidth, against delay_quiet at ss_hot.
XMT1   CS    STROBE VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1.7 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-current tail, 33:1 mirror of the bias diode
* STROBE and FAST each switch it directly, in series, because a gate between
* them delayed the tail by up to half of t0 at ff_hot once drawn.
XMS2   CS    STROBE SINKF  VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2   SINKF FAST   SINK   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2   SINK  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=66 L=1 nf=12
+      ad=9.57 as=11.16 pd=69.48 ps=81.06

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
XCDMP  DUMP  VSS    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

XMSI1  STROBEB STROBE VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI2  STROBEB STROBE VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* Output buffers
* ------------------------------------------------------------------------------

* Both buffers start every decision in the same state, so the load on OUTP
* and OUTN does not depend on the previous decision. A NAND input straight on
* the outputs gave a few mV of hysteresis. Twice the first build's widths,
* for the drawn wiring on OBN, OBP, SETB, RSTB and DOUT.
XMBN1  OBN   OUTN   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMBN2  OBN   OUTN   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN3  SETB  OBN    VDD    VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
+      ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMBN4  SETB  OBN    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XMBP1  OBP   OUTP   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMBP2  OBP   OUTP   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP3  RSTB  OBP    VDD    VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
+      ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMBP4  RSTB  OBP    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------

* DOUT = NAND(SETB, DOUTB)
XMSA1  DOUT  SETB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSA2  DOUT  DOUTB  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSA3  DOUT  SETB   SAS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSA4  SAS   DOUTB  VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* DOUTB = NAND(RSTB, DOUT)
XMSB1  DOUTB RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSB2  DOUTB DOUT   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSB3  DOUTB RSTB   SBS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSB4  SBS   DOUT   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends comparator
