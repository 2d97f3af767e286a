// ============================================================================
// klaro_ctrl.sv  fixed-number counting controller
// ============================================================================
`timescale 1ns / 1ps

module klaro_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       clk_p,
    input  logic       clk_n,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       ready,
    output logic       fault
);

    localparam logic [8:0] READY_CYCLES   = 9'd500;
    localparam logic [9:0] TIMEOUT_CYCLES = 10'd800;
    localparam logic [9:0] CLEAR_CYCLES   = 10'd3;
    localparam logic [7:0] PRESET_N       = 8'd2;
    localparam logic [7:0] FINAL_COUNT    = 8'd130;

    // ========================================================================
    // Reset and enable, clk domain
    // ========================================================================
    logic [1:0] sync_reset;
    logic [1:0] sync_en;
    logic       reset_n;
    logic       enabled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync_reset <= 2'b00;
        else        sync_reset <= {sync_reset[0], 1'b1};

    assign reset_n = sync_reset[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync_en <= 2'b00;
        else          sync_en <= {sync_en[0], en};

    assign enabled = sync_en[1];

    // Bias settling
    logic [8:0] ready_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ready_count <= '0;
            ready       <= 1'b0;
        end else if (!enabled) begin
            ready_count <= '0;
            ready       <= 1'b0;
        end else if (ready_count != READY_CYCLES) begin
            ready_count <= ready_count + 9'd1;
        end else begin
            ready <= 1'b1;
        end

    // ========================================================================
    // Ring domains
    // ========================================================================
    // Every ring-domain flop is cleared by ring_clear, a clk-domain flop, so a
    // stopped ring is still cleared. Ring_clear is released only while run is
    // low, when every ring-domain flop already holds its clear value.
    logic       run;
    logic       ring_clear;
    logic [1:0] sync_run_p;
    logic [1:0] sync_stop_p;
    logic [7:0] count_p;
    logic [1:0] sync_start_n;
    logic [1:0] sync_stop_n;
    logic [7:0] count_n;
    logic       stop_request;
    logic       stopped_p;
    logic       stopped_n;

    // Both MSBs only rise during a conversion, so their OR cannot glitch.
    assign stop_request = count_p[7] | count_n[7];

    // Ring_p, the phase reference
    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear) sync_run_p <= 2'b00;
        else            sync_run_p <= {sync_run_p[0], run};

    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear) sync_stop_p <= 2'b00;
        else            sync_stop_p <= {sync_stop_p[0], stop_request};

    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear)                          count_p <= '0;
        else if (sync_run_p[1] && !stopped_p)    count_p <= count_p + 8'd1;

    assign stopped_p = sync_stop_p[1];

    // Ring_n, started by ring_p
    always_ff @(posedge clk_n or posedge ring_clear)
        if (ring_clear) sync_start_n <= 2'b00;
        else            sync_start_n <= {sync_start_n[0], sync_run_p[1]};

    always_ff @(posedge clk_n or posedge ring_clear)
        if (ring_clear) sync_stop_n <= 2'b00;
        else            sync_stop_n <= {sync_stop_n[0], stop_request};

    // The clear value of count_n is its preset. It stands for the two ring_n
    // edges spent in sync_start_n, so that both counters count from the same
    // ring_p edge.
    always_ff @(posedge clk_n or posedge ring_clear)
        if (ring_clear)                          count_n <= PRESET_N;
        else if (sync_start_n[1] && !stopped_n)  count_n <= count_n + 8'd1;

    assign stopped_n = sync_stop_n[1];

    // ========================================================================
    // Result
    // ========================================================================
    // The winner ends at exactly FINAL_COUNT and the loser below it. When
    // ring_n ends the window, count_p is cut at a random point of its own
    // cycle and reads low by between one half and one count, so one count is
    // added. Without it the code at balance is -1 instead of 0.
    logic              n_ended;
    logic signed [9:0] difference;
    logic        [7:0] code_next;

    assign n_ended    = (count_n == FINAL_COUNT) && (count_p != FINAL_COUNT);
    assign difference = $signed({2'b00, count_p}) - $signed({2'b00, count_n})
                      + $signed({9'b0, n_ended});

    assign code_next = (difference > 10'sd127)  ? 8'h7f
                     : (difference < -10'sd128) ? 8'h80
                     : difference[7:0];

    // ========================================================================
    // Sequencer, clk domain
    // ========================================================================
    logic [1:0] sync_stopped_p;
    logic [1:0] sync_stopped_n;
    logic [9:0] timer;
    logic       both_stopped;
    logic       both_cleared;
    logic       accept;
    logic       finish;
    logic       timeout;
    logic       clear_done;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync_stopped_p <= 2'b00;
        else          sync_stopped_p <= {sync_stopped_p[0], stopped_p};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync_stopped_n <= 2'b00;
        else          sync_stopped_n <= {sync_stopped_n[0], stopped_n};

    assign both_stopped = sync_stopped_p[1] & sync_stopped_n[1];
    assign both_cleared = !sync_stopped_p[1] & !sync_stopped_n[1];

    assign accept     = start & ready & !busy;
    assign finish     = run & both_stopped;
    assign timeout    = run & !both_stopped & (timer == TIMEOUT_CYCLES - 10'd1);
    assign clear_done = busy & !run & both_cleared & (timer >= CLEAR_CYCLES);

    // After valid or a time-out, busy stays high and the ring domains stay
    // cleared until both stopped levels read low in clk. A start that closely
    // follows can then never meet counters that still hold the last result.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            run        <= 1'b0;
            busy       <= 1'b0;
            ring_clear <= 1'b1;
            timer      <= '0;
            valid      <= 1'b0;
            fault      <= 1'b0;
            code       <= '0;
        end else begin
            valid <= 1'b0;

            if (!enabled) begin
                run        <= 1'b0;
                busy       <= 1'b0;
                ring_clear <= 1'b1;
                timer      <= '0;
            end else if (accept) begin
                run        <= 1'b1;
                busy       <= 1'b1;
                timer      <= '0;
                fault      <= 1'b0;
            end else if (finish) begin
                run        <= 1'b0;
                ring_clear <= 1'b1;
                timer      <= '0;
                valid      <= 1'b1;
                code       <= code_next;
            end else if (timeout) begin
                run        <= 1'b0;
                ring_clear <= 1'b1;
                timer      <= '0;
                fault      <= 1'b1;
            end else if (clear_done) begin
                busy       <= 1'b0;
                ring_clear <= 1'b0;
            end else if (busy) begin
                if (timer != TIMEOUT_CYCLES) timer <= timer + 10'd1;
            end else begin
                ring_clear <= 1'b0;
            end
        end

endmodule
