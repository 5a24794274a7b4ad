* ==============================================================================
* bias.spice   tail-current mirror reference
* ==============================================================================

.subckt bias IBIAS VBN VSS

* diode, 1/30 of the comparator's second tail
* long channel for mirror matching and a low overdrive at 2 uA
XMD    IBIAS VBN   VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate strap from drain to VBN, metal 1
RLINK  IBIAS VBN   sky130_fd_pr__res_generic_m1 W=0.5 L=2

* decoupling, about 0.8 pF
* holds VBN against the strobe kick through the tail's gate overlap
XCDEC  VBN VSS     sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

.ends bias
