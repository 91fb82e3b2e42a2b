// ============================================================================
// tb_logic.sv   Self-checking tune_ctrl testbench around the loop model
// ============================================================================
`timescale 1ns/1ps

module tb_logic;

    localparam int WINDOW    = 256;
    localparam int TIMEOUT   = 64;
    localparam int KICK_HIGH = 40;     // ref edges from the start, 21.4 MHz
    localparam int KICK_LOW  = 20;     // ref edges from the start, 10.7 MHz

    // The loop model settles inside the first window after release, so lock
    // must rise at the end of that window or the next.
    localparam int LOCK_WINDOWS = 2;

    `include "dut.svh"

    master_loop loop (
        .en      (en),
        .rng     (rng),
        .ref_clk (ref_clk),
        .pfdrst  (pfdrst),
        .pre     (pre),
        .kick    (kick),
        .mclk    (mclk),
        .flo     (flo),
        .fhi     (fhi)
    );

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    // Outputs are read at ref falling edges, half a cycle clear of the
    // register updates, so gate and RTL runs see the same values.
    string case_name     = "reset";
    int    checks        = 0;
    int    failures      = 0;
    int    ref_total     = 0;
    int    release_total = 0;
    int    ref_edges;
    int    mclk_edges;
    int    eighth_edge;
    int    kick_pulses;
    int    kick_cycles;
    int    kick_edge;
    logic  kicked;
    logic  lock_last   = 1'b0;
    logic  pfdrst_last = 1'b1;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
        end
    endtask

    task automatic clear_counts();
        ref_edges   = 0;
        mclk_edges  = 0;
        eighth_edge = -1;
        kick_pulses = 0;
        kick_cycles = 0;
        kick_edge   = -1;
        kicked      = 1'b0;
    endtask

    always @(posedge ref_clk)
        if (en === 1'b1) begin
            ref_edges++;
            ref_total++;
        end

    always @(posedge mclk)
        if (kicked) begin
            mclk_edges++;
            if (mclk_edges == 8)
                eighth_edge = ref_edges;
        end

    always @(posedge kick) begin
        kick_pulses++;
        kicked     = 1'b1;
        mclk_edges = 0;
    end

    always @(negedge ref_clk) begin
        if (kick === 1'b1) begin
            kick_cycles++;
            kick_edge = ref_edges;
        end
        if (en === 1'b1 && $countbits({pfdrst, pre, kick, lock}, 1'bx, 1'bz) != 0)
            check(1'b0, $sformatf("unknown output %b", {pfdrst, pre, kick, lock}));
        if (pre !== pfdrst)
            check(1'b0, "pre differs from pfdrst");
    end

    // lock moves only at the end of a window while the PFD runs
    always @(negedge ref_clk) begin
        if (pfdrst_last === 1'b1 && pfdrst === 1'b0)
            release_total = ref_total;
        if (pfdrst_last === 1'b0 && pfdrst === 1'b0 && lock !== lock_last)
            check((ref_total - release_total) % WINDOW == 0,
                  $sformatf("lock moved %0d ref cycles into a window",
                            (ref_total - release_total) % WINDOW));
        lock_last   = lock;
        pfdrst_last = pfdrst;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic start(input string name, input logic range, input real frequency);
        case_name = name;
        en = 1'b0;
        #200;
        rng  = range;
        fref = frequency;
        #(0.37e9 / fref);
        clear_counts();
        en = 1'b1;
    endtask

    // The reference is set after rng, which the model's frequency follows.
    task automatic start_pinned(input string name, input logic range, input real factor);
        en              = 1'b0;
        rng             = range;
        loop.pin_factor = factor;
        start(name, range, loop.frequency_at(factor));
    endtask

    // The new range is first sampled at ref edge 1 of the fresh count.
    task automatic change_range(input string name, input logic range, input real frequency);
        case_name = name;
        @(negedge ref_clk);
        clear_counts();
        rng  = range;
        fref = frequency;
        repeat (2) @(negedge ref_clk);
        check(pfdrst === 1'b1 && lock === 1'b0, "no restart after a range change");
    endtask

    task automatic wait_release(output int release_at);
        release_at = -1;
        repeat (TIMEOUT + 16) begin
            @(negedge ref_clk);
            if (pfdrst === 1'b0) begin
                release_at = ref_edges;
                return;
            end
        end
    endtask

    task automatic expect_kick(input int kick_at);
        check(kick_pulses == 1, $sformatf("%0d kick pulses", kick_pulses));
        check(kick_cycles == 1, $sformatf("kick high for %0d ref cycles", kick_cycles));
        check(kick_edge == kick_at, $sformatf("kick at ref edge %0d, not %0d", kick_edge, kick_at));
    endtask

    // Release follows the eighth mclk edge through the two-flop flag
    // synchroniser and the done register; one more edge is allowed for an
    // mclk edge that lands on a ref edge.
    task automatic expect_start(input int kick_at);
        int release_edge;
        wait_release(release_edge);
        check(release_edge > 0, "PFD never released");
        expect_kick(kick_at);
        check(mclk_edges >= 8, $sformatf("released after %0d mclk edges", mclk_edges));
        check(eighth_edge >= 0 && release_edge - eighth_edge >= 3 && release_edge - eighth_edge <= 4,
              $sformatf("released at ref edge %0d, eighth mclk edge after ref edge %0d",
                        release_edge, eighth_edge));
    endtask

    task automatic expect_timeout(input int kick_at);
        int release_edge;
        wait_release(release_edge);
        check(release_edge == TIMEOUT, $sformatf("timeout release at ref edge %0d", release_edge));
        expect_kick(kick_at);
        check(mclk_edges == 0, "mclk ran while the master was silent");
    endtask

    // Waits at most the given number of whole windows, counted from now.
    task automatic wait_lock(input logic level, input int windows);
        int cycles;
        cycles = 0;
        while (lock !== level && cycles < windows * WINDOW) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(lock === level, $sformatf("lock not %b within %0d windows", level, windows));
    endtask

    task automatic expect_steady(input logic level, input int windows);
        int wrong;
        wrong = 0;
        repeat (windows * WINDOW) begin
            @(negedge ref_clk);
            if (lock !== level) wrong++;
        end
        check(wrong == 0, $sformatf("lock not %b for %0d of %0d ref cycles",
                                    level, wrong, windows * WINDOW));
    endtask

    task automatic to_window_cycle(input int cycle);
        while ((ref_total - release_total) % WINDOW != cycle)
            @(negedge ref_clk);
    endtask

    // A 100 ns rail flag in mid-window drops lock at the end of that window,
    // and the clean window after it brings lock back.
    task automatic flag_glitch(input string name, input bit ceiling);
        case_name = name;
        to_window_cycle(WINDOW / 2);
        if (ceiling)
            loop.ceiling_pulse = 1'b1;
        else
            loop.floor_pulse = 1'b1;
        #100;
        loop.floor_pulse   = 1'b0;
        loop.ceiling_pulse = 1'b0;
        wait_lock(1'b0, 1);
        wait_lock(1'b1, 1);
    endtask

    task automatic expect_reset_values();
        check(pfdrst === 1'b1, "pfdrst not 1 with en low");
        check(pre    === 1'b1, "pre not 1 with en low");
        check(kick   === 1'b0, "kick not 0 with en low");
        check(lock   === 1'b0, "lock not 0 with en low");
    endtask

    // Factor of icgm that puts the master at ratio times fref.
    function automatic real factor_for(input real ratio);
        return loop.i_lock() / 9.45e-6 * (ratio * fref / loop.f_nominal()) ** 2.5;
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        #20 en = 1'b0;
        #10 expect_reset_values();

        // start-up and lock at 21.4 MHz, then rail flags and a reference step
        start("lock_high", 1'b1, 21.4e6);
        expect_start(KICK_HIGH);
        wait_lock(1'b1, LOCK_WINDOWS);
        expect_steady(1'b1, 3);
        check(kick_pulses == 1, "kick repeated after release");

        flag_glitch("floor_glitch", 1'b0);
        flag_glitch("ceiling_glitch", 1'b1);

        case_name = "reference_step";
        fref = 1.3 * 21.4e6;
        wait_lock(1'b0, 2);
        expect_steady(1'b0, 2);
        check(fhi === 1'b1, "model not at its ceiling");

        // start-up and lock at 10.7 MHz, then range changes both ways
        start("lock_low", 1'b0, 10.7e6);
        expect_start(KICK_LOW);
        wait_lock(1'b1, LOCK_WINDOWS);
        expect_steady(1'b1, 2);

        change_range("range_to_high", 1'b1, 21.4e6);
        expect_start(KICK_HIGH);
        wait_lock(1'b1, LOCK_WINDOWS);
        expect_steady(1'b1, 2);

        change_range("range_to_low", 1'b0, 10.7e6);
        expect_start(KICK_LOW);
        wait_lock(1'b1, LOCK_WINDOWS);
        expect_steady(1'b1, 1);

        case_name = "enable_low";
        #(0.3e9 / fref) en = 1'b0;
        #1 expect_reset_values();
        repeat (20) @(negedge ref_clk);
        expect_reset_values();

        // timeout with a silent master, also after a range change
        loop.silent = 1'b1;
        start("timeout_high", 1'b1, 21.4e6);
        expect_timeout(KICK_HIGH);
        expect_steady(1'b0, 2);

        change_range("timeout_range_to_low", 1'b0, 10.7e6);
        expect_timeout(KICK_LOW);
        expect_steady(1'b0, 1);

        start("timeout_low", 1'b0, 10.7e6);
        expect_timeout(KICK_LOW);
        expect_steady(1'b0, 1);
        loop.silent = 1'b0;

        // master pinned at either rail, on frequency, with its flag set
        start_pinned("pinned_floor", 1'b1, 0.55);
        expect_start(KICK_HIGH);
        expect_steady(1'b0, 4);
        check(flo === 1'b1, "floor flag not set");

        start_pinned("pinned_ceiling", 1'b1, 1.9);
        expect_start(KICK_HIGH);
        expect_steady(1'b0, 4);
        check(fhi === 1'b1, "ceiling flag not set");

        // master 1% off in open loop, refused from the start
        start("off_plus_1pct", 1'b1, 21.4e6);
        loop.pin_factor = factor_for(1.01);
        expect_start(KICK_HIGH);
        expect_steady(1'b0, 4);

        start("off_minus_1pct", 1'b1, 21.4e6);
        loop.pin_factor = factor_for(0.99);
        expect_start(KICK_HIGH);
        expect_steady(1'b0, 4);

        // master within one count a window, then 1% off from a window start
        start("off_plus_0p2pct", 1'b1, 21.4e6);
        loop.pin_factor = factor_for(1.002);
        expect_start(KICK_HIGH);
        wait_lock(1'b1, 1);
        expect_steady(1'b1, 2);

        case_name = "step_to_minus_1pct";
        to_window_cycle(0);
        loop.pin_factor = factor_for(0.99);
        wait_lock(1'b0, 1);
        expect_steady(1'b0, 2);

        case_name = "step_to_minus_0p2pct";
        loop.pin_factor = factor_for(0.998);
        wait_lock(1'b1, LOCK_WINDOWS);
        expect_steady(1'b1, 1);
        loop.pin_factor = 0.0;

        #1 $display("tb_logic: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
