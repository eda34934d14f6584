// Back-to-back conversions at 25 MS/s on the routed netlist, checked against the RTL
`timescale 1ns/1ps

module activity_tb;

    localparam int CONVERSIONS = 40;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic comp = 1'b0;
    logic [7:0] bits = 8'h00;

    logic [7:0] data, ptr;
    logic valid, ready, sample, strobe_en, trim_amp, trim_drive, pol;

    logic [7:0] rtl_data, rtl_ptr;
    logic rtl_valid, rtl_ready, rtl_sample, rtl_strobe_en, rtl_trim_amp, rtl_trim_drive, rtl_pol;

    sar_ctrl_routed controller (.*);

    sar_ctrl reference (
        .clk, .pd, .comp, .bits,
        .data(rtl_data), .valid(rtl_valid), .ready(rtl_ready), .sample(rtl_sample),
        .strobe_en(rtl_strobe_en), .ptr(rtl_ptr), .trim_amp(rtl_trim_amp),
        .trim_drive(rtl_trim_drive), .pol(rtl_pol)
    );

    always #2 clk = ~clk;

    // Comparator and bit cells
    // Every decision is random, and each bit cell takes the decision of its trial, so
    // bits resolve one by one as they do in the DAC and clear while sampling.
    int unsigned seed = 32'd25;

    always @(posedge clk) begin
        #0.5 comp = $urandom(seed) % 2;
        if (sample) bits = 8'h00;
        else bits = bits | (ptr & {8{comp}});
    end

    // Outputs against the RTL
    // The cell models have no delays, so both sides have settled well before the
    // next edge and are compared 1.5 ns after each edge of clk.
    int compared = 0;
    int mismatches = 0;

    always @(clk) if (!pd) begin
        #1.5;
        compared++;
        if ({data, ptr, valid, ready, sample, strobe_en, trim_amp, trim_drive, pol}
                !== {rtl_data, rtl_ptr, rtl_valid, rtl_ready, rtl_sample, rtl_strobe_en,
                     rtl_trim_amp, rtl_trim_drive, rtl_pol}) begin
            if (mismatches < 10)
                $display("mismatch at %0.1f ns: netlist data %h ptr %h flags %b, RTL data %h ptr %h flags %b",
                    $realtime, data, ptr, {valid, ready, sample, strobe_en, trim_amp, trim_drive, pol},
                    rtl_data, rtl_ptr,
                    {rtl_valid, rtl_ready, rtl_sample, rtl_strobe_en, rtl_trim_amp, rtl_trim_drive, rtl_pol});
            mismatches++;
        end
    end

    int codes = 0;

    initial begin
        repeat (4) @(negedge clk);
        pd = 1'b0;

        wait (ready === 1'b1);
        @(negedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(0, controller);

        while (codes < CONVERSIONS) begin
            @(posedge clk);
            if (valid) codes++;
        end
        #2;
        $display("conversions = %0d", codes);
        $display("dumped_ns = %0.1f", $realtime);
        $display("compared = %0d", compared);
        $display("mismatches = %0d", mismatches);
        if (mismatches != 0) $fatal(1, "the netlist's outputs differ from the RTL's");
        $finish;
    end

    initial begin
        #20000;
        $display("activity bench: no %0d conversions by 20 us", CONVERSIONS);
        $fatal(1);
    end

endmodule
