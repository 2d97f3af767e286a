// ============================================================================
// klaro_ctrl_tb.sv  self-checking testbench of klaro_ctrl
// ============================================================================
`timescale 1ps / 1ps

// ============================================================================
// Free-running ring clock
// ============================================================================
// The period is read every half cycle. A phase shift is inserted once at the
// end of a low phase, and a hold stops the clock low at the same point.
module ring_clock (
    output logic clock
);

    int unsigned period  = 45455;
    int unsigned shift   = 0;
    bit          running = 1'b0;
    bit          hold    = 1'b0;
    bit          held    = 1'b0;

    initial begin
        clock = 1'b0;
        wait (running);
        forever begin
            if (hold) begin
                held = 1'b1;
                wait (!hold);
                held = 1'b0;
            end
            clock = 1'b1;
            #(period / 2);
            clock = 1'b0;
            #(period - period / 2);
            if (shift != 0) begin
                #(shift);
                shift = 0;
            end
        end
    end

endmodule

// ============================================================================
// Testbench
// ============================================================================
module klaro_ctrl_tb;

    localparam int unsigned CLK_HALF     = 10000;
    localparam int unsigned PERIOD_7MHZ  = 142857;
    localparam int unsigned PERIOD_21MHZ = 47619;
    localparam int unsigned PERIOD_22MHZ = 45455;
    localparam int          SPREAD_RUNS  = 200;
    localparam int          R1_RUNS      = 1000;
    localparam int          MAX_PRINTED  = 40;
    localparam int          MAX_FAILURES = 200;
    localparam int          POWER_CYCLES = 500;
    localparam int          WAKE_CYCLES  = 150;
    localparam int          READY_SLACK  = 7;
    localparam int          FINE_RUNS    = 60;
    localparam int          COARSE_LIMIT = 800;
    localparam int          FINE_LIMIT   = 3200;
    localparam int          IDLE_LIMIT   = 4000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       start;
    logic       fine = 1'bz;
    logic       clk_p;
    logic       clk_n;
    logic [7:0] code;
    logic       valid;
    logic       busy;
    logic       ready;
    logic       fault;

    int  failures       = 0;
    int  unknown        = 0;
    int  printed        = 0;
    int  valid_count    = 0;
    bit  reset_released = 1'b0;
    int  seed;

    klaro_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .start (start),
        .fine  (fine),
        .clk_p (clk_p),
        .clk_n (clk_n),
        .code  (code),
        .valid (valid),
        .busy  (busy),
        .ready (ready),
        .fault (fault)
    );

    ring_clock ring_p (.clock(clk_p));
    ring_clock ring_n (.clock(clk_n));

    // ========================================================================
    // Reset copies
    // ========================================================================
    // Three more controllers see the power-up from unknown state with fine
    // tied low, high and unknown. They never start, and their clocks stop
    // once the reset section has checked them.
    bit          reset_copies = 1'b1;
    logic        copy_clk;
    logic        copy_clk_p;
    logic        copy_clk_n;
    logic [11:0] copy_outputs [3];
    logic        copy_fine    [3] = '{1'b0, 1'b1, 1'bx};

    assign copy_clk   = clk   & reset_copies;
    assign copy_clk_p = clk_p & reset_copies;
    assign copy_clk_n = clk_n & reset_copies;

    for (genvar i = 0; i < 3; i++) begin : copy
        klaro_ctrl ctrl (
            .clk   (copy_clk),
            .rst_n (rst_n),
            .en    (en),
            .start (1'b0),
            .fine  (copy_fine[i]),
            .clk_p (copy_clk_p),
            .clk_n (copy_clk_n),
            .code  (copy_outputs[i][7:0]),
            .valid (copy_outputs[i][8]),
            .busy  (copy_outputs[i][9]),
            .ready (copy_outputs[i][10]),
            .fault (copy_outputs[i][11])
        );
    end

    always #(CLK_HALF) clk = ~clk;

    // ========================================================================
    // Monitors
    // ========================================================================
    logic [11:0] outputs;
    int          reset_cycles   = 0;
    int          enabled_cycles = 0;
    logic        ready_seen     = 1'b0;
    string       section        = "RST";

    assign outputs = {fault, ready, busy, valid, code};

    always @(negedge clk) begin
        if (valid === 1'b1) valid_count++;

        // The bits are counted only when the XOR of all of them is unknown,
        // because a loop on every edge would multiply the run time.
        if (reset_released && ^{outputs, copy_outputs[0], copy_outputs[1], copy_outputs[2]} === 1'bx)
            for (int i = 0; i < 12; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
                for (int j = 0; j < 3; j++)
                    if (copy_outputs[j][i] !== 1'b0 && copy_outputs[j][i] !== 1'b1) unknown++;
            end
    end

    // An unknown fine at an accepted start is counted as an unknown output,
    // because RTL simulation masks the unknown mode it loads and no output
    // shows it. The reset copies never start, so only the main one is watched.
    always @(posedge clk)
        if (reset_released && start === 1'b1 && ready === 1'b1 && busy === 1'b0
            && fine !== 1'b0 && fine !== 1'b1)
            unknown++;

    // Both waits are counted in clk edges seen with the input high. Stimulus
    // changes at negedge clk, so counting at posedge and judging ready as it
    // changes leaves no race between a case and this monitor.
    always @(posedge clk) begin
        if (rst_n !== 1'b1)                reset_cycles = 0;
        else                               reset_cycles++;
        if (rst_n !== 1'b1 || en !== 1'b1) enabled_cycles = 0;
        else                               enabled_cycles++;
    end

    // Ready rises once both waits are over, within the slack of the later
    always @(ready) begin
        if (reset_released && ready === 1'b1 && ready_seen !== 1'b1) begin
            if (reset_cycles < POWER_CYCLES || enabled_cycles < WAKE_CYCLES)
                miss(section, $sformatf("ready early, %0d cycles after rst_n and %0d after en",
                                        reset_cycles, enabled_cycles));
            else if (reset_cycles - POWER_CYCLES > READY_SLACK && enabled_cycles - WAKE_CYCLES > READY_SLACK)
                miss(section, $sformatf("ready late, %0d cycles after rst_n and %0d after en",
                                        reset_cycles, enabled_cycles));
        end
        ready_seen = ready;
    end

    // ========================================================================
    // Helpers
    // ========================================================================
    // A broken design would otherwise wait out every time limit
    task automatic miss(input string label, input string detail);
        failures++;
        if (printed < MAX_PRINTED)
            $display("miss  %-4s %s (at %0t ps)", label, detail, $time);
        printed++;
        if (failures >= MAX_FAILURES) begin
            $display("stopped after %0d misses", failures);
            finish_run();
        end
    endtask

    task automatic finish_run();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    endtask

    function automatic real ideal_code(input int unsigned period_p, input int unsigned period_n,
                                       input logic mode);
        real window;
        window = (mode === 1'b1) ? 512.0 : 128.0;
        if (period_p < period_n)      return  window * (1.0 - real'(period_p) / real'(period_n));
        else if (period_p > period_n) return -window * (1.0 - real'(period_n) / real'(period_p));
        else                          return 0.0;
    endfunction

    function automatic real saturate(input real value);
        if (value > 127.0)       return 127.0;
        else if (value < -128.0) return -128.0;
        else                     return value;
    endfunction

    function automatic int unsigned period_of(input real frequency_mhz);
        return int'(1.0e6 / frequency_mhz);
    endfunction

    // Faster ring at 22 MHz, ratio is f_p/f_n
    task automatic set_ratio(input real ratio);
        if (ratio >= 1.0) begin
            ring_p.period = PERIOD_22MHZ;
            ring_n.period = int'(PERIOD_22MHZ * ratio);
        end else begin
            ring_n.period = PERIOD_22MHZ;
            ring_p.period = int'(PERIOD_22MHZ / ratio);
        end
    endtask

    // New random phase of both rings, applied while the controller is idle
    task automatic shift_rings();
        ring_p.shift = 1 + $urandom % ring_p.period;
        ring_n.shift = 1 + $urandom % ring_n.period;
        wait (ring_p.shift == 0 && ring_n.shift == 0);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // The monitor judges when ready rises. The limit here is longer than
    // either wait, so a late ready is reported as late rather than missing.
    task automatic wait_ready(input string label);
        int cycles;
        cycles = 0;
        while (!ready && cycles < POWER_CYCLES + WAKE_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (!ready) miss(label, "ready never rose");
    endtask

    // Wait for busy low, return the cycles waited
    task automatic wait_idle(input string label, output int cycles);
        cycles = 0;
        while (busy && cycles < IDLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (busy) miss(label, "busy stuck high");
    endtask

    // One conversion from idle with fresh ring phases
    task automatic convert(input string label, output int result, output int valids);
        int previous;
        int cycles;
        shift_rings();
        repeat ($urandom % 4) @(negedge clk);
        pulse_start();
        if (!busy) miss(label, "start not accepted");
        previous = valid_count;
        wait_idle(label, cycles);
        valids = valid_count - previous;
        result = $signed(code);
    endtask

    // Within 1 count of the ideal, both bounds saturated as the code is
    task automatic check_code(input string label, input int result, input int valids, input real ideal);
        if (valids != 1)
            miss(label, $sformatf("%0d valid pulses for one start", valids));
        if (fault)
            miss(label, "fault after a good conversion");
        if (real'(result) > saturate(ideal + 1.0) || real'(result) < saturate(ideal - 1.0))
            miss(label, $sformatf("code %0d, expected %.2f", result, ideal));
        if ((ideal > 0.0 && result < 0) || (ideal < 0.0 && result > 0))
            miss(label, $sformatf("code %0d has the wrong sign, expected %.2f", result, ideal));
    endtask

    // Repeated conversions at the present ring periods
    task automatic run_ratio(input string label, input int runs, input logic mode,
                             output int lowest, output int highest, output real mean);
        int  result;
        int  valids;
        real ideal;
        real sum;
        fine    = mode;
        ideal   = ideal_code(ring_p.period, ring_n.period, mode);
        lowest  = 1000;
        highest = -1000;
        sum     = 0.0;
        for (int run = 0; run < runs; run++) begin
            convert(label, result, valids);
            check_code(label, result, valids, ideal);
            if (result < lowest)  lowest  = result;
            if (result > highest) highest = result;
            sum += result;
        end
        mean = sum / runs;
        $display("%-4s %-6s f_p/f_n %6.4f  T_p %6.0f ps  T_n %6.0f ps  ideal %8.3f  codes %4d to %4d  mean %8.3f",
                 label, mode ? "fine" : "coarse", real'(ring_n.period) / real'(ring_p.period),
                 real'(ring_p.period), real'(ring_n.period),
                 ideal, lowest, highest, mean);
    endtask

    // ========================================================================
    // R1  7 and 21 MHz, both orders
    // ========================================================================
    task automatic case_r1();
        int  lowest;
        int  highest;
        real mean;
        ring_p.period = PERIOD_21MHZ;
        ring_n.period = PERIOD_7MHZ;
        run_ratio("R1", R1_RUNS, 1'b0, lowest, highest, mean);
        ring_p.period = PERIOD_7MHZ;
        ring_n.period = PERIOD_21MHZ;
        run_ratio("R1", R1_RUNS, 1'b0, lowest, highest, mean);
    endtask

    // ========================================================================
    // R5  spread over random phases, away from balance
    // ========================================================================
    task automatic case_r5();
        real ratios[3] = '{0.45, 0.7, 2.2};
        int  lowest;
        int  highest;
        real mean;
        foreach (ratios[i])
            for (int order = 0; order < 2; order++) begin
                real ratio;
                ratio = (order == 0) ? ratios[i] : 1.0 / ratios[i];
                set_ratio(ratio);
                run_ratio("R5", SPREAD_RUNS, 1'b0, lowest, highest, mean);
                if (highest - lowest > 1)
                    miss("R5", $sformatf("spread of %0d counts at f_p/f_n %.4f", highest - lowest, ratio));
            end
    endtask

    // ========================================================================
    // R6  near balance, sign and mean
    // ========================================================================
    task automatic case_r6();
        real ratios[4]      = '{1.005, 0.995, 0.42, 1.0 / 0.42};
        real frequencies[4] = '{11.5, 22.0, 35.0, 50.0};
        int  lowest;
        int  highest;
        real mean;
        real ideal;
        foreach (ratios[i]) begin
            set_ratio(ratios[i]);
            ideal = ideal_code(ring_p.period, ring_n.period, 1'b0);
            run_ratio("R6", SPREAD_RUNS, 1'b0, lowest, highest, mean);
            if ((ideal > 0.0) != (mean > 0.0))
                miss("R6", $sformatf("mean code %.3f against %.3f", mean, ideal));
        end

        // exactly equal periods, mean set by the preset of count_n
        foreach (frequencies[i]) begin
            ring_p.period = period_of(frequencies[i]);
            ring_n.period = period_of(frequencies[i]);
            run_ratio("R6", SPREAD_RUNS, 1'b0, lowest, highest, mean);
            if (mean > 0.5 || mean < -0.5)
                miss("R6", $sformatf("mean code %.3f at balance, %.1f MHz", mean, frequencies[i]));
        end
    endtask

    // ========================================================================
    // R8  enable, reset, start and time-out sequences
    // ========================================================================
    task automatic expect_quiet(input string label, input int cycles, input string what);
        int previous;
        previous = valid_count;
        repeat (cycles) begin
            @(negedge clk);
            if (busy) begin
                miss(label, $sformatf("busy high %s", what));
                break;
            end
        end
        if (valid_count != previous) miss(label, $sformatf("valid %s", what));
    endtask

    task automatic good_conversion(input string label);
        int result;
        int valids;
        convert(label, result, valids);
        check_code(label, result, valids, ideal_code(ring_p.period, ring_n.period, fine));
    endtask

    // Stopped ring from before the start. The watchdog is that of the mode
    // taken at the start, also when fine is flipped right after it.
    task automatic time_out(input string label, input bit stop_p, input bit flip);
        int limit;
        int cycles;
        int previous;
        if (stop_p) begin
            ring_p.hold = 1'b1;
            wait (ring_p.held);
        end else begin
            ring_n.hold = 1'b1;
            wait (ring_n.held);
        end
        limit = fine ? FINE_LIMIT : COARSE_LIMIT;
        pulse_start();
        if (flip) fine = !fine;
        if (!busy)  miss(label, "start not accepted with a stopped ring");
        if (fault)  miss(label, "fault not cleared by start");
        previous = valid_count;
        wait_idle(label, cycles);
        cycles++;
        if (cycles < limit || cycles > limit + 10)
            miss(label, $sformatf("time-out after %0d cycles, expected %0d", cycles, limit));
        if (!fault) miss(label, "no fault after a time-out");
        if (valid_count != previous) miss(label, "valid after a time-out");
    endtask

    // A conversion in the given mode aborted by en or rst_n after a random
    // number of clk cycles, then a coarse conversion that must be good.
    task automatic abort_by_en(input string label, input logic mode, input int earliest, input int spread);
        int previous;
        fine = mode;
        shift_rings();
        pulse_start();
        repeat (earliest + $urandom % spread) @(negedge clk);
        en = 1'b0;
        fine = 1'b0;
        ring_p.hold = 1'b1;
        ring_n.hold = 1'b1;
        previous = valid_count;
        repeat (4) @(negedge clk);
        if (busy) miss(label, "busy high after en fell");
        expect_quiet(label, 100, "with en low");
        ring_p.hold = 1'b0;
        ring_n.hold = 1'b0;
        @(negedge clk) en = 1'b1;
        wait_ready(label);
        if (valid_count != previous) miss(label, "valid after an abort by en");
        good_conversion(label);
    endtask

    task automatic abort_by_reset(input string label, input logic mode, input int earliest, input int spread);
        int previous;
        fine = mode;
        shift_rings();
        pulse_start();
        repeat (earliest + $urandom % spread) @(negedge clk);
        #($urandom % (2 * CLK_HALF));
        rst_n = 1'b0;
        fine  = 1'b0;
        #1;
        if (busy !== 1'b0 || valid !== 1'b0 || ready !== 1'b0)
            miss(label, "busy, valid or ready not cleared by rst_n");
        previous = valid_count;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait_ready(label);
        if (valid_count != previous) miss(label, "valid after an abort by rst_n");
        good_conversion(label);
    endtask

    task automatic case_r8();
        int result;
        int valids;
        int previous;
        int cycles;
        ring_p.period = period_of(24.0);
        ring_n.period = period_of(19.0);

        // start with en low
        $display("R8   start with en low");
        @(negedge clk) en = 1'b0;
        ring_p.hold = 1'b1;
        ring_n.hold = 1'b1;
        repeat (5) @(negedge clk);
        if (ready) miss("R8", "ready high with en low");
        pulse_start();
        expect_quiet("R8", 100, "after a start with en low");

        // start before ready
        $display("R8   start before ready");
        ring_p.hold = 1'b0;
        ring_n.hold = 1'b0;
        @(negedge clk) en = 1'b1;
        repeat (100) @(negedge clk);
        pulse_start();
        expect_quiet("R8", 5, "after a start before ready");
        wait_ready("R8");
        good_conversion("R8");

        // en low mid-conversion, rings stop with the bias
        $display("R8   en low mid-conversion");
        abort_by_en("R8", 1'b0, 50, 200);

        // rst_n low mid-conversion, at a random point of clk
        $display("R8   rst_n low mid-conversion");
        abort_by_reset("R8", 1'b0, 50, 200);

        // en low for one clk cycle, at every phase of the gated clocks
        $display("R8   one-cycle en pulse mid-conversion");
        for (int offset = 0; offset < 16; offset++) begin
            shift_rings();
            pulse_start();
            repeat (60 + offset) @(negedge clk);
            previous = valid_count;
            en = 1'b0;
            @(negedge clk) en = 1'b1;
            repeat (6) @(negedge clk);
            if (busy || ready) miss("R8", $sformatf("one-cycle en pulse at offset %0d not seen", offset));
            wait_ready("R8");
            if (valid_count != previous) miss("R8", "valid after a one-cycle en pulse");
        end
        good_conversion("R8");

        // start while busy
        $display("R8   start while busy");
        shift_rings();
        pulse_start();
        previous = valid_count;
        repeat (3) begin
            repeat (20 + $urandom % 100) @(negedge clk);
            pulse_start();
        end
        wait_idle("R8", cycles);
        check_code("R8", $signed(code), valid_count - previous, ideal_code(ring_p.period, ring_n.period, fine));
        expect_quiet("R8", 300, "after a start while busy");

        // stopped ring, then a normal start clears fault
        $display("R8   stopped ring_p, then ring_n");
        for (int which = 0; which < 2; which++) begin
            time_out("R8", which == 0, 1'b0);
            ring_p.hold = 1'b0;
            ring_n.hold = 1'b0;
            repeat (10) @(negedge clk);
            if (!fault) miss("R8", "fault did not hold until the next start");
            good_conversion("R8");
            if (fault) miss("R8", "fault not cleared by the next start");
        end

        // ring stops mid-conversion
        $display("R8   ring_n stops mid-conversion");
        shift_rings();
        pulse_start();
        repeat (20 + $urandom % 100) @(negedge clk);
        ring_n.hold = 1'b1;
        previous = valid_count;
        wait_idle("R8", cycles);
        if (!fault) miss("R8", "no fault after ring_n stopped mid-conversion");
        if (valid_count != previous) miss("R8", "valid after ring_n stopped mid-conversion");
        ring_n.hold = 1'b0;
        good_conversion("R8");

        // start on the first idle cycle after valid, with a new ratio
        $display("R8   start on the first idle cycle after valid");
        for (int run = 0; run < 100; run++) begin
            int unsigned next_p;
            int unsigned next_n;
            next_p = (run % 2) ? period_of(22.0) : period_of(10.0);
            next_n = (run % 2) ? period_of(10.0) : period_of(22.0);
            shift_rings();
            pulse_start();
            previous = valid_count;
            while (!valid && busy) @(negedge clk);
            ring_p.period = next_p;
            ring_n.period = next_n;
            start = 1'b1;
            @(negedge clk);
            while (busy) @(negedge clk);
            @(negedge clk) start = 1'b0;
            if (!busy) miss("R8", "start on the first idle cycle not accepted");
            wait_idle("R8", cycles);
            valids = valid_count - previous - 1;
            check_code("R8", $signed(code), valids, ideal_code(next_p, next_n, fine));
        end

        // start on the first idle cycle after a time-out
        $display("R8   start on the first idle cycle after a time-out");
        for (int run = 0; run < 6; run++) begin
            time_out("R8", run % 2, 1'b0);
            ring_p.hold = 1'b0;
            ring_n.hold = 1'b0;
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            if (!busy)  miss("R8", "start after a time-out not accepted");
            if (fault)  miss("R8", "fault not cleared by a start after a time-out");
            previous = valid_count;
            wait_idle("R8", cycles);
            check_code("R8", $signed(code), valid_count - previous, ideal_code(ring_p.period, ring_n.period, fine));
        end
    endtask

    // ========================================================================
    // R8a-f  power-on and wake waits before ready
    // ========================================================================
    // Reset pulse ending at a negedge, en set on release
    task automatic power_up(input bit enable);
        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        en    = enable;
    endtask

    task automatic expect_not_ready(input string label, input int cycles, input string what);
        repeat (cycles) begin
            @(negedge clk);
            if (ready) begin
                miss(label, $sformatf("ready high %s", what));
                break;
            end
        end
    endtask

    task automatic late_enable(input string label, input int delay);
        section = label;
        $display("%s  en raised %0d cycles after rst_n", label, delay);
        en = 1'b0;
        power_up(1'b0);
        expect_not_ready(label, delay, "with en low");
        en = 1'b1;
        wait_ready(label);
        good_conversion(label);
    endtask

    task automatic case_ready();
        int pauses[3][2] = '{'{200, 300}, '{300, 450}, '{400, 700}};

        ring_p.period = period_of(24.0);
        ring_n.period = period_of(19.0);

        // en raised together with rst_n, power-on wait ends later
        section = "R8a";
        $display("R8a  en raised with rst_n");
        en = 1'b0;
        power_up(1'b1);
        wait_ready("R8a");
        good_conversion("R8a");

        // en raised long after rst_n, and 400 cycles after, where the wake
        // wait ends later
        late_enable("R8b", 2000);
        late_enable("R8c", 400);

        // en dropped and raised again after ready, no new power-on wait
        section = "R8d";
        $display("R8d  en dropped and raised after ready");
        for (int low = 1; low <= 100; low *= 10) begin
            @(negedge clk) en = 1'b0;
            if (low > 3) begin
                repeat (3) @(negedge clk);
                expect_not_ready("R8d", low - 3, "with en low");
            end else
                repeat (low) @(negedge clk);
            en = 1'b1;
            repeat (3) @(negedge clk);
            if (ready) miss("R8d", $sformatf("ready still high after en low for %0d cycles", low));
            wait_ready("R8d");
        end
        good_conversion("R8d");

        // en dropped and raised again during the power-on wait
        section = "R8e";
        $display("R8e  en dropped and raised during the power-on wait");
        foreach (pauses[i]) begin
            en = 1'b0;
            power_up(1'b1);
            repeat (pauses[i][0]) @(negedge clk);
            en = 1'b0;
            expect_not_ready("R8e", pauses[i][1] - pauses[i][0], "with en low");
            en = 1'b1;
            wait_ready("R8e");
        end
        good_conversion("R8e");

        // rst_n pulsed low again after ready, new power-on wait
        section = "R8f";
        $display("R8f  rst_n pulsed low after ready");
        repeat (20) @(negedge clk);
        #($urandom % (2 * CLK_HALF));
        rst_n = 1'b0;
        #1;
        if (ready !== 1'b0) miss("R8f", "ready not cleared by rst_n");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait_ready("R8f");
        good_conversion("R8f");
    endtask

    // ========================================================================
    // F1  fine mode at ratios in both orders, beside coarse
    // ========================================================================
    task automatic case_f1();
        real ratios[3]      = '{1.2, 1.05, 1.005};
        real frequencies[2] = '{11.5, 50.0};
        int  lowest;
        int  highest;
        real mean;
        real ideal;
        foreach (ratios[i])
            for (int order = 0; order < 2; order++) begin
                real ratio;
                ratio = (order == 0) ? ratios[i] : 1.0 / ratios[i];
                set_ratio(ratio);
                run_ratio("F1", 20, 1'b0, lowest, highest, mean);
                ideal = ideal_code(ring_p.period, ring_n.period, 1'b1);
                run_ratio("F1", FINE_RUNS, 1'b1, lowest, highest, mean);
                if (highest - lowest > 1)
                    miss("F1", $sformatf("fine spread of %0d counts at f_p/f_n %.4f", highest - lowest, ratio));
                if ((ideal > 0.0) != (mean > 0.0))
                    miss("F1", $sformatf("fine mean code %.3f against %.3f", mean, ideal));
            end

        // Equal periods at the slowest and fastest ring. At 11.5 MHz a fine
        // conversion takes about 2240 clk cycles, well past the coarse watchdog.
        foreach (frequencies[i]) begin
            ring_p.period = period_of(frequencies[i]);
            ring_n.period = period_of(frequencies[i]);
            run_ratio("F1", 20, 1'b1, lowest, highest, mean);
            if (mean > 0.5 || mean < -0.5)
                miss("F1", $sformatf("fine mean code %.3f at balance, %.1f MHz", mean, frequencies[i]));
        end
    endtask

    // ========================================================================
    // F2  fine changed between conversions and while busy
    // ========================================================================
    // At f_p/f_n = 1.2 the coarse code is near 21 and the fine code near 85.
    // Conversions while busy alternate the faster ring, so that ring_n also
    // ends the window with the mode pin flipped.
    task automatic case_f2();
        int   result;
        int   valids;
        int   previous;
        int   cycles;
        logic mode;
        set_ratio(1.2);

        // between conversions
        $display("F2   fine changed between conversions");
        for (int run = 0; run < 30; run++) begin
            mode = (run % 3 == 0);
            repeat (1 + $urandom % 20) @(negedge clk);
            fine = mode;
            convert("F2", result, valids);
            check_code("F2", result, valids, ideal_code(ring_p.period, ring_n.period, mode));
        end

        // Set with start and flipped on the next cycle, then flipped again
        // with a start while busy. The next start takes the last value.
        $display("F2   fine changed while busy");
        for (int run = 0; run < 20; run++) begin
            mode = run % 2;
            set_ratio((run % 4 < 2) ? 1.2 : 1.0 / 1.2);
            shift_rings();
            @(negedge clk);
            start = 1'b1;
            fine  = mode;
            @(negedge clk);
            start = 1'b0;
            fine  = !mode;
            if (!busy) miss("F2", "start not accepted");
            previous = valid_count;
            repeat (2) begin
                repeat (10 + $urandom % 50) @(negedge clk);
                if (busy) begin
                    fine = !fine;
                    pulse_start();
                end
            end
            if (!busy) miss("F2", "conversion ended before the mode changes were done");
            wait_idle("F2", cycles);
            check_code("F2", $signed(code), valid_count - previous,
                       ideal_code(ring_p.period, ring_n.period, mode));
            good_conversion("F2");
        end

        // start on the first idle cycle after valid, in the other mode
        $display("F2   start in the other mode on the first idle cycle after valid");
        for (int run = 0; run < 20; run++) begin
            mode = fine;
            shift_rings();
            pulse_start();
            previous = valid_count;
            while (!valid && busy) @(negedge clk);
            start = 1'b1;
            fine  = !mode;
            @(negedge clk);
            while (busy) @(negedge clk);
            @(negedge clk) start = 1'b0;
            if (!busy) miss("F2", "start on the first idle cycle not accepted");
            wait_idle("F2", cycles);
            valids = valid_count - previous - 1;
            check_code("F2", $signed(code), valids, ideal_code(ring_p.period, ring_n.period, !mode));
        end
    endtask

    // ========================================================================
    // F3  saturation in fine mode
    // ========================================================================
    // Ideal fine codes of 127.5 and -128.5 straddle the limits, and a ratio
    // of 1.5 saturates fine mode while coarse mode reads about 43.
    task automatic case_f3();
        real ratios[6] = '{1.3316, 0.74902, 1.5, 1.0 / 1.5, 3.0, 1.0 / 3.0};
        int  lowest;
        int  highest;
        real mean;
        foreach (ratios[i]) begin
            set_ratio(ratios[i]);
            if (i == 2 || i == 3) run_ratio("F3", 20, 1'b0, lowest, highest, mean);
            run_ratio("F3", 20, 1'b1, lowest, highest, mean);
        end
    endtask

    // ========================================================================
    // F4  watchdog in fine mode
    // ========================================================================
    task automatic case_f4();
        int start_cycles;
        int cycles;
        int previous;
        ring_p.period = period_of(24.0);
        ring_n.period = period_of(19.0);

        // stopped ring from before the start
        $display("F4   stopped ring_p, then ring_n, in fine mode");
        fine = 1'b1;
        for (int which = 0; which < 2; which++) begin
            time_out("F4", which == 0, 1'b0);
            ring_p.hold = 1'b0;
            ring_n.hold = 1'b0;
            good_conversion("F4");
            if (fault) miss("F4", "fault not cleared by the next start");
        end

        // Ring_n stops after the coarse watchdog would have ended the
        // conversion, and at least 100 cycles before the fine window ends
        // (about 1070 cycles at 24 MHz).
        $display("F4   ring_n stops mid-conversion in fine mode");
        shift_rings();
        pulse_start();
        start_cycles = 820 + $urandom % 150;
        repeat (start_cycles) @(negedge clk);
        if (!busy) miss("F4", "fine conversion ended before its window");
        ring_n.hold = 1'b1;
        previous = valid_count;
        wait_idle("F4", cycles);
        cycles += start_cycles + 1;
        if (cycles < FINE_LIMIT || cycles > FINE_LIMIT + 10)
            miss("F4", $sformatf("time-out after %0d cycles, expected %0d", cycles, FINE_LIMIT));
        if (!fault) miss("F4", "no fault after ring_n stopped mid-conversion");
        if (valid_count != previous) miss("F4", "valid after ring_n stopped mid-conversion");
        ring_n.hold = 1'b0;
        good_conversion("F4");

        // fine flipped right after the start leaves the watchdog alone
        $display("F4   fine flipped after a start with a stopped ring");
        for (int run = 0; run < 4; run++) begin
            fine = run % 2;
            time_out("F4", run < 2, 1'b1);
            ring_p.hold = 1'b0;
            ring_n.hold = 1'b0;
            good_conversion("F4");
        end
    endtask

    // ========================================================================
    // F5  aborts of a fine conversion
    // ========================================================================
    // Coarse conversions follow, so a mode left over from the abort shows.
    task automatic case_f5();
        ring_p.period = period_of(24.0);
        ring_n.period = period_of(19.0);

        $display("F5   en low mid-conversion in fine mode");
        abort_by_en("F5", 1'b1, 300, 600);

        $display("F5   rst_n low mid-conversion in fine mode");
        abort_by_reset("F5", 1'b1, 300, 600);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    int misses_before;

    task automatic summary(input string label);
        $display("%-4s misses %0d", label, failures - misses_before);
        misses_before = failures;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("seed %0d", seed);
        void'($urandom(seed));

        // power-up with every flop unknown
        rst_n = 1'b1;
        en    = 1'b1;
        start = 1'b0;
        ring_p.period = PERIOD_22MHZ;
        ring_n.period = PERIOD_22MHZ;
        ring_p.shift  = 1 + $urandom % PERIOD_22MHZ;
        ring_n.shift  = 1 + $urandom % PERIOD_22MHZ;
        ring_p.running = 1'b1;
        ring_n.running = 1'b1;
        repeat (5) @(negedge clk);
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        reset_released = 1'b1;
        wait_ready("RST");

        // reset copies, every output known and ready with the main controller
        foreach (copy_outputs[i])
            if (copy_outputs[i] !== 12'h400)
                miss("RST", $sformatf("copy with fine %b reads %b after reset", copy_fine[i], copy_outputs[i]));
        reset_copies = 1'b0;
        fine         = 1'b0;

        misses_before = failures;
        section = "R1";
        case_r1();
        summary("R1");
        section = "R5";
        case_r5();
        summary("R5");
        section = "R6";
        case_r6();
        summary("R6");
        section = "R8";
        case_r8();
        summary("R8");
        case_ready();
        summary("R8a-f");
        section = "F1";
        case_f1();
        summary("F1");
        section = "F2";
        case_f2();
        summary("F2");
        section = "F3";
        case_f3();
        summary("F3");
        section = "F4";
        case_f4();
        summary("F4");
        section = "F5";
        case_f5();
        summary("F5");

        finish_run();
    end

endmodule
