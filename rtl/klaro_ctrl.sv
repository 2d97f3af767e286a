// ============================================================================
// klaro_ctrl.sv  fixed-number counting controller
// ============================================================================
`timescale 1ns / 1ps

module klaro_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       fine,
    input  logic       clk_p,
    input  logic       clk_n,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       ready,
    output logic       fault
);

    localparam logic [11:0] POWER_CYCLES        = 12'd500;
    localparam logic [7:0]  WAKE_CYCLES         = 8'd150;
    localparam logic [11:0] COARSE_TIMEOUT      = 12'd800;
    localparam logic [11:0] FINE_TIMEOUT        = 12'd3200;
    localparam logic [11:0] CLEAR_CYCLES        = 12'd3;
    localparam logic [9:0]  PRESET_N            = 10'd2;
    localparam logic [9:0]  COARSE_FINAL_COUNT  = 10'd130;
    localparam logic [9:0]  FINE_FINAL_COUNT    = 10'd514;

    logic       reset_n;
    logic       enabled;
    logic       powered;
    logic [7:0] wake;
    logic       run;
    logic       fine_mode;
    logic       ring_clear;
    logic       stopped;
    logic       accept;
    logic       finish;
    logic       timeout;
    logic       clear_done;
    logic [11:0] cycles;
    logic [11:0] cycles_next;
    logic [11:0] timeout_cycles;

    // ========================================================================
    // Gated clocks
    // ========================================================================
    // While the rings count, the sample clock ticks on every fourth clk cycle
    // and the state clock on every sixteenth, and both tick on every cycle at
    // all other times. Every flop on them holds its value over the cycles left
    // out, so only the synchronisers on the sample clock see the slower rate.
    // Time-out falls on a state clock tick, so both time-outs must stay
    // multiples of 16.
    logic waiting;
    logic sample_clock;
    logic state_clock;
    logic code_clock;

    assign waiting = run & enabled & !stopped;

    klaro_clock_gate sample_gate (
        .clock       (clk),
        .enable      (!waiting | (cycles[1:0] == 2'b11)),
        .gated_clock (sample_clock)
    );

    klaro_clock_gate state_gate (
        .clock       (sample_clock),
        .enable      (!waiting | (cycles[3:2] == 2'b11)),
        .gated_clock (state_clock)
    );

    klaro_clock_gate code_gate (
        .clock       (state_clock),
        .enable      (enabled & finish),
        .gated_clock (code_clock)
    );

    // ========================================================================
    // Reset and enable
    // ========================================================================
    // The reset synchroniser can sit on the state clock, because run is low
    // throughout a reset and the state clock then ticks on every cycle.
    logic [1:0] sync_reset;
    logic [2:0] sync_en;

    always_ff @(posedge state_clock or negedge rst_n)
        if (!rst_n) sync_reset <= 2'b00;
        else        sync_reset <= {sync_reset[0], 1'b1};

    assign reset_n = sync_reset[1];

    // The enable synchroniser stays on clk, so that an en low of one clk
    // cycle always aborts a conversion, gated clocks or not. Its last two
    // stages are ANDed, which stretches such a low to two cycles. The state
    // flops sit two clock gates behind clk, and in the routed netlist's
    // simulation, which has no cell delays, some of them missed a one-cycle
    // low that others caught.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sync_en <= 3'b000;
        else          sync_en <= {sync_en[1:0], en};

    assign enabled = sync_en[2] & sync_en[1];

    // ========================================================================
    // Ring domains
    // ========================================================================
    // Every ring-domain flop is cleared by ring_clear, a clk-domain flop, so a
    // stopped ring is still cleared. Ring_clear is released only while run is
    // low, when every ring-domain flop already holds its clear value.
    logic [1:0] sync_run_p;
    logic [1:0] sync_stop_p;
    logic [9:0] count_p;
    logic [1:0] sync_start_n;
    logic [1:0] sync_stop_n;
    logic [9:0] count_n;
    logic       stop_request;
    logic       stopped_p;
    logic       stopped_n;

    // The mode is loaded with run and held until busy falls, so it is a
    // still level in the ring domains. The selected bits only rise during a
    // conversion, so their OR cannot glitch.
    assign stop_request = fine_mode ? (count_p[9] | count_n[9])
                                    : (count_p[7] | count_n[7]);

    // Ring_p, the phase reference
    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear) sync_run_p <= 2'b00;
        else            sync_run_p <= {sync_run_p[0], run};

    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear) sync_stop_p <= 2'b00;
        else            sync_stop_p <= {sync_stop_p[0], stop_request};

    always_ff @(posedge clk_p or posedge ring_clear)
        if (ring_clear)                          count_p <= '0;
        else if (sync_run_p[1] && !stopped_p)    count_p <= count_p + 10'd1;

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
        else if (sync_start_n[1] && !stopped_n)  count_n <= count_n + 10'd1;

    assign stopped_n = sync_stop_n[1];

    // ========================================================================
    // Result
    // ========================================================================
    // The winner ends at exactly final_count and the loser below it. When
    // ring_n ends the window, count_p is cut at a random point of its own
    // cycle and reads low by between one half and one count, so one count is
    // added. Without it the code at balance is -1 instead of 0.
    logic         [9:0]  final_p;
    logic         [9:0]  final_n;
    logic         [9:0]  final_count;
    logic                n_ended;
    logic signed  [11:0] difference;
    logic         [7:0]  code_next;

    // The counters reach the subtractor only once the stopped level reads
    // high in clk, so it and the code flops stay still while the rings count.
    klaro_operand_gate gate_p (
        .value  (count_p),
        .enable (stopped),
        .gated  (final_p)
    );

    klaro_operand_gate gate_n (
        .value  (count_n),
        .enable (stopped),
        .gated  (final_n)
    );

    assign final_count = fine_mode ? FINE_FINAL_COUNT : COARSE_FINAL_COUNT;
    assign n_ended     = (final_n == final_count) && (final_p != final_count);
    assign difference  = $signed({2'b00, final_p}) - $signed({2'b00, final_n})
                       + $signed({11'b0, n_ended});

    assign code_next = (difference > 12'sd127)  ? 8'h7f
                     : (difference < -12'sd128) ? 8'h80
                     : difference[7:0];

    // Code clock ticks on finish only
    always_ff @(posedge code_clock or negedge reset_n)
        if (!reset_n) code <= '0;
        else          code <= code_next;

    // ========================================================================
    // Stopped levels
    // ========================================================================
    // One synchroniser carries both stopped levels: their AND while run is
    // high, their OR while it is low. Run switches only when both levels are
    // equal or right after a clk edge, so any glitch of the mux has settled
    // long before the next sample. A stale low after a time-out is flushed by
    // CLEAR_CYCLES, as before.
    logic       stopped_level;
    logic [1:0] sync_stopped;

    assign stopped_level = run ? (stopped_p & stopped_n) : (stopped_p | stopped_n);

    always_ff @(posedge sample_clock or negedge reset_n)
        if (!reset_n) sync_stopped <= 2'b00;
        else          sync_stopped <= {sync_stopped[0], stopped_level};

    assign stopped = sync_stopped[1];

    // ========================================================================
    // Sequencer
    // ========================================================================
    // Cycles times the power-on wait, then each conversion and its clear. Its
    // two low bits run on clk, the next two on the sample clock and the rest
    // on the state clock, and each part is clocked whenever it can change.
    assign accept     = start & ready & !busy;
    assign finish     = run & stopped;
    assign timeout_cycles = fine_mode ? FINE_TIMEOUT : COARSE_TIMEOUT;
    assign timeout    = run & !stopped & (cycles == timeout_cycles - 12'd1);
    assign clear_done = busy & !run & !stopped & (cycles >= CLEAR_CYCLES);

    // The power-on wait runs with en low too, because the supply may still
    // be ramping when rst_n rises, whatever en does.
    always_comb begin
        cycles_next = cycles;
        if (!powered) begin
            if (cycles != POWER_CYCLES) cycles_next = cycles + 12'd1;
        end else if (!enabled)
            cycles_next = '0;
        else if (accept || finish || timeout)
            cycles_next = '0;
        else if (busy && cycles != timeout_cycles)
            cycles_next = cycles + 12'd1;
    end

    logic [1:0] cycles_low;
    logic [1:0] cycles_middle;
    logic [7:0] cycles_high;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cycles_low <= '0;
        else          cycles_low <= cycles_next[1:0];

    always_ff @(posedge sample_clock or negedge reset_n)
        if (!reset_n) cycles_middle <= '0;
        else          cycles_middle <= cycles_next[3:2];

    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n) cycles_high <= '0;
        else          cycles_high <= cycles_next[11:4];

    assign cycles = {cycles_high, cycles_middle, cycles_low};

    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n)                    powered <= 1'b0;
        else if (cycles == POWER_CYCLES) powered <= 1'b1;

    // Bias wake-up after en, counted beside the power-on wait
    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n)                 wake <= '0;
        else if (!enabled)            wake <= '0;
        else if (wake != WAKE_CYCLES) wake <= wake + 8'd1;

    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n)                            ready <= 1'b0;
        else if (!enabled)                       ready <= 1'b0;
        else if (powered && wake == WAKE_CYCLES) ready <= 1'b1;

    // Fine is sampled at an accepted start only, so a conversion never
    // changes mode.
    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n)    fine_mode <= 1'b0;
        else if (accept) fine_mode <= fine;

    // After valid or a time-out, busy stays high and the ring domains stay
    // cleared until the stopped level reads low in clk. A start that closely
    // follows can then never meet counters that still hold the last result.
    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n) begin
            run        <= 1'b0;
            busy       <= 1'b0;
            ring_clear <= 1'b1;
            valid      <= 1'b0;
            fault      <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (!enabled) begin
                run        <= 1'b0;
                busy       <= 1'b0;
                ring_clear <= 1'b1;
            end else if (accept) begin
                run        <= 1'b1;
                busy       <= 1'b1;
                fault      <= 1'b0;
            end else if (finish) begin
                run        <= 1'b0;
                ring_clear <= 1'b1;
                valid      <= 1'b1;
            end else if (timeout) begin
                run        <= 1'b0;
                ring_clear <= 1'b1;
                fault      <= 1'b1;
            end else if (clear_done) begin
                busy       <= 1'b0;
                ring_clear <= 1'b0;
            end else if (!busy) begin
                ring_clear <= 1'b0;
            end
        end

endmodule

// ============================================================================
// Clock gate
// ============================================================================
// Synthesis maps OPENROAD_CLKGATE onto the kit's integrated clock gate. The
// model below is the same latch and AND gate for simulation.
module klaro_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (
        .CK  (clock),
        .E   (enable),
        .GCK (gated_clock)
    );
`else
    logic enable_latched;

    always_latch
        if (!clock) enable_latched <= enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule

// ============================================================================
// Operand gate
// ============================================================================
// The AND gates are kept in a module of their own, because synthesis folds
// them into the subtractor behind them otherwise, and the subtractor then
// toggles with the counters again.
(* keep_hierarchy *)
module klaro_operand_gate (
    input  logic [9:0] value,
    input  logic       enable,
    output logic [9:0] gated
);

    assign gated = value & {10{enable}};

endmodule
