// -----------------------------------------------------------------------------
// sar_logic_tb.sv   self-checking testbench of the SAR controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_tb;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic        CLK   = 1'b0;
    logic        RST_N;
    logic        START = 1'b0;
    logic        MODE  = 1'b0;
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

    realtime half_period = 31.25;

    always #(half_period) CLK = !CLK;

    // -------------------------------------------------------------------------
    // Ideal split DAC and comparator
    // -------------------------------------------------------------------------

    localparam real VREF = 0.9;
    localparam real VCM  = 0.9;
    localparam real LSB  = 2.0 * VREF / 1024.0;

    real vin = 0.0;
    real sampled_p, sampled_n;
    real bottom_p, bottom_n;

    // Sum of unit weight times bottom-plate voltage on one side (512 units)
    function automatic real bottom_charge(input logic [16:0] ctl);
        real charge = ctl[0] ? 0.0 : VREF;
        for (int k = 1; k <= 8; k++) begin
            charge += (ctl[2*k]     ? 0.0 : VREF) * 2.0 ** (k - 1);
            charge += (ctl[2*k - 1] ? 0.0 : VREF) * 2.0 ** (k - 1);
        end
        return charge;
    endfunction

    function automatic real top_p();
        return sampled_p + (bottom_charge(CTLP) - bottom_p) / 512.0;
    endfunction

    function automatic real top_n();
        return sampled_n + (bottom_charge(CTLN) - bottom_n) / 512.0;
    endfunction

    always @(negedge SAMPLE) begin
        sampled_p = VCM + vin / 2.0;
        sampled_n = VCM - vin / 2.0;
        bottom_p  = bottom_charge(CTLP);
        bottom_n  = bottom_charge(CTLN);
    end

    // The comparator latch powers up unknown, so DOUT stays X until the
    // first decision.
    logic decisions [10];
    int   strobes = 0;

    always @(posedge STROBE) begin
        logic decision;
        decision = top_p() > top_n();
        if (strobes < 10) decisions[strobes] = decision;
        strobes++;
        DOUT <= #2 decision;
    end

    // -------------------------------------------------------------------------
    // Reference model of the schedule
    // -------------------------------------------------------------------------

    int         failures        = 0;
    int         unknown_outputs = 0;
    int         cycle           = -1;      // -1 while idle
    int         synchroniser    = 0;
    int         conversions     = 0;
    logic       fast_expected   = 1'b1;
    logic       ready_expected  = 1'b0;
    logic [9:0] code_expected   = '0;
    logic       result [10];

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %t cycle %0d: %s", $realtime, cycle, message);
    endtask

    function automatic logic [33:0] controls_expected();
        logic [16:0] p = '0;
        logic [16:0] n = '0;
        for (int k = 1; k <= 8; k++) begin
            p[2*k - 1] = 1'b1;
            n[2*k - 1] = 1'b1;
        end
        if (cycle >= 5 && cycle <= 13)
            for (int step = 5; step <= cycle; step++) begin
                int k = 13 - step;
                if (k == 0) begin
                    if (decisions[step - 5]) p[0] = 1'b1;
                    else                     n[0] = 1'b1;
                end else if (decisions[step - 5]) begin
                    p[2*k]     = 1'b1;
                    n[2*k - 1] = 1'b0;
                end else begin
                    n[2*k]     = 1'b1;
                    p[2*k - 1] = 1'b0;
                end
            end
        return {p, n};
    endfunction

    always @(negedge RST_N) begin
        cycle          = -1;
        synchroniser   = 0;
        fast_expected  = 1'b1;
        ready_expected = 1'b0;
        code_expected  = '0;
    end

    always @(posedge CLK) begin
        if (!RST_N) begin
            synchroniser = 0;
        end else if (synchroniser < 2) begin
            synchroniser++;
        end else if (START && (cycle == -1 || cycle == 15)) begin
            cycle          = 0;
            strobes        = 0;
            fast_expected  = !MODE;
            ready_expected = 1'b0;
        end else if (cycle >= 0) begin
            cycle = cycle == 15 ? -1 : cycle + 1;
            if (cycle == 14) begin
                for (int bit_index = 0; bit_index < 10; bit_index++)
                    code_expected[9 - bit_index] = decisions[bit_index];
                ready_expected = 1'b1;
                conversions++;
                if (strobes != 10)
                    fail($sformatf("%0d strobes in a conversion", strobes));
            end
        end
    end

    // -------------------------------------------------------------------------
    // Output checks, in the middle of each half period
    // -------------------------------------------------------------------------

    logic checking = 1'b0;

    task automatic check_outputs(input logic strobe_expected);
        logic sample_expected = cycle >= 0 && cycle <= 3;
        logic zero_expected   = cycle == -1 || cycle >= 14;
        if (^{SAMPLE, ZERO, STROBE, FAST, CTLP, CTLN, D, READY} === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output: SAMPLE %b ZERO %b STROBE %b FAST %b CTLP %b CTLN %b D %b READY %b",
                           SAMPLE, ZERO, STROBE, FAST, CTLP, CTLN, D, READY));
        end
        if (SAMPLE !== sample_expected)
            fail($sformatf("SAMPLE %b, expected %b", SAMPLE, sample_expected));
        if (ZERO !== zero_expected)
            fail($sformatf("ZERO %b, expected %b", ZERO, zero_expected));
        if (SAMPLE !== 1'b0 && ZERO !== 1'b0)
            fail("SAMPLE and ZERO both on");
        if (STROBE !== strobe_expected)
            fail($sformatf("STROBE %b, expected %b", STROBE, strobe_expected));
        if (FAST !== fast_expected)
            fail($sformatf("FAST %b, expected %b", FAST, fast_expected));
        if ({CTLP, CTLN} !== controls_expected())
            fail($sformatf("CTLP %b CTLN %b, expected %b", CTLP, CTLN, controls_expected()));
        if (READY !== ready_expected)
            fail($sformatf("READY %b, expected %b", READY, ready_expected));
        if (D !== code_expected)
            fail($sformatf("D %0d, expected %0d", D, code_expected));
    endtask

    always @(posedge CLK) if (checking) begin
        #(half_period / 2.0);
        check_outputs(1'b0);
    end

    always @(negedge CLK) if (checking) begin
        #(half_period / 2.0);
        check_outputs(cycle >= 4 && cycle <= 13);
    end

    // A strobe must open only in a low half of cycles 4 to 13
    always @(posedge STROBE)
        if (checking && (CLK !== 1'b0 || cycle < 4 || cycle > 13))
            fail("STROBE opened outside a decision");

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    function automatic int ideal_code(input real differential);
        int code = $floor((differential + VREF) / LSB);
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    function automatic real code_centre(input int code);
        return (code + 0.5) * LSB - VREF;
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge CLK);
    endtask

    // Start from idle on the next rising edge and wait for READY
    task automatic convert(input real differential, input logic mode);
        while (cycle != -1) @(negedge CLK);
        vin   = differential;
        MODE  = mode;
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait_cycles(14);
        check_code(differential);
    endtask

    task automatic check_code(input real differential);
        if (D !== 10'(ideal_code(differential)))
            fail($sformatf("input %.5f V gave code %0d, expected %0d",
                           differential, D, ideal_code(differential)));
    endtask

    int codes [12] = '{0, 1, 100, 255, 256, 511, 512, 513, 700, 767, 1022, 1023};

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("build/sar_logic_tb.vcd");
            $dumpvars(0, sar_logic_tb);
        end

        $timeformat(-9, 2, " ns", 12);

        // Reset, then idle
        RST_N = 1'b0;
        #5 checking = 1'b1;
        check_outputs(1'b0);
        wait_cycles(3);
        RST_N = 1'b1;
        wait_cycles(4);

        // Codes over the full range, both modes
        foreach (codes[index]) begin
            convert(code_centre(codes[index]), index % 2);
            wait_cycles(2);
        end
        convert(-1.2, 1'b0);
        wait_cycles(2);
        convert(1.2, 1'b0);
        wait_cycles(2);

        // START during a conversion is ignored
        vin   = code_centre(300);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        for (int busy_cycle = 1; busy_cycle <= 14; busy_cycle++) begin
            if (busy_cycle % 3 == 1) START = 1'b1;
            if (busy_cycle == 5) vin = code_centre(900);
            @(negedge CLK);
            START = 1'b0;
        end
        check_code(code_centre(300));

        // START in cycle 15 starts the next conversion at once
        @(negedge CLK);
        START = 1'b1;
        MODE  = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait_cycles(14);
        check_code(code_centre(900));
        wait_cycles(3);

        // Held START gives back-to-back conversions, MODE is latched at START
        START = 1'b1;
        for (int index = 0; index < 4; index++) begin
            vin  = code_centre(codes[(5 * index + 3) % 12]);
            MODE = index[0];
            wait_cycles(3);
            MODE = !index[0];
            wait_cycles(12);
            check_code(code_centre(codes[(5 * index + 3) % 12]));
            if (cycle != 14) fail("held START did not give back-to-back conversions");
            wait_cycles(1);
        end
        START = 1'b0;
        wait_cycles(18);

        // Quiet mode on a 4 MHz clock
        @(posedge CLK);
        half_period = 125.0;
        @(negedge CLK);
        convert(code_centre(345), 1'b1);
        convert(code_centre(678), 1'b1);
        wait_cycles(2);
        @(posedge CLK);
        half_period = 31.25;

        // Asynchronous reset in the middle of a conversion
        wait_cycles(2);
        vin   = code_centre(42);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait_cycles(7);
        #7 RST_N = 1'b0;
        #3 check_outputs(1'b0);
        wait_cycles(2);
        RST_N = 1'b1;
        START = 1'b1;
        wait_cycles(2);
        START = 1'b0;
        wait_cycles(3);
        convert(code_centre(42), 1'b0);
        wait_cycles(4);

        checking = 1'b0;
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && conversions == 23) $display("PASS");
        else $fatal(1, "FAIL");
        $finish;
    end

endmodule
