* ------------------------------------------------------------------------------
* zero_switch.spice   top-plate zeroing switches to VREF
* ------------------------------------------------------------------------------

.subckt zero_switch TOPP TOPN ZERO VREF VDD VSS

* transmission gates, one a plate
* Low threshold, because at 1.62 V and -40 C standard devices barely conduct
* at VREF and left a plate 0.19 V short after two cycles. Off, each gate is at
* least 0.45 V (NMOS) or 0.27 V (PMOS) beyond its source, since the plates
* stay within 0.45 V of VREF. 2 um keeps the junctions on each plate near
* 2 fF.
XMNP   TOPP  ZERO    VREF  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP   TOPP  ZERO_B  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN   TOPN  ZERO    VREF  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN   TOPN  ZERO_B  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ZERO_B
XMIN   ZERO_B ZERO   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP   ZERO_B ZERO   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.244 as=0.244 pd=2.42 ps=2.42

.ends zero_switch
