// -----------------------------------------------------------------------------
// zansar_model.sv   real-number model of the converter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zansar_frontend (
    input  real         VINP,
    input  real         VINN,
    input  logic        SAMPLE,
    input  logic        STROBE,
    input  logic        FAST,
    input  logic [16:0] CTLP,
    input  logic [16:0] CTLN,
    output logic        DOUT
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TWO_PI    = 6.283185307179586;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Every parameter is a plusarg (+name=value). Without any, the front end is
    // ideal: sampling gain 1, no offset, exact DAC with the nominal unit counts,
    // no top-plate parasitic, no noise, no mismatch and a zero decision time, so
    // the controller's search gives code = floor(512 + (VINP - VINN) / LSB),
    // clipped to 0..1023, with LSB = 1.8 V / 1024.
    //
    // | Plusarg                   | Default  | Meaning                                            |
    // |---------------------------|----------|----------------------------------------------------|
    // | vref                      | 0.9      | DAC reference (V)                                  |
    // | gain                      | 1        | slope of the held input against VINP - VINN        |
    // | offset_mv                 | 0        | held input at zero input (mV)                      |
    // | shape_points              | 0        | points of the held input's bow, at most 64         |
    // | shape_v<k>, shape_mv<k>   | none     | input (V, ascending) and bow there (mV)            |
    // | unit_ff                   | 10       | unit capacitance (fF)                              |
    // | parasitic_ff              | 0        | top-plate capacitance a side besides the units     |
    // | units_p<j>, units_n<j>    | nominal  | units on control line j = 0..16 of each side       |
    // | units_pt, units_nt        | 1        | termination units of each side                     |
    // | unit_sigma                | 0        | relative sigma of one unit's capacitance           |
    // | mismatch_seed             | 1        | seed of the unit draws, made once at time zero     |
    // | ktc                       | 0        | 1 adds the sampled kT/C of both sides              |
    // | temp_c                    | 27       | temperature of the kT/C draw (C)                   |
    // | vos_fast_mv, vos_quiet_mv | 0        | comparator input offset, DOUT = 1 above it         |
    // | vn_fast_mv, vn_quiet_mv   | 0        | comparator input noise (mV rms)                    |
    // | t1_fast_ns, t1_quiet_ns   | 0        | decision time at 1 mV overdrive                    |
    // | tau_fast_ns, tau_quiet_ns | 0        | regeneration time constant                         |
    // | window_ns                 | measured | STROBE high time, see the comparator below         |
    // | seed                      | 1        | seed of the kT/C, noise and late-decision draws    |
    // | decisions                 | none     | file of codes, one a conversion, whose bits are    |
    // |                           |          | put on DOUT in place of the comparator's decisions |
    // | residues                  | none     | file that gets top_difference() (V) at the tenth   |
    // |                           |          | STROBE of every conversion, one a line             |

    real vref         = 0.9;
    real gain         = 1.0;
    real offset_mv    = 0.0;
    real unit_ff      = 10.0;
    real parasitic_ff = 0.0;
    real unit_sigma   = 0.0;
    real temp_c       = 27.0;
    real vos_fast_mv  = 0.0;
    real vos_quiet_mv = 0.0;
    real vn_fast_mv   = 0.0;
    real vn_quiet_mv  = 0.0;
    real t1_fast_ns   = 0.0;
    real t1_quiet_ns  = 0.0;
    real tau_fast_ns  = 0.0;
    real tau_quiet_ns = 0.0;
    real window_ns    = 0.0;

    integer ktc           = 0;
    integer seed          = 1;
    integer mismatch_seed = 1;
    integer units_p [17];
    integer units_n [17];
    integer units_pt      = 1;
    integer units_nt      = 1;
    integer shape_points  = 0;
    real    shape_v  [64];
    real    shape_mv [64];

    // Nominal split DAC: halves A and B of bit k on lines 2k and 2k-1
    function automatic integer nominal_units(input integer line);
        return line == 0 ? 1 : 2 ** ((line + 1) / 2 - 1);
    endfunction

    function automatic real real_plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic integer integer_plusarg(input string name, input integer fallback);
        integer value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    // -------------------------------------------------------------------------
    // Gaussian draws
    // -------------------------------------------------------------------------

    task automatic draw_normal(inout integer state, output real value);
        real first, second;
        first  = (($random(state) & 32'h7fffffff) + 0.5) / 2147483648.0;
        second = (($random(state) & 32'h7fffffff) + 0.5) / 2147483648.0;
        value  = $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
    endtask

    // -------------------------------------------------------------------------
    // DAC capacitances
    // -------------------------------------------------------------------------

    real line_p [17];
    real line_n [17];
    real total_p;
    real total_n;

    integer mismatch_state;
    integer noise_state;

    task automatic unit_sum(input integer count, output real sum);
        real deviation;
        sum = 0.0;
        for (int unit = 0; unit < count; unit++) begin
            deviation = 0.0;
            if (unit_sigma > 0.0) draw_normal(mismatch_state, deviation);
            sum += unit_ff * (1.0 + unit_sigma * deviation);
        end
    endtask

    // -------------------------------------------------------------------------
    // Replayed decisions and residues
    // -------------------------------------------------------------------------

    string  decisions_name = "";
    string  residues_name  = "";
    integer residues_file  = 0;
    integer replayed [$];

    task automatic read_decisions();
        integer file, status, code;
        file = $fopen(decisions_name, "r");
        if (file == 0) begin
            $display("ERROR: cannot open %s", decisions_name);
            $finish(1);
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", code);
            if (status == 1 && code >= 0 && code < 1024) replayed.push_back(code);
            else if (!$feof(file)) begin
                $display("ERROR: %s holds a line that is not a code", decisions_name);
                $finish(1);
            end
        end
        $fclose(file);
        if (replayed.size() == 0) begin
            $display("ERROR: %s holds no code", decisions_name);
            $finish(1);
        end
    endtask

    initial begin : setup
        real termination;

        vref         = real_plusarg("vref", vref);
        gain         = real_plusarg("gain", gain);
        offset_mv    = real_plusarg("offset_mv", offset_mv);
        unit_ff      = real_plusarg("unit_ff", unit_ff);
        parasitic_ff = real_plusarg("parasitic_ff", parasitic_ff);
        unit_sigma   = real_plusarg("unit_sigma", unit_sigma);
        temp_c       = real_plusarg("temp_c", temp_c);
        vos_fast_mv  = real_plusarg("vos_fast_mv", vos_fast_mv);
        vos_quiet_mv = real_plusarg("vos_quiet_mv", vos_quiet_mv);
        vn_fast_mv   = real_plusarg("vn_fast_mv", vn_fast_mv);
        vn_quiet_mv  = real_plusarg("vn_quiet_mv", vn_quiet_mv);
        t1_fast_ns   = real_plusarg("t1_fast_ns", t1_fast_ns);
        t1_quiet_ns  = real_plusarg("t1_quiet_ns", t1_quiet_ns);
        tau_fast_ns  = real_plusarg("tau_fast_ns", tau_fast_ns);
        tau_quiet_ns = real_plusarg("tau_quiet_ns", tau_quiet_ns);
        window_ns    = real_plusarg("window_ns", window_ns);

        ktc           = integer_plusarg("ktc", ktc);
        seed          = integer_plusarg("seed", seed);
        mismatch_seed = integer_plusarg("mismatch_seed", mismatch_seed);
        units_pt      = integer_plusarg("units_pt", units_pt);
        units_nt      = integer_plusarg("units_nt", units_nt);
        shape_points  = integer_plusarg("shape_points", shape_points);
        if (shape_points < 0 || shape_points > 64) begin
            $display("ERROR: shape_points must be 0 to 64");
            $finish(1);
        end
        for (int point = 0; point < shape_points; point++) begin
            shape_v[point]  = real_plusarg($sformatf("shape_v%0d", point), 0.0);
            shape_mv[point] = real_plusarg($sformatf("shape_mv%0d", point), 0.0);
        end
        for (int line = 0; line <= 16; line++) begin
            units_p[line] = integer_plusarg($sformatf("units_p%0d", line), nominal_units(line));
            units_n[line] = integer_plusarg($sformatf("units_n%0d", line), nominal_units(line));
        end

        if ($value$plusargs("decisions=%s", decisions_name)) read_decisions();
        if ($value$plusargs("residues=%s", residues_name)) begin
            residues_file = $fopen(residues_name, "w");
            if (residues_file == 0) begin
                $display("ERROR: cannot open %s", residues_name);
                $finish(1);
            end
        end

        // one fixed draw per unit, side P then side N, line 16 first
        mismatch_state = mismatch_seed;
        noise_state    = seed;
        total_p = parasitic_ff;
        for (int line = 16; line >= 0; line--) begin
            unit_sum(units_p[line], line_p[line]);
            total_p += line_p[line];
        end
        unit_sum(units_pt, termination);
        total_p += termination;
        total_n = parasitic_ff;
        for (int line = 16; line >= 0; line--) begin
            unit_sum(units_n[line], line_n[line]);
            total_n += line_n[line];
        end
        unit_sum(units_nt, termination);
        total_n += termination;
    end

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    real         held;
    logic [16:0] sampled_p;
    logic [16:0] sampled_n;
    integer      decision   = 0;
    integer      conversion = 0;

    // The held input is the differential top-plate voltage as the late
    // decisions see it, near the common mode. Its bow holds the switches'
    // charge injection and the part of the top-plate parasitic charge that is
    // not linear in the input. The bow is interpolated between the measured
    // inputs and held flat beyond them.
    function automatic real bow(input real volts);
        if (shape_points == 0) return 0.0;
        if (volts <= shape_v[0]) return 1e-3 * shape_mv[0];
        for (int point = 1; point < shape_points; point++)
            if (volts <= shape_v[point])
                return 1e-3 * (shape_mv[point - 1] + (shape_mv[point] - shape_mv[point - 1])
                               * (volts - shape_v[point - 1]) / (shape_v[point] - shape_v[point - 1]));
        return 1e-3 * shape_mv[shape_points - 1];
    endfunction

    // Track while SAMPLE is high, so the CTL state at the falling edge is the
    // reference for every later bottom-plate move. SAMPLE leaves X for 0 in
    // reset, which must not take a sample or a kT/C draw.
    logic tracking = 1'b0;

    always @(posedge SAMPLE) tracking = 1'b1;

    always @(negedge SAMPLE) if (tracking) begin : sample
        real input_v, ktc_v, draw;
        tracking = 1'b0;
        ktc_v = 0.0;
        if (ktc != 0) begin
            draw_normal(noise_state, draw);
            ktc_v = draw * $sqrt(BOLTZMANN * (temp_c + 273.15) * (1.0 / total_p + 1.0 / total_n) / 1e-15);
        end
        input_v   = VINP - VINN;
        held      = 1e-3 * offset_mv + gain * input_v + bow(input_v) + ktc_v;
        sampled_p = CTLP;
        sampled_n = CTLN;
        decision  = 0;
    end

    // -------------------------------------------------------------------------
    // Top plates
    // -------------------------------------------------------------------------

    // Charge conservation on each floating top plate: a bottom plate that
    // moves by dV moves its top plate by dV times its share of the total.
    function automatic real plate_shift(input logic side_n, input logic [16:0] present,
                                        input logic [16:0] at_sample);
        real shift = 0.0;
        for (int line = 0; line <= 16; line++)
            shift += (side_n ? line_n[line] : line_p[line]) * vref
                     * ((present[line] ? 0.0 : 1.0) - (at_sample[line] ? 0.0 : 1.0));
        return shift / (side_n ? total_n : total_p);
    endfunction

    function automatic real top_difference();
        return held + plate_shift(1'b0, CTLP, sampled_p) - plate_shift(1'b1, CTLN, sampled_n);
    endfunction

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------

    // The decision is taken on the rising edge of STROBE and put on DOUT at
    // once, half a clock period before the controller samples it, so there is
    // no race. Its time only decides whether it is late. A decision may take
    // the STROBE high time less 1 ns for the SR latch and register setup. The
    // high time is window_ns if given, else that of the previous strobe, else
    // the nominal half period of the mode (31.25 ns fast, 125 ns quiet).
    realtime strobe_rise;
    real     strobe_high_ns = 0.0;

    function automatic real decision_ns(input real overdrive, input logic fast);
        real t1  = fast ? t1_fast_ns : t1_quiet_ns;
        real tau = fast ? tau_fast_ns : tau_quiet_ns;
        if (tau <= 0.0) return t1;
        if (overdrive == 0.0) return 1e30;
        return t1 - tau * $ln((overdrive < 0.0 ? -overdrive : overdrive) / 1e-3);
    endfunction

    initial DOUT = 1'b0;

    always @(posedge STROBE) begin : decide
        real input_v, noise, overdrive, window, draw;
        strobe_rise = $realtime;

        noise = 0.0;
        if ((FAST ? vn_fast_mv : vn_quiet_mv) > 0.0) begin
            draw_normal(noise_state, draw);
            noise = 1e-3 * (FAST ? vn_fast_mv : vn_quiet_mv) * draw;
        end
        input_v   = top_difference();
        overdrive = input_v - 1e-3 * (FAST ? vos_fast_mv : vos_quiet_mv) + noise;

        if (window_ns > 0.0)            window = window_ns;
        else if (strobe_high_ns > 0.0)  window = strobe_high_ns;
        else                            window = FAST ? 31.25 : 125.0;

        // a late decision comes out at random
        if (decision_ns(overdrive, FAST) > window - 1.0) DOUT <= $random(noise_state) & 1;
        else                                             DOUT <= overdrive > 0.0;

        // Conversions are counted by their tenth decision, not by SAMPLE,
        // because a controller may leave reset with SAMPLE low or high.
        if (decision == 9 && residues_file != 0) $fdisplay(residues_file, "%.9e", input_v);
        if (decisions_name != "") begin
            if (decision > 9) begin
                $display("ERROR: a STROBE came after the tenth decision of a sample");
                $finish(1);
            end
            if (conversion >= replayed.size()) begin
                $display("ERROR: %s holds %0d codes, too few for this run", decisions_name, replayed.size());
                $finish(1);
            end
            DOUT <= (replayed[conversion] >> (9 - decision)) & 1;
        end
        if (decision == 9) begin
            conversion++;
            if (residues_file != 0) $fflush(residues_file);
        end
        if (decision < 10) decision++;
    end

    always @(negedge STROBE)
        if (strobe_rise > 0) strobe_high_ns = $realtime - strobe_rise;

endmodule


module zansar_model (
    input  real         VINP,
    input  real         VINN,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        MODE,
    output logic [9:0]  D,
    output logic        READY
);

    logic        SAMPLE;
    logic        ZERO;
    logic        STROBE;
    logic        FAST;
    logic        DOUT;
    logic [16:0] CTLP;
    logic [16:0] CTLN;

    zansar_frontend frontend (
        .VINP, .VINN, .SAMPLE, .STROBE, .FAST, .CTLP, .CTLN, .DOUT
    );

    sar_logic logic_core (
        .CLK, .RST_N, .START, .MODE, .DOUT, .SAMPLE, .ZERO, .STROBE, .FAST, .CTLP, .CTLN, .D, .READY
    );

endmodule
