// -----------------------------------------------------------------------------
// routed_cells.v   routed-style netlist with physical cells
// -----------------------------------------------------------------------------

module sar_logic (CLK,
    DOUT,
    SAMPLE);
 input CLK;
 input DOUT;
 output SAMPLE;

 wire net1;

 sky130_fd_sc_hd__inv_2 _101_ (.A(DOUT),
    .Y(net1));
 sky130_fd_sc_hd__diode_2 ANTENNA__101__A (.DIODE(DOUT));
 sky130_fd_sc_hd__dfrtp_1 _102_ (.CLK(CLK),
    .D(net1),
    .RESET_B(DOUT),
    .Q(SAMPLE));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_12 ();
 sky130_fd_sc_hd__decap_8 FILLER_0_20 ();
 sky130_ef_sc_hd__decap_12 FILLER_1_0 ();
endmodule
