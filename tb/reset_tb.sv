// -----------------------------------------------------------------------------
// reset_tb.sv   unknown controller outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        START;
    logic        MODE;
    logic        DOUT;
    wire         SAMPLE;
    wire         ZERO;
    wire         STROBE;
    wire         FAST;
    wire  [16:0] CTLP;
    wire  [16:0] CTLN;
    wire  [9:0]  D;
    wire         READY;

    sar_logic dut (.*);

    localparam realtime HALF_PERIOD = 31.25;

    always #(HALF_PERIOD) CLK = !CLK;

    // -------------------------------------------------------------------------
    // Unknown output count
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int checks          = 0;
    int reports         = 0;
    int seed            = 20261;

    task automatic count_unknown(input string phase);
        logic [48:0] outputs = {SAMPLE, ZERO, STROBE, FAST, CTLP, CTLN, D, READY};
        int found = 0;
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) found++;
        checks++;
        if (found > 0) begin
            reports++;
            if (reports <= 20)
                $display("%t %s: %0d unknown: SAMPLE %b ZERO %b STROBE %b FAST %b CTLP %b CTLN %b D %b READY %b",
                         $realtime, phase, found, SAMPLE, ZERO, STROBE, FAST, CTLP, CTLN, D, READY);
            unknown_outputs += found;
        end
    endtask

    // -------------------------------------------------------------------------
    // Input drive
    // -------------------------------------------------------------------------

    // One of 0, 1, X and Z
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic random_bit();
        return $unsigned($random(seed)) % 2;
    endfunction

    task automatic scramble_inputs();
        START = any_level();
        MODE  = any_level();
        DOUT  = any_level();
    endtask

    // Checks in the middle of each half period, counting from a falling edge
    task automatic run_half_periods(input int count, input string phase, input bit scramble);
        repeat (count) begin
            #(HALF_PERIOD / 2.0);
            count_unknown(phase);
            if (scramble) scramble_inputs();
            #(HALF_PERIOD / 2.0);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 2, " ns", 12);

        // Unknown inputs and reset before the first assertion
        RST_N = 1'bx;
        scramble_inputs();
        repeat (3) begin
            @(negedge CLK);
            scramble_inputs();
        end

        for (int episode = 0; episode < 2; episode++) begin

            // Asserted between edges, with the inputs still scrambled
            #(0.3 * HALF_PERIOD);
            RST_N = 1'b0;
            #(0.5 * HALF_PERIOD);
            count_unknown("at assertion");
            @(negedge CLK);
            run_half_periods(8, "during reset", 1'b1);

            // Released between edges; an idle START keeps the counter at rest
            // while MODE and DOUT stay scrambled.
            #(0.4 * HALF_PERIOD);
            RST_N = 1'b1;
            START = 1'b0;
            @(negedge CLK);
            repeat (12) begin
                MODE = any_level();
                DOUT = any_level();
                run_half_periods(1, "after release", 1'b0);
            end

            // One conversion on known but random inputs, stopped halfway the
            // first time round by the next assertion
            START = 1'b1;
            MODE  = random_bit();
            DOUT  = random_bit();
            @(negedge CLK);
            START = 1'b0;
            repeat (episode == 0 ? 8 : 20) begin
                DOUT = random_bit();
                run_half_periods(2, "conversion", 1'b0);
            end
            if (episode == 0) scramble_inputs();
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs == 0) $display("PASS");
        else                      $display("FAIL");
        $finish;
    end

endmodule
