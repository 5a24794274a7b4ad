// -----------------------------------------------------------------------------
// sar_logic.sv   SAR conversion controller
// -----------------------------------------------------------------------------

module sar_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        MODE,
    input  logic        DOUT,
    output logic        SAMPLE,
    output logic        ZERO,
    output logic        STROBE,
    output logic        FAST,
    output logic [16:0] CTLP,
    output logic [16:0] CTLN,
    output logic [9:0]  D,
    output logic        READY
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    // Its clock stops once the release has passed through, and runs again
    // from the next assertion of RST_N.
    logic [1:0] reset_pipe;
    logic       reset_n;
    logic       reset_clock;

    clock_gate reset_gate (.CLK, .ENABLE(!reset_pipe[1]), .GCLK(reset_clock));

    always_ff @(posedge reset_clock or negedge RST_N)
        if (!RST_N) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // -------------------------------------------------------------------------
    // Cycle counter
    // -------------------------------------------------------------------------

    // The counter rests at 15 when idle, so one test accepts START both when
    // idle and in the last cycle of a conversion.
    logic [3:0] cycle;
    logic       accept;

    assign accept = START && cycle == 4'd15;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)            cycle <= 4'd15;
        else if (accept)         cycle <= 4'd0;
        else if (cycle != 4'd15) cycle <= cycle + 4'd1;

    // -------------------------------------------------------------------------
    // Sampling, zeroing and strobe
    // -------------------------------------------------------------------------

    // Registered one cycle ahead of the cycle they belong to. Whether cycle 15
    // is followed by cycle 0 or by idle depends on START, so SAMPLE and ZERO
    // take accept as well as the count. Reset and idle hold the plates on
    // VREF with SAMPLE low, so no boosted switch gate floats between
    // conversions.
    logic strobe_enable;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            SAMPLE        <= 1'b0;
            ZERO          <= 1'b1;
            strobe_enable <= 1'b0;
        end else begin
            SAMPLE        <= accept || cycle <= 4'd2;
            ZERO          <= !accept && cycle >= 4'd13;
            strobe_enable <= cycle >= 4'd3 && cycle <= 4'd12;
        end

    // The enable only changes on the rising edge, while CLK already holds the
    // gate closed, so STROBE cannot glitch.
    assign STROBE = !CLK && strobe_enable;

    // -------------------------------------------------------------------------
    // Bit decisions
    // -------------------------------------------------------------------------

    // bit_high[k] and bit_low[k] record the decision that switched DAC bit k.
    // The rising edge that ends cycle 12 - k takes that decision, and the
    // edge that ends cycle 13 clears it. Each pair is clocked only on those
    // two edges, through its own clock gate, to save the clock power of the
    // other fourteen.
    logic [8:0] bit_high;
    logic [8:0] bit_low;
    logic [8:0] bit_clock;
    logic       clear;

    assign clear = cycle == 4'd13;

    for (genvar k = 0; k <= 8; k++) begin : bit_pair
        clock_gate gate (.CLK, .ENABLE(cycle == 4'(12 - k) || clear), .GCLK(bit_clock[k]));

        always_ff @(posedge bit_clock[k] or negedge reset_n)
            if (!reset_n) begin
                bit_high[k] <= 1'b0;
                bit_low[k]  <= 1'b0;
            end else begin
                bit_high[k] <= DOUT && !clear;
                bit_low[k]  <= !DOUT && !clear;
            end
    end

    // -------------------------------------------------------------------------
    // DAC controls
    // -------------------------------------------------------------------------

    // Half B of bit k on one side moves with half A of the other side, so it
    // is the complement of the opposite decision flag.
    always_comb begin
        CTLP[0] = bit_high[0];
        CTLN[0] = bit_low[0];
        for (int k = 1; k <= 8; k++) begin
            CTLP[2*k]     = bit_high[k];
            CTLP[2*k - 1] = !bit_low[k];
            CTLN[2*k]     = bit_low[k];
            CTLN[2*k - 1] = !bit_high[k];
        end
    end

    // -------------------------------------------------------------------------
    // Result and mode
    // -------------------------------------------------------------------------

    // D0 is still on DOUT when the DAC flags are cleared. The code register
    // is clocked on that edge alone, and READY and the mode on that edge and
    // the one that accepts START, which never coincide.
    logic result_clock;
    logic flag_clock;

    clock_gate result_gate (.CLK, .ENABLE(clear), .GCLK(result_clock));
    clock_gate flag_gate (.CLK, .ENABLE(clear || accept), .GCLK(flag_clock));

    always_ff @(posedge result_clock or negedge reset_n)
        if (!reset_n) D <= '0;
        else          D <= {bit_high, DOUT};

    always_ff @(posedge flag_clock or negedge reset_n)
        if (!reset_n) begin
            READY <= 1'b0;
            FAST  <= 1'b1;
        end else begin
            READY <= clear;
            if (accept) FAST <= !MODE;
        end

endmodule

// -----------------------------------------------------------------------------
// Clock gate
// -----------------------------------------------------------------------------

// Synthesis maps this to the kit's integrated clock gate (flow/clock_gate.v).
// The latch is open while CLK is low, so ENABLE is taken just before the
// rising edge and GCLK cannot glitch.
module clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    logic enabled;

    always_latch
        if (!CLK) enabled = ENABLE;

    assign GCLK = CLK && enabled;

endmodule
