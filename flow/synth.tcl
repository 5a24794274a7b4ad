# ------------------------------------------------------------------------------
# synth.tcl   synthesis of sar_logic to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell    sky130_fd_sc_hd

# Cells that are not meant for logic mapping
set dont_use {}
foreach pattern {*probe* *lpflow* *clkdly* *dlygate* *dlymetal* *dlxt* *sdf* *einv* *ebuf*} {
    lappend dont_use -dont_use $pattern
}

# ------------------------------------------------------------------------------
# Read and map
# ------------------------------------------------------------------------------

read_liberty -lib -ignore_miss_dir $liberty
read_slang rtl/sar_logic.sv --top sar_logic --blackboxed-module clock_gate
hierarchy -check -top sar_logic
techmap -map flow/clock_gate.v
synth -top sar_logic -flatten
opt_clean -purge

dfflibmap -liberty $liberty {*}$dont_use
# A delay target makes abc split high-fanout nets and size their drivers.
abc -liberty $liberty {*}$dont_use -D 62500 -constr flow/abc.constr
opt_clean -purge

setundef -zero
hilomap -singleton -hicell ${cell}__conb_1 HI -locell ${cell}__conb_1 LO

# ------------------------------------------------------------------------------
# Drive strength
# ------------------------------------------------------------------------------

# Each DAC control drives a bottom-plate driver of up to a few tens of fF
# plus its route, so the cells on those lines are taken one size up.
select -set dac_lines o:CTLP o:CTLN
select -set dac_drivers @dac_lines %ci1:+\[Q,Y\] c:* %i
foreach {from to} [list ${cell}__dfrtp_1 ${cell}__dfrtp_2 ${cell}__inv_1 ${cell}__inv_2 \
                        ${cell}__clkinv_1 ${cell}__inv_2] {
    chtype -map $from $to @dac_drivers
}
select -clear

# STROBE drives the comparator tails. SAMPLE and ZERO see only a few local
# gates in the switches, so their flops keep the smallest size.
chtype -map ${cell}__nor2b_1 ${cell}__nor2b_2 o:STROBE %ci1:+\[Y\] c:* %i

# The synchroniser output drives every reset pin
chtype -map ${cell}__dfrtp_1 ${cell}__dfrtp_4 w:reset_n %ci1:+\[Q\] c:* %i

# Half B of each bit is the complement of the flop that drives half A on the
# other side. That flop and inverter become one flop with a Q_N output, so
# both lines switch together.
extract -map flow/dac_pair.v
techmap -D DAC_PAIR_MAP -map flow/dac_pair.v

opt_clean -purge
check -assert
tee -o build/sar_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/sar_logic.v
