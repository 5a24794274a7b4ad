// -----------------------------------------------------------------------------
// clock_gate.v   clock gate mapped to the kit's integrated cell
// -----------------------------------------------------------------------------

module clock_gate (input CLK, input ENABLE, output GCLK);
    sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
endmodule
