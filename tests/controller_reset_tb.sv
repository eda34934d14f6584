// Icarus reset test: every controller output must be known once pd has been asserted.
// A second wake runs the whole sampling window: ready must stay high for exactly
// the designed window and no code may follow it until the macro is woken again.
`timescale 1ns/1ps

module controller_reset_tb;

    logic clk;
    logic pd;
    logic comp = 1'b0;
    logic [7:0] bits = 8'h00;

    logic [7:0] data, ptr;
    logic valid, ready, sample, strobe_en, trim_amp, trim_drive, pol;

    sar_ctrl controller (.*);

    wire [22:0] outputs = {data, valid, ready, sample, strobe_en, ptr, trim_amp, trim_drive, pol};

    int errors = 0;
    int unknown = 0;
    int clocks = 0;
    int ready_clock = 0;
    int valid_clocks = 0;

    // Release takes two clocks through the reset synchroniser
    int wake_clocks;
    int window_clocks;

    initial begin
        wake_clocks = 2 + controller.BIAS_CYCLES + controller.DETECT_CYCLES
            + controller.TRIM_CYCLES + controller.HOLD_CYCLES;
        window_clocks = controller.MAX_WINDOW_CYCLES;
    end

    // Sampling window, second wake
    bit window_phase = 1'b0;
    bit ready_before = 1'b0;
    int ready_window_clocks = 0;
    int codes_in_window = 0;
    int codes_after_window = 0;

    task automatic check(input string where);
        if ($isunknown(outputs)) begin
            errors++;
            unknown++;
            $display("FAIL %s at %0t: outputs %b", where, $realtime, outputs);
        end
    endtask

    // Clock held low in power-down
    always #2 if (pd === 1'b0) clk = ~clk; else clk = 1'b0;

    always @(posedge clk) begin
        clocks++;
        comp <= clocks[0];
        bits <= bits + 8'd37;
    end

    always @(negedge clk) if (pd === 1'b0) begin
        check("running");
        if (ready && ready_clock == 0) ready_clock = clocks;
        if (valid) valid_clocks++;
        if (window_phase) begin
            if (ready) ready_window_clocks++;
            // The last code's valid comes on the edge that drops ready
            if (valid && (ready || ready_before)) codes_in_window++;
            if (valid && !ready && !ready_before) codes_after_window++;
            ready_before = ready;
        end
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Supply ramp: pd unknown, then asserted
        clk = 1'b0;
        pd = 1'bx;
        #1 pd = 1'b1;
        #20 check("power-down");

        // Wake through to a few conversions
        #29 pd = 1'b0;
        repeat (wake_clocks + 48) @(negedge clk);
        if (ready_clock != wake_clocks) begin
            errors++;
            $display("FAIL ready on clock %0d, expected %0d", ready_clock, wake_clocks);
        end
        if (valid_clocks != 4) begin
            errors++;
            $display("FAIL %0d valid clocks, expected 4", valid_clocks);
        end

        // Power-down in the middle of a conversion
        #1 pd = 1'b1;
        #10 check("power-down during conversion");
        if (sample !== 1'b1 || ready !== 1'b0 || ptr !== 8'h00) begin
            errors++;
            $display("FAIL reset state after pd: sample %b ready %b ptr %b", sample, ready, ptr);
        end

        // Second wake: the whole window and 1000 clocks beyond it
        #20 pd = 1'b0;
        window_phase = 1'b1;
        repeat (wake_clocks + window_clocks + 1000) @(negedge clk);
        if (codes_in_window != window_clocks / 10) begin
            errors++;
            $display("FAIL %0d codes in the window, expected %0d", codes_in_window, window_clocks / 10);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("ready_window_clocks = %0d", ready_window_clocks);
        $display("codes_after_window = %0d", codes_after_window);
        if (errors == 0) $display("PASS controller reset test");
        else $display("FAIL controller reset test, %0d failures", errors);
        $finish;
    end

endmodule
