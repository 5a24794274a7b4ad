* ------------------------------------------------------------------------------
* zero_switch.spice   top-plate zeroing switches to VREF
* ------------------------------------------------------------------------------

.subckt zero_switch TOPP TOPN ZERO VREF VDD VSS

* transmission gates, one a plate
* The NMOS are low threshold, because at 1.62 V and -40 C standard devices
* barely conduct at VREF. The PMOS are standard threshold: off, a PMOS has its
* gate only 0.27 V above a plate at 1.35 V when VDD is 1.62 V, and a
* low-threshold one leaked 1 LSB away in a quiet-mode hold with ff devices at
* 125 C. Off, the NMOS gates are at least 0.45 V below their sources.
XMNP   TOPP  ZERO    VREF  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP   TOPP  ZERO_B  VREF  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN   TOPN  ZERO    VREF  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN   TOPN  ZERO_B  VREF  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate to plate
* Its source is the lower plate, below VREF, so it keeps its drive at ss_cold
* where the gates to VREF fade.
XMD    TOPP  ZERO    TOPN  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58

* ZERO_B
XMIN   ZERO_B ZERO   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP   ZERO_B ZERO   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.244 as=0.244 pd=2.42 ps=2.42

.ends zero_switch
