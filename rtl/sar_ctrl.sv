// SAR controller: wake sequence, decision pointer and output register.
//
// After pd falls we count bias, detect, trim and hold cycles on a gated wake
// clock, then run 10-clock conversions back to back: 1.5 clocks of tracking
// that end on the falling edge in the middle of the second clock, then 8
// decisions under a one-hot pointer. The bit cells hold the decisions, so the
// output register only loads on the edge after the last decision and marks it
// with valid. Only the conversion sequencer's flops see every clock once
// converting.

module sar_ctrl #(
    parameter int BIAS_CYCLES = 64,
    parameter int DETECT_CYCLES = 8,
    parameter int TRIM_CYCLES = 250,
    parameter int HOLD_CYCLES = 2,
    // Conversions stop after 5.6 us, the longest hold within 0.5 mV of the
    // trimmed offset at ff 1.32 V 105 C in the hold bench.
    parameter int MAX_WINDOW_CYCLES = 1400
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    input  logic [7:0] bits,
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

    localparam int CONVERSION_CYCLES = 10;
    localparam int WINDOW_CONVERSIONS = MAX_WINDOW_CYCLES / CONVERSION_CYCLES;

    function automatic int largest(input int a, input int b);
        return a > b ? a : b;
    endfunction

    localparam int COUNT_LIMIT = largest(largest(BIAS_CYCLES, TRIM_CYCLES),
        largest(largest(DETECT_CYCLES, HOLD_CYCLES), WINDOW_CONVERSIONS));
    localparam int COUNT_WIDTH = $clog2(COUNT_LIMIT + 1);
    localparam int VOTES = 7;
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);

    typedef enum logic [2:0] {
        BIAS,
        DETECT,
        TRIM,
        HOLD,
        CONVERT,
        STOPPED
    } state_t;

    // Reset synchroniser
    logic [1:0] release_sync;
    logic reset;

    always_ff @(posedge clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};

    assign reset = ~release_sync[1];

    // Clock gates
    state_t state;
    logic track, track_late;
    logic [COUNT_WIDTH-1:0] count;
    logic count_last;
    logic last_decision;
    logic wake_enable, wake_clock;
    logic load_enable, load_clock;

    assign last_decision = (state == CONVERT) && ptr[0];
    assign wake_enable = (state == BIAS) || (state == DETECT) || (state == TRIM)
        || (state == HOLD) || last_decision;
    assign load_enable = last_decision;

    sar_clock_gate wake_gate (.clk(clk), .enable(wake_enable), .gated(wake_clock));
    sar_clock_gate load_gate (.clk(clk), .enable(load_enable), .gated(load_clock));

    // Wake counter and polarity vote
    always_comb
        case (state)
            BIAS:    count_last = count == COUNT_WIDTH'(BIAS_CYCLES - 1);
            DETECT:  count_last = count == COUNT_WIDTH'(DETECT_CYCLES - 1);
            TRIM:    count_last = count == COUNT_WIDTH'(TRIM_CYCLES - 1);
            HOLD:    count_last = count == COUNT_WIDTH'(HOLD_CYCLES - 1);
            CONVERT: count_last = count == COUNT_WIDTH'(WINDOW_CONVERSIONS - 1);
            default: count_last = 1'b0;
        endcase

    logic [VOTE_WIDTH-1:0] votes;
    logic [VOTE_WIDTH:0] votes_final;

    assign votes_final = {1'b0, votes} + (VOTE_WIDTH+1)'(comp);

    // Only the last seven decisions vote, so an odd count leaves no tie, and a
    // longer detect step may hold other inputs before them.
    always_ff @(posedge wake_clock or posedge reset)
        if (reset) begin
            count <= '0;
            votes <= '0;
            pol <= 1'b0;
        end else begin
            count <= count_last ? '0 : count + 1'b1;
            if (state == DETECT && count >= COUNT_WIDTH'(DETECT_CYCLES - VOTES) && count != '0 && !count_last)
                votes <= votes + VOTE_WIDTH'(comp);
            if (state == DETECT && count_last)
                pol <= 2 * int'(votes_final) > VOTES;
        end

    // Output register
    always_ff @(posedge load_clock or posedge reset)
        if (reset) data <= '0;
        else data <= bits;

    // Tracking ends on the falling edge after track falls, so the first trial gets a
    // whole period before its strobe, as every later trial does.
    always_ff @(negedge clk or posedge reset)
        if (reset) track_late <= 1'b1;
        else track_late <= track;

    assign sample = track | track_late;

    // Wake sequencer. Its flops change only in the wake and on the last decision,
    // so they run on the gated wake clock.
    always_ff @(posedge wake_clock or posedge reset)
        if (reset) begin
            state <= BIAS;
            trim_amp <= 1'b0;
            trim_drive <= 1'b0;
            ready <= 1'b0;
        end else
            case (state)
                BIAS:
                    if (count_last) state <= DETECT;
                DETECT:
                    if (count_last) begin
                        state <= TRIM;
                        trim_amp <= 1'b1;
                        trim_drive <= 1'b1;
                    end
                TRIM:
                    if (count_last) begin
                        state <= HOLD;
                        trim_drive <= 1'b0;
                        if (HOLD_CYCLES < 2) trim_amp <= 1'b0;
                    end
                HOLD:
                    if (count_last) begin
                        state <= CONVERT;
                        trim_amp <= 1'b0;
                        ready <= 1'b1;
                    end else if (count == COUNT_WIDTH'(HOLD_CYCLES - 2)) begin
                        trim_amp <= 1'b0;
                    end
                CONVERT:
                    if (last_decision && count_last) begin
                        state <= STOPPED;
                        ready <= 1'b0;
                    end
                default: ;
            endcase

    // Conversion sequencer
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            track <= 1'b1;
            strobe_en <= 1'b0;
            ptr <= '0;
            valid <= 1'b0;
        end else begin
            valid <= last_decision;
            case (state)
                BIAS:
                    if (count_last) strobe_en <= 1'b1;
                DETECT:
                    if (count_last) strobe_en <= 1'b0;
                CONVERT:
                    if (track) begin
                        track <= 1'b0;
                        ptr <= 8'b1000_0000;
                    end else if (!strobe_en) begin
                        strobe_en <= 1'b1;
                    end else if (ptr[0]) begin
                        track <= 1'b1;
                        strobe_en <= 1'b0;
                        ptr <= '0;
                    end else begin
                        ptr <= ptr >> 1;
                    end
                default: ;
            endcase
        end

endmodule

// Latch-based clock gate. The enable is taken while clk is low, so the gated
// clock never sees a partial pulse.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gating_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule
