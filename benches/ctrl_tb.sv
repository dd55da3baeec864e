// Self-checking testbench of emmsd_ctrl against a cycle model of the test sequence.
`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime PERIOD     = 976.5625;  // DCLK at 1.024 MHz
    localparam realtime DOUT_DELAY = 490.0;     // DOUT and the tester's pins move this long after DCLK rises
    localparam int      SETTLE     = 32;
    localparam int      WINDOW     = 256;
    localparam int      LATENCY    = 3;         // tm to test_en: two synchroniser stages and the test_en register
    localparam int      RANDOM_RUNS = 24;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tm;
    logic       dout;
    logic [8:0] win_lo;
    logic [8:0] win_hi;
    logic       test_en;
    logic [8:0] count;
    logic       done;
    logic       pass;

    emmsd_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int checks   = 0;
    int failures = 0;
    int edges    = 0;
    integer seed = 20250301;

    // CHECKS

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL  %0t, edge %0d: %s (test_en %b, count %0d, done %b, pass %b)",
                     $realtime, edges, name, test_en, count, done, pass);
        end
    endtask

    // REFERENCE MODEL
    // The model counts the edges since the one that raised test_en, not the controller's
    // states. The samples of the first 32 are dropped, those at ages 33 to 288 are counted,
    // and done follows the 256th.

    bit [1:0] model_sync;
    bit       model_enabled;
    int       model_age;
    int       model_samples;
    int       model_ones;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_sync    = '0;
            model_enabled = 0;
            model_age     = 0;
            model_samples = 0;
            model_ones    = 0;
        end else begin
            if (!model_sync[1]) begin
                model_enabled = 0;
                model_samples = 0;
                model_ones    = 0;
            end else if (!model_enabled) begin
                model_enabled = 1;
                model_age     = 0;
            end else begin
                model_age++;
                if (model_age > SETTLE && model_samples < WINDOW) begin
                    model_samples++;
                    model_ones += (dout === 1'b1);
                end
            end
            model_sync = {model_sync[0], tm === 1'b1};
        end
    end

    function automatic bit model_done();
        return model_samples == WINDOW;
    endfunction

    function automatic bit model_pass();
        return model_done() && win_lo <= model_ones && model_ones <= win_hi;
    endfunction

    task automatic compare(input string where);
        check({where, ": outputs known"}, (^{test_en, count, done, pass}) !== 1'bx);
        check({where, ": test_en"}, test_en === model_enabled);
        check({where, ": count"}, count === 9'(model_ones));
        check({where, ": done"}, done === model_done());
        check({where, ": pass"}, pass === model_pass());
    endtask

    // Every rising edge is checked 1 ns after it, while the inputs are still.
    always @(posedge clk) begin
        edges++;
        #1 compare("clock");
    end

    // STIMULUS

    // Waits for the next rising edge and moves the inputs where the modulator and the tester would.
    task automatic next_edge();
        @(posedge clk);
        #(DOUT_DELAY);
    endtask

    task automatic idle(input int cycles);
        tm   = 1'b0;
        dout = 1'b0;
        repeat (cycles) next_edge();
    endtask

    // Raises tm and returns just after the edge that asserts test_en, with the number of edges taken.
    task automatic start(output int taken);
        tm    = 1'b1;
        taken = 0;
        repeat (LATENCY + 2) begin
            next_edge();
            taken++;
            if (test_en === 1'b1) return;
        end
    endtask

    // Feeds one bit for each age from first to last, ones at the ages listed (-1 for none).
    task automatic feed_ages(input int first, input int last, input int a, input int b, input int c, input int d);
        for (int age = first; age <= last; age++) begin
            dout = (age == a || age == b || age == c || age == d);
            next_edge();
        end
    endtask

    task automatic feed_random(input int permille, input int cycles);
        for (int age = 1; age <= cycles; age++) begin
            dout = ($unsigned($random(seed)) % 1000) < permille;
            next_edge();
        end
    endtask

    // Sets a window after done and checks the verdict against a fixed expectation as well as the model.
    task automatic judge(input int low, input int high, input bit expected);
        win_lo = 9'(low);
        win_hi = 9'(high);
        next_edge();
        check($sformatf("window %0d to %0d on count %0d", low, high, count), pass === expected && done === 1'b1);
    endtask

    task automatic sweep_windows(input int total);
        judge(total, total, 1);
        judge(0, 511, 1);
        judge(total + 1, 511, 0);
        judge(total + 1, total + 1, 0);
        judge(total + 1, total, 0);
        if (total > 0) begin
            judge(total - 1, total + 1, 1);
            judge(0, total - 1, 0);
            judge(total, total - 1, 0);
            judge(total + 1, total - 1, 0);
        end
        if (total < 511) judge(total, total + 1, 1);
    endtask

    // Drops tm and checks that the mux is released on the third edge and the verdict cleared.
    task automatic drop_and_check(input string where);
        int released;
        tm       = 1'b0;
        released = 0;
        for (int i = 1; i <= LATENCY + 2 && released == 0; i++) begin
            next_edge();
            if (test_en === 1'b0) released = i;
        end
        check($sformatf("%s: test_en released %0d edges after tm fell", where, released), released == LATENCY);
        check({where, ": count and verdict cleared"}, count === '0 && done === 1'b0 && pass === 1'b0);
    endtask

    // Asserts rst_n away from the clock edges and checks that the outputs clear without an edge.
    task automatic reset_and_check(input string where);
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        check({where, ": outputs clear without a clock"},
              test_en === 1'b0 && count === '0 && done === 1'b0 && pass === 1'b0);
        compare({where, ": model"});
        repeat (3) next_edge();
        check({where, ": outputs held in reset"},
              test_en === 1'b0 && count === '0 && done === 1'b0 && pass === 1'b0);
        rst_n = 1'b1;
    endtask

    // A tm pulse of a few cycles passes the synchroniser and holds test_en for as many cycles.
    task automatic pulse_and_check(input int width);
        int first, high;
        first = 0;
        high  = 0;
        tm    = 1'b1;
        for (int i = 1; i <= width + LATENCY + 4; i++) begin
            if (i > width) tm = 1'b0;
            next_edge();
            if (test_en === 1'b1) begin
                high++;
                if (first == 0) first = i;
            end
        end
        check($sformatf("tm pulse of %0d: test_en from edge %0d for %0d cycles", width, first, high),
              first == LATENCY && high == width);
    endtask

    // SEQUENCE

    int taken;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // rst_n falls at 1 ns, since a fall at time zero can come before the
        // controller's always blocks wait for it
        rst_n  = 1'b1;
        #1 rst_n = 1'b0;
        tm     = 1'b0;
        dout   = 1'b0;
        win_lo = 9'd124;
        win_hi = 9'd132;
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        idle(4);

        // latency, settle length and the window's first and last samples
        start(taken);
        check($sformatf("test_en %0d edges after tm rose", taken), taken == LATENCY);
        feed_ages(1, 288, 32, 33, 288, -1);
        check("done on the 256th sample", done === 1'b1 && count === 9'd2);
        feed_ages(289, 289, 289, -1, -1, -1);
        check("sample after the window not counted", done === 1'b1 && count === 9'd2);
        sweep_windows(2);
        drop_and_check("tm dropped after done");
        idle(3);

        start(taken);
        feed_ages(1, 287, 32, -1, -1, -1);
        check("no verdict before the 256th sample", done === 1'b0 && count === 9'd0);
        feed_ages(288, 291, 289, 290, 291, -1);
        check("samples outside the window not counted", done === 1'b1 && count === 9'd0);
        sweep_windows(0);
        idle(3);

        start(taken);
        feed_random(1000, 290);
        check("all ones counted", done === 1'b1 && count === 9'd256);
        sweep_windows(256);
        idle(3);

        start(taken);
        feed_random(500, 290);
        sweep_windows(count);
        idle(3);

        // tm dropped in each phase
        pulse_and_check(1);
        idle(3);
        pulse_and_check(2);
        idle(3);

        start(taken);
        feed_random(1000, 10);
        drop_and_check("tm dropped while settling");
        idle(3);

        start(taken);
        feed_random(1000, 100);
        drop_and_check("tm dropped while counting");
        start(taken);
        check("test_en again after a drop", taken == LATENCY);
        feed_random(1000, 290);
        check("fresh count after a drop", done === 1'b1 && count === 9'd256);
        idle(3);

        start(taken);
        feed_random(1000, 287);
        drop_and_check("tm dropped before the last sample");
        idle(3);

        // reset in each phase, with tm held high through it
        start(taken);
        feed_random(1000, 15);
        reset_and_check("reset while settling");
        start(taken);
        check("restart after reset while settling", taken == LATENCY);
        feed_random(1000, 290);
        check("fresh count after reset", done === 1'b1 && count === 9'd256);

        reset_and_check("reset after done");
        start(taken);
        feed_random(1000, 150);
        reset_and_check("reset while counting");
        start(taken);
        check("restart after reset while counting", taken == LATENCY);
        feed_random(0, 290);
        check("zero count after reset while counting", done === 1'b1 && count === 9'd0);
        idle(3);

        // seeded random streams, windows, drops and resets
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            int permille, event_kind, event_age, low, high;
            permille   = $unsigned($random(seed)) % 1001;
            event_kind = $unsigned($random(seed)) % 4;
            event_age  = 1 + $unsigned($random(seed)) % 300;
            low        = (permille * WINDOW) / 1000 - 6 + $unsigned($random(seed)) % 13;
            high       = low - 2 + $unsigned($random(seed)) % 13;
            win_lo     = 9'(low < 0 ? 0 : low);
            win_hi     = 9'(high < 0 ? 0 : high);
            start(taken);
            case (event_kind)
                0: begin
                    feed_random(permille, event_age);
                    drop_and_check($sformatf("random run %0d: drop at age %0d", run, event_age));
                end
                1: begin
                    feed_random(permille, event_age);
                    reset_and_check($sformatf("random run %0d: reset at age %0d", run, event_age));
                    tm = 1'b0;
                end
                default: begin
                    feed_random(permille, 290);
                    sweep_windows(count);
                end
            endcase
            idle(4);
        end

        $display("ctrl_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
