// -----------------------------------------------------------------------------
// dac_pair.v   flop and inverter pair on the DAC lines
// -----------------------------------------------------------------------------

`ifdef DAC_PAIR_MAP
module dac_pair (input CLK, input D, input RESET_B, output Q, output QB);
    sky130_fd_sc_hd__dfrbp_2 _TECHMAP_REPLACE_ (
        .CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(QB));
endmodule
`else
module dac_pair (input CLK, input D, input RESET_B, output Q, output QB);
    sky130_fd_sc_hd__dfrtp_2 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
    sky130_fd_sc_hd__inv_2 inverter (.A(Q), .Y(QB));
endmodule
`endif
