* ------------------------------------------------------------------------------
* sample_switch.spice   bootstrapped top-plate sampling switch
* ------------------------------------------------------------------------------

.subckt sample_switch IN OUT SAMPLE VDD VSS

* main switch
* Standard threshold, so it leaks little in hold at ff_hot. W/L of 5 gives at
* most 2.5 kOhm over 0.45 V to 1.35 V (ss_hot), so the source and switch stay
* within 5 kOhm with margin while its drain on OUT stays small.
XMS    IN    BOOT_GATE  OUT   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+      ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* boot capacitor, 1.0 pF to 1.3 pF over the corners
* The gate node holds about 11 fF of gates, junctions and overlaps. The
* capacitor is also sized for the charge that the slow gate edge and the
* first nanoseconds of sampling take from it, which leaves Vgs at 0.93 VDD or
* more at ff_hot.
XCB    CAP_TOP CAP_BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* ------------------------------------------------------------------------------
* Hold: capacitor charged to VDD, gate discharged
* ------------------------------------------------------------------------------

* charge device, on while the gate is low, n-well on the boosted node
* Strong enough to hold the top plate at VDD while the bottom plate is kicked
* at the start of sampling, and to refill it faster than the bottom plate
* falls in hold.
XMCH   CAP_TOP BOOT_GATE VDD  CAP_TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate discharge stack, upper gate at VDD
* The upper device is low-threshold and wide, so it conducts while the stack
* node is still high and the gate follows the node down without the boosted
* voltage across it at ss_cold. The lower device is 0.84 um by 0.3 um, and
* DISCHARGE rises over about 2 ns, so the node falls no faster than the gate.
XMD1   BOOT_GATE VDD      STACK  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2   STACK  DISCHARGE   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
+      ad=0.244 as=0.244 pd=2.42 ps=2.42

* holds the stack node at VDD while sampling
* Without it the upper device's leakage at ff_hot lifts the node above VDD.
XMDK   STACK  DISCHARGE   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom-plate discharge, on only once the delayed SAMPLE has fallen
* The bottom plate floats down with the top plate once the gate is low, so this
* device only clears what is left, slower than the charge device refills the
* top plate.
XMB    CAP_BOTTOM BOTTOM_ON VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Sampling: capacitor between input and gate
* ------------------------------------------------------------------------------

* bottom plate to the input, 1 um for the charge drawn at the start of sampling
XMBI   CAP_BOTTOM BOOT_GATE IN    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitor top to gate, n-well on the boosted node at the resistor
* Short, so its gate charge costs little boost.
XMP    BOOT_GATE CONNECT  GATE_FEED GATE_FEED sky130_fd_pr__pfet_01v8 w=0.42 l=1
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate feed resistor, about 190 kOhm
* With the gate node it sets a rising edge of 3 ns or slower, and it limits
* the current that the connecting device draws from the capacitor while the
* stack discharges the gate. It sits on the capacitor side, where the fall of
* CONNECT cannot kick it below VSS.
XRF    CAP_TOP GATE_FEED VSS sky130_fd_pr__res_high_po_0p35 l=180

* gate of the connecting device, an inverter of the delayed SAMPLE between
* VDD and the bottom plate, held at the input by the boosted gate
* CONNECT stays at the bottom plate for the delay after SAMPLE falls, so the
* connecting device keeps the feed node at the falling gate and nothing on the
* boosted side is left far above it.
XMNU   CONNECT DELAYED  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK    CONNECT DELAYED  CAP_BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN    CONNECT BOOT_GATE CAP_BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Local logic
* ------------------------------------------------------------------------------

* delayed SAMPLE, a starved inverter on a MIM load and a second inverter
* The rising SAMPLE is delayed 1 ns to 3 ns and the falling one several times
* longer, past the fall of the gate at every corner.
XMD1N  DELAY_B SAMPLE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1P  DELAY_B SAMPLE  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD    DELAY_B VSS     sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XMD2N  DELAYED DELAY_B VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P  DELAYED DELAY_B VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.244 as=0.244 pd=2.42 ps=2.42

* BOTTOM_ON, DELAYED inverted
* The bottom plate is released only once CONNECT has been pulled to it, so
* CONNECT's charge goes to VSS and does not lift the capacitor.
XMBN   BOTTOM_ON DELAYED VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP   BOTTOM_ON DELAYED VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.244 as=0.244 pd=2.42 ps=2.42

* DISCHARGE = NAND(SAMPLE, DELAYED)
* The stack lets go of the gate only once DELAYED has risen, so CONNECT's fall
* is taken by the stack and does not kick the gate below VSS. Weak pull-ups on
* a MIM load make DISCHARGE rise over about 2 ns, so the stack node falls no
* faster than the gate can follow through the upper device.
XMSA   DISCHARGE DELAYED NAND_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+      ad=0.244 as=0.244 pd=2.42 ps=2.42
XMSB   NAND_MID  SAMPLE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+      ad=0.244 as=0.244 pd=2.42 ps=2.42
XMSC   DISCHARGE SAMPLE  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD   DISCHARGE DELAYED VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+      ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS    DISCHARGE VSS     sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.ends sample_switch
