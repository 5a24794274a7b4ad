* ------------------------------------------------------------------------------
* sample_switch.spice   top-plate sampling transmission gate
* ------------------------------------------------------------------------------

.subckt sample_switch IN OUT SAMPLE VDD VSS

* Pass devices. Both are sized for 0.9 V at 1.62 V and -40 C, where body
* effect leaves the NMOS little overdrive and the PMOS is nearly off. The NMOS
* is kept at L = 0.5 um for its W/L of 30, and the PMOS carries the top of the
* input range, where the NMOS fades.
XMN   IN  SAMPLE   OUT VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
+     ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP   IN  SAMPLE_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
+     ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS gate inverter
XMNI  SAMPLE_B SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI  SAMPLE_B SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sample_switch
