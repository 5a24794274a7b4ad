// -----------------------------------------------------------------------------
// model_tb.sv   back-to-back conversions of the model from a file
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       MODE  = 1'b0;
    real        VINP  = 0.9;
    real        VINN  = 0.9;
    wire  [9:0] D;
    wire        READY;

    zansar_model dut (.*);

    // -------------------------------------------------------------------------
    // Options
    // -------------------------------------------------------------------------

    string  inputs_name = "inputs.txt";
    string  codes_name  = "codes.txt";
    real    period_ns   = 62.5;
    integer quiet       = 0;

    initial begin
        void'($value$plusargs("inputs=%s", inputs_name));
        void'($value$plusargs("codes=%s", codes_name));
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("quiet=%d", quiet));
        MODE = quiet != 0;
    end

    always #(period_ns / 2.0) CLK = !CLK;

    // -------------------------------------------------------------------------
    // Inputs, one differential voltage a conversion
    // -------------------------------------------------------------------------

    real    inputs [$];
    integer taken = 0;

    task automatic set_input(input real volts);
        VINP = 0.9 + volts / 2.0;
        VINN = 0.9 - volts / 2.0;
    endtask

    initial begin : read_inputs
        integer file, status;
        real    volts;
        file = $fopen(inputs_name, "r");
        if (file == 0) begin
            $display("ERROR: cannot open %s", inputs_name);
            $finish(1);
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", volts);
            if (status == 1) inputs.push_back(volts);
            else if (!$feof(file)) begin
                $display("ERROR: %s holds a line that is not a number", inputs_name);
                $finish(1);
            end
        end
        $fclose(file);
        if (inputs.size() == 0) begin
            $display("ERROR: %s holds no input", inputs_name);
            $finish(1);
        end
        set_input(inputs[0]);
    end

    // The next input is applied when tracking starts, so every sample is taken
    // four cycles after its input step. Only edges between 0 and 1 count,
    // because SAMPLE leaves X for either level in reset, as the controller
    // idles tracking or holding.
    logic sample_level = 1'bx;

    always @(dut.SAMPLE) begin
        if (sample_level === 1'b1 && dut.SAMPLE === 1'b0) taken++;
        if (sample_level === 1'b0 && dut.SAMPLE === 1'b1 && taken > 0 && taken < inputs.size())
            set_input(inputs[taken]);
        sample_level = dut.SAMPLE;
    end

    // -------------------------------------------------------------------------
    // Conversions, START held
    // -------------------------------------------------------------------------

    integer codes_file;
    integer count = 0;

    initial begin
        codes_file = $fopen(codes_name, "w");
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);
        START = 1'b1;
    end

    // stop at twice the time the conversions need, 16 clock periods each
    initial begin : watchdog
        #1;
        #(period_ns * 32 * (inputs.size() + 4));
        $display("ERROR: %0d of %0d conversions within the time limit", count, inputs.size());
        $finish;
    end

    always @(posedge READY) begin
        $fdisplay(codes_file, "%0d", D);
        count++;
        if (count == inputs.size()) begin
            $fclose(codes_file);
            $display("DONE %0d conversions", count);
            $finish;
        end
    end

endmodule
