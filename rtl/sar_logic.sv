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

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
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
    // Sampling, zeroing, strobe and mode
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
            FAST          <= 1'b1;
        end else begin
            SAMPLE        <= accept || cycle <= 4'd2;
            ZERO          <= !accept && cycle >= 4'd13;
            strobe_enable <= cycle >= 4'd3 && cycle <= 4'd12;
            if (accept) FAST <= !MODE;
        end

    // The enable only changes on the rising edge, while CLK already holds the
    // gate closed, so STROBE cannot glitch.
    assign STROBE = !CLK && strobe_enable;

    // -------------------------------------------------------------------------
    // Bit decisions
    // -------------------------------------------------------------------------

    // bit_high[k] and bit_low[k] record the decision that switched DAC bit k.
    // The rising edge that ends cycle 12 - k takes that decision.
    logic [8:0] bit_high;
    logic [8:0] bit_low;
    logic [8:0] pick;
    logic       clear;

    always_comb
        for (int k = 0; k <= 8; k++)
            pick[k] = cycle == 4'(12 - k);

    assign clear = cycle == 4'd13;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            bit_high <= '0;
            bit_low  <= '0;
        end else begin
            for (int k = 0; k <= 8; k++)
                if (pick[k] || clear) begin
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
    // Result
    // -------------------------------------------------------------------------

    // D0 is still on DOUT when the DAC flags are cleared
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            D     <= '0;
            READY <= 1'b0;
        end else if (clear) begin
            D     <= {bit_high, DOUT};
            READY <= 1'b1;
        end else if (accept) begin
            READY <= 1'b0;
        end

endmodule
