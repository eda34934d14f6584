`timescale 1ns/1ps

// Reference model of the controller, one step for each clock edge. We count the
// rising edges since pd fell and read every output off that count, so it shares
// no state machine with the RTL. The decisions come from comp at the rising edge
// after their strobe, as the controller sees them.
module controller_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    input  int         bias_cycles,
    input  int         detect_cycles,
    input  int         trim_cycles,
    input  int         hold_cycles,
    input  int         window_cycles,
    output logic [7:0] data,
    output logic       valid,
    output logic       ready,
    output logic       sample,
    output logic       strobe_en,
    output logic [7:0] ptr,
    output logic       trim_amp,
    output logic       trim_drive,
    output logic       pol
);

    localparam int SYNC_CLOCKS = 2;
    localparam int VOTES = 7;
    localparam int CONVERSION_CLOCKS = 10;

    int clocks = 0;
    int ones = 0;
    bit powered_down = 1'b0;
    logic [7:0] code;

    // Schedule in rising edges after release
    int detect_start, trim_start, hold_start, wake_end, window_end;

    always_comb begin
        detect_start = SYNC_CLOCKS + bias_cycles;
        trim_start = detect_start + detect_cycles;
        hold_start = trim_start + trim_cycles;
        wake_end = hold_start + hold_cycles;
        window_end = wake_end + CONVERSION_CLOCKS * (window_cycles / CONVERSION_CLOCKS);
    end

    // Coverage
    int codes = 0;
    int codes_zero = 0;
    int codes_full = 0;
    int pol_high = 0;
    int pol_low = 0;
    int stops_in_wake = 0;
    int stops_in_window = 0;
    int stops_after_window = 0;

    function automatic bit converting(input int t);
        return t >= wake_end && t < window_end;
    endfunction

    function automatic int phase(input int t);
        return (t - wake_end) % CONVERSION_CLOCKS;
    endfunction

    task automatic power_down();
        if (!powered_down && clocks > 0) begin
            if (clocks < wake_end) stops_in_wake++;
            else if (clocks < window_end) stops_in_window++;
            else stops_after_window++;
        end
        powered_down = 1'b1;
        clocks = 0;
        ones = 0;
        code = '0;
        data = '0;
        valid = 1'b0;
        ready = 1'b0;
        sample = 1'b1;
        strobe_en = 1'b0;
        ptr = '0;
        trim_amp = 1'b0;
        trim_drive = 1'b0;
        pol = 1'b0;
    endtask

    task automatic rising_edge();
        int t;
        powered_down = 1'b0;
        clocks++;
        t = clocks;

        // Wake
        if (t > detect_start && t <= trim_start && t - detect_start > detect_cycles - VOTES)
            ones += comp;
        if (t == trim_start) begin
            pol = 2 * ones > VOTES;
            if (pol) pol_high++;
            else pol_low++;
        end
        strobe_en = t >= detect_start && t < trim_start;
        trim_drive = t >= trim_start && t < hold_start;
        trim_amp = t >= trim_start && t < hold_start + 1;

        // Conversions
        ready = converting(t);
        ptr = '0;
        sample = 1'b1;
        if (converting(t)) begin
            if (phase(t) == 1) ptr = 8'h80;
            if (phase(t) >= 2) ptr = 8'h80 >> (phase(t) - 2);
            strobe_en = phase(t) >= 2;
            sample = phase(t) < 2;
            if (phase(t) >= 3) code[10 - phase(t)] = comp;
        end

        // Output register
        valid = 1'b0;
        if (t >= wake_end + CONVERSION_CLOCKS && t <= window_end && phase(t) == 0) begin
            code[0] = comp;
            data = code;
            valid = 1'b1;
            codes++;
            if (code == 8'h00) codes_zero++;
            if (code == 8'hff) codes_full++;
        end
    endtask

    // Tracking ends in the middle of the second clock of a conversion
    task automatic falling_edge();
        sample = !(converting(clocks) && phase(clocks) != 0);
    endtask

    initial power_down();

    always @(posedge clk or negedge clk or posedge pd)
        if (pd) power_down();
        else if (clk) rising_edge();
        else falling_edge();

endmodule

// Stand-in for the eight bit cells. A cell clears while sample is high, is set
// for its trial once the pointer selects it after tracking, and takes comp at the
// strobe of that trial.
module bit_cells (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    input  logic       sample,
    input  logic       strobe_en,
    input  logic [7:0] ptr,
    output logic [7:0] bits
);

    logic [7:0] decided = '0;
    logic [7:0] selected;
    bit strobed;

    initial bits = '0;

    always @(posedge pd) begin
        bits = '0;
        decided = '0;
    end

    always @(posedge clk or negedge clk) if (!pd) begin
        strobed = !clk && strobe_en;
        selected = ptr;

        // Clear or trial
        #0.3;
        if (!pd && sample) begin
            bits = '0;
            decided = '0;
        end else if (!pd) begin
            bits = bits | (ptr & ~decided);
        end

        // Decision, after comp has resolved
        if (strobed) begin
            #1.0;
            if (!pd) begin
                bits = (bits & ~selected) | (selected & {8{comp}});
                decided = decided | selected;
            end
        end
    end

endmodule

// Self-checking testbench of the controller. Two controllers share clk, pd and
// comp, one with the RTL's own parameters and one with a short wake, a longer
// detect step and a short window. Every output of each is compared with its
// reference model in the middle of every clock phase and while pd is high.
module controller_tb;

    localparam real PERIOD = 4.0;
    localparam int SEED = 20250;
    localparam int DEFAULT_WAKES = 90;
    localparam int SHORT_WAKES = 90;
    localparam int REPORTED_FAILURES = 20;

    // Short instance
    localparam int SHORT_BIAS = 5;
    localparam int SHORT_DETECT = 12;
    localparam int SHORT_TRIM = 9;
    localparam int SHORT_HOLD = 2;
    localparam int SHORT_WINDOW = 200;

    int seed = SEED;
    int failures = 0;

    // Clock source and gate
    logic clock_source = 1'b0;
    logic clock_open = 1'b0;
    logic clk;
    logic pd;
    logic comp = 1'b0;

    always #(PERIOD / 2) clock_source = ~clock_source;

    // The gate opens on the low phase after pd falls and closes at once when pd rises
    always @(clock_source or pd)
        if (pd) clock_open = 1'b0;
        else if (!clock_source) clock_open = 1'b1;

    assign clk = clock_source & clock_open;

    // Controllers and models
    logic [7:0] bits_default, bits_short;
    logic [7:0] data_default, data_short, ptr_default, ptr_short;
    logic valid_default, ready_default, sample_default, strobe_default;
    logic amp_default, drive_default, pol_default;
    logic valid_short, ready_short, sample_short, strobe_short;
    logic amp_short, drive_short, pol_short;

    sar_ctrl controller_default (
        .clk(clk), .pd(pd), .comp(comp), .bits(bits_default),
        .data(data_default), .valid(valid_default), .ready(ready_default),
        .sample(sample_default), .strobe_en(strobe_default), .ptr(ptr_default),
        .trim_amp(amp_default), .trim_drive(drive_default), .pol(pol_default)
    );

    sar_ctrl #(
        .BIAS_CYCLES(SHORT_BIAS),
        .DETECT_CYCLES(SHORT_DETECT),
        .TRIM_CYCLES(SHORT_TRIM),
        .HOLD_CYCLES(SHORT_HOLD),
        .MAX_WINDOW_CYCLES(SHORT_WINDOW)
    ) controller_short (
        .clk(clk), .pd(pd), .comp(comp), .bits(bits_short),
        .data(data_short), .valid(valid_short), .ready(ready_short),
        .sample(sample_short), .strobe_en(strobe_short), .ptr(ptr_short),
        .trim_amp(amp_short), .trim_drive(drive_short), .pol(pol_short)
    );

    bit_cells cells_default (
        .clk(clk), .pd(pd), .comp(comp), .sample(sample_default),
        .strobe_en(strobe_default), .ptr(ptr_default), .bits(bits_default)
    );

    bit_cells cells_short (
        .clk(clk), .pd(pd), .comp(comp), .sample(sample_short),
        .strobe_en(strobe_short), .ptr(ptr_short), .bits(bits_short)
    );

    logic [22:0] expected_default, expected_short;

    controller_model model_default (
        .clk(clk), .pd(pd), .comp(comp),
        .bias_cycles(controller_default.BIAS_CYCLES),
        .detect_cycles(controller_default.DETECT_CYCLES),
        .trim_cycles(controller_default.TRIM_CYCLES),
        .hold_cycles(controller_default.HOLD_CYCLES),
        .window_cycles(controller_default.MAX_WINDOW_CYCLES),
        .data(expected_default[22:15]), .valid(expected_default[14]),
        .ready(expected_default[13]), .sample(expected_default[12]),
        .strobe_en(expected_default[11]), .ptr(expected_default[10:3]),
        .trim_amp(expected_default[2]), .trim_drive(expected_default[1]),
        .pol(expected_default[0])
    );

    controller_model model_short (
        .clk(clk), .pd(pd), .comp(comp),
        .bias_cycles(SHORT_BIAS),
        .detect_cycles(SHORT_DETECT),
        .trim_cycles(SHORT_TRIM),
        .hold_cycles(SHORT_HOLD),
        .window_cycles(SHORT_WINDOW),
        .data(expected_short[22:15]), .valid(expected_short[14]),
        .ready(expected_short[13]), .sample(expected_short[12]),
        .strobe_en(expected_short[11]), .ptr(expected_short[10:3]),
        .trim_amp(expected_short[2]), .trim_drive(expected_short[1]),
        .pol(expected_short[0])
    );

    wire [22:0] outputs_default = {data_default, valid_default, ready_default, sample_default,
        strobe_default, ptr_default, amp_default, drive_default, pol_default};
    wire [22:0] outputs_short = {data_short, valid_short, ready_short, sample_short,
        strobe_short, ptr_short, amp_short, drive_short, pol_short};

    // Comparison
    task automatic compare_field(input string unit, input string field, input logic [7:0] got,
            input logic [7:0] expected, input int clocks);
        if (got !== expected) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("FAIL %s %s %0h, expected %0h, clock %0d after release (%0t)",
                    unit, field, got, expected, clocks, $realtime);
        end
    endtask

    task automatic compare(input string unit, input logic [22:0] got, input logic [22:0] expected,
            input int clocks);
        compare_field(unit, "data", got[22:15], expected[22:15], clocks);
        compare_field(unit, "valid", got[14], expected[14], clocks);
        compare_field(unit, "ready", got[13], expected[13], clocks);
        compare_field(unit, "sample", got[12], expected[12], clocks);
        compare_field(unit, "strobe_en", got[11], expected[11], clocks);
        compare_field(unit, "ptr", got[10:3], expected[10:3], clocks);
        compare_field(unit, "trim_amp", got[2], expected[2], clocks);
        compare_field(unit, "trim_drive", got[1], expected[1], clocks);
        compare_field(unit, "pol", got[0], expected[0], clocks);
    endtask

    task automatic compare_both();
        compare("default", outputs_default, expected_default, model_default.clocks);
        compare("short", outputs_short, expected_short, model_short.clocks);
    endtask

    int checks = 0;
    int epoch = 0;

    always @(posedge pd) epoch++;

    // Middle of each clock phase
    always @(posedge clk or negedge clk) if (!pd) begin
        int start_epoch;
        start_epoch = epoch;
        #(PERIOD / 4);
        if (!pd && epoch == start_epoch) begin
            compare_both();
            checks++;
        end
    end

    // Decisions
    int decision_count = 0;
    int ones_percent = 50;
    int stuck = -1;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // A run of 20 decisions may hold one value, so that whole conversions give code 0 and 255
    always @(negedge clk) if (!pd) begin
        #(PERIOD / 4);
        if (!pd) begin
            if (decision_count % 20 == 0)
                case (random_below(8))
                    0: stuck = 0;
                    1: stuck = 1;
                    default: stuck = -1;
                endcase
            decision_count++;
            comp = stuck >= 0 ? stuck[0] : random_below(100) < ones_percent;
        end
    end

    // pd moves only at these offsets from a rising edge, so it never lands on a
    // clock edge or on a check
    real edge_offsets[8] = '{0.3, 0.7, 1.3, 1.7, 2.3, 2.7, 3.3, 3.7};

    task automatic power_cycle(input int wake, input int window);
        int clocks;

        // Power-down point
        case (random_below(4))
            0: clocks = random_below(4);
            1: clocks = random_below(wake);
            2: clocks = wake + random_below(window);
            default: clocks = wake + window + 1 + random_below(200);
        endcase

        ones_percent = 10 + 20 * random_below(5);
        @(posedge clock_source);
        #(edge_offsets[random_below(8)]);
        compare_both();
        pd = 1'b0;

        repeat (clocks) @(posedge clock_source);
        #(edge_offsets[random_below(8)]);
        pd = 1'b1;
        #0.5;
        compare_both();

        repeat (1 + random_below(8)) @(posedge clock_source);
        compare_both();
    endtask

    task automatic require(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL bench coverage: %s", what);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Supply ramp: pd unknown, then asserted
        pd = 1'bx;
        #1 pd = 1'b1;
        #9;

        repeat (DEFAULT_WAKES)
            power_cycle(model_default.wake_end, model_default.window_end - model_default.wake_end);
        repeat (SHORT_WAKES)
            power_cycle(model_short.wake_end, model_short.window_end - model_short.wake_end);

        // Coverage of each controller
        require(model_default.stops_in_wake > 5 && model_short.stops_in_wake > 5,
            "few power-downs during the wake");
        require(model_default.stops_in_window > 5 && model_short.stops_in_window > 5,
            "few power-downs during conversions");
        require(model_default.stops_after_window > 5 && model_short.stops_after_window > 5,
            "few whole sampling windows");
        require(model_default.pol_high > 5 && model_default.pol_low > 5
            && model_short.pol_high > 5 && model_short.pol_low > 5, "pol votes of one sign only");
        require(model_default.codes_zero > 0 && model_default.codes_full > 0
            && model_short.codes_zero > 0 && model_short.codes_full > 0, "no code 0 or 255");
        require(checks > 0, "no checks in conversions");

        $display("logic bench: %0d wakes, %0d checks, %0d and %0d codes (%0d and %0d of 0, %0d and %0d of 255)",
            DEFAULT_WAKES + SHORT_WAKES, checks, model_default.codes, model_short.codes,
            model_default.codes_zero, model_short.codes_zero,
            model_default.codes_full, model_short.codes_full);
        $display("logic bench: pol high %0d and %0d, low %0d and %0d; power-downs in wake %0d and %0d, in window %0d and %0d, after it %0d and %0d",
            model_default.pol_high, model_short.pol_high, model_default.pol_low, model_short.pol_low,
            model_default.stops_in_wake, model_short.stops_in_wake,
            model_default.stops_in_window, model_short.stops_in_window,
            model_default.stops_after_window, model_short.stops_after_window);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
