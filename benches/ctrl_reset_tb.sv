// Reset test of emmsd_ctrl: every output known from rst_n on, whatever the inputs.
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam realtime PERIOD = 976.5625;  // DCLK at 1.024 MHz
    localparam int      ROUNDS = 6;
    localparam int      AFTER  = 40;        // cycles checked after release, past the synchroniser and the settle count

    logic       clk;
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

    int     checks   = 0;
    int     failures = 0;
    integer seed     = 7;

    task automatic check_known(input string where);
        checks++;
        if ((^{test_en, count, done, pass}) === 1'bx) begin
            failures++;
            $display("FAIL  %0t: %s: unknown output (test_en %b, count %b, done %b, pass %b)",
                     $realtime, where, test_en, count, done, pass);
        end
    endtask

    task automatic check_cleared(input string where);
        checks++;
        if (test_en !== 1'b0 || count !== '0 || done !== 1'b0 || pass !== 1'b0) begin
            failures++;
            $display("FAIL  %0t: %s: outputs not at their reset values (test_en %b, count %b, done %b, pass %b)",
                     $realtime, where, test_en, count, done, pass);
        end
    endtask

    task automatic inputs_unknown();
        tm     = 1'bx;
        dout   = 1'bx;
        win_lo = 'x;
        win_hi = 'x;
    endtask

    task automatic inputs_random(input bit hold_tm);
        tm     = hold_tm ? 1'b1 : 1'($random(seed));
        dout   = $random(seed);
        win_lo = $random(seed);
        win_hi = $random(seed);
    endtask

    // One clock cycle with new inputs after the rising edge, checked just before the next one.
    task automatic cycle(input bit unknown, input bit hold_tm, input string where);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4);
        if (unknown) inputs_unknown();
        else         inputs_random(hold_tm);
        #(PERIOD / 4 - 1) check_known(where);
        #1 clk = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: no clock, no reset level and no input known
        clk   = 1'bx;
        rst_n = 1'bx;
        inputs_unknown();
        #100;
        rst_n = 1'b0;
        #1;
        check_known("reset asserted, clock and inputs unknown");
        check_cleared("reset asserted, clock and inputs unknown");
        #100 clk = 1'b0;

        // Even rounds hold the inputs unknown in reset. The later rounds keep tm high after
        // release, so that the count starts inside the checked cycles.
        for (int round = 0; round < ROUNDS; round++) begin
            bit unknown, hold_tm;
            unknown = (round % 2 == 0);
            hold_tm = (round >= ROUNDS / 2);

            // reset held through some cycles with the inputs unknown or random
            rst_n = 1'b0;
            #1;
            check_known($sformatf("round %0d: reset asserted", round));
            check_cleared($sformatf("round %0d: reset asserted", round));
            repeat (4) cycle(unknown, 0, $sformatf("round %0d: in reset", round));
            check_cleared($sformatf("round %0d: held in reset", round));

            // release between edges, then random inputs as a tester might leave them
            #(PERIOD / 3);
            rst_n = 1'b1;
            #1 check_known($sformatf("round %0d: released", round));
            for (int i = 1; i <= AFTER; i++) cycle(0, hold_tm, $sformatf("round %0d: cycle %0d after release", round, i));
        end

        $display("ctrl_reset_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
