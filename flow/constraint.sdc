# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of sar_logic
# ------------------------------------------------------------------------------

# Fast mode at 16 MHz binds. Quiet mode runs the same logic at 4 MHz.
set period 62.5

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports CLK]

# The flow and the flow bench set clock_tree_built once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The bench drives every input through 50 Ohm with 1 ns ramps (0.6 ns from 20%
# to 80%).
set_input_transition 0.6 [get_ports {CLK START MODE RST_N}]

# START, MODE and RST_N move on the falling edge and settle within the 1 ns
# ramp. A minimum of 0 also covers a host that launches them on the rising
# edge.
set bench_inputs [get_ports {START MODE RST_N}]
set_input_delay -clock clk -max [expr {$period / 2 + 1.0}] $bench_inputs
set_input_delay -clock clk -min 0.0                       $bench_inputs

# DOUT comes from the comparator's NAND SR latch. After the falling edge,
# STROBE rises within 2 ns (see Outputs), the comparator decides within 5 ns
# at 1 mV in fast mode and the latch adds at most 1 ns. The latch holds DOUT
# while CLK is high, so it never moves before the falling edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_2 -pin Y [get_ports DOUT]
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports DOUT]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports DOUT]

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# Gate capacitance at 8.3 fF/um2 plus overlap, and 10 fF of route on each
# line. The bit-8 driver pair (10 x 0.35 um PMOS, 2 x 0.15 um NMOS) sets every
# CTL line. SAMPLE reaches only the local gates that drive each bootstrapped
# switch, about 20 fF a side, and ZERO the zeroing switch, about 2 fF a side.
# STROBE carries the comparator's tail, dump and reset gates and its local
# inverter, FAST one 4 x 0.15 um tail switch. D and READY see the bench's 10 fF.
set_load 0.050 [get_ports {CTLP[*] CTLN[*]}]
set_load 0.050 [get_ports SAMPLE]
set_load 0.014 [get_ports ZERO]
set_load 0.030 [get_ports STROBE]
set_load 0.020 [get_ports FAST]
set_load 0.010 [get_ports {D[*] READY}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The analog controls switch on the rising edge and must settle early in the
# high half. Within 5 ns the DAC keeps 26 ns of its 31.25 ns to settle before
# the strobe, about one of its time constants less than the dac bench gives it
# at ss_cold, and SAMPLE opens the switches 26 ns ahead of the first decision.
# ZERO takes the same budget, so it lets go of the plates early in cycle 0.
set analog_controls [get_ports {CTLP[*] CTLN[*] SAMPLE ZERO FAST}]
set_output_delay -clock clk -max [expr {$period - 5.0}] $analog_controls
set_output_delay -clock clk -min 0.0                    $analog_controls

# STROBE is CLK gated by strobe_enable. The enable changes on the rising edge
# and must pass the gate before CLK falls, so that STROBE cannot glitch.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports STROBE]

# CLK reaches STROBE through the gate as data. Both strobe edges must follow
# the clock edges within 2 ns, as the DOUT budget assumes.
set_max_delay 2.0 -from [get_ports CLK] -to [get_ports STROBE]

# The host reads D and READY from the falling edge on
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {D[*] READY}]
set_output_delay -clock clk -min 0.0                  [get_ports {D[*] READY}]
