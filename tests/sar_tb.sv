// Self-checking testbench of the SAR against a behavioural comparator.
`timescale 1ps/1ps

module sar_tb;

    localparam int HALF = 10_000;        // 50 MHz valid
    localparam int SETTLE = 3 * HALF / 2;  // detector settling after a code change

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp;
    logic [5:0] code;
    logic       done;

    int unsigned target = 0;
    int          failures = 0;
    int          unknowns = 0;
    int          wrong_codes = 0;  // searches that end on a wrong code or after 8 clocks
    bit          watching = 1'b0;
    bit          wrong_first = 1'b0;  // the comparator's first decision after reset is wrong
    bit          zeroed = 1'b0;
    logic [5:0]  sensed;
    string       test;

    wacod_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .code  (code),
        .done  (done)
    );

    // COMPARATOR
    // High while the code that the detector shows is at or below the target. The detector
    // follows a code change three quarters of a period later, so a decision taken soon after
    // a change reads the previous code. With wrong_first set, the preamps come out of reset
    // with an offset that flips the sign until their first auto-zero, which follows the first
    // decision after the release.
    assign #(SETTLE) sensed = code;
    assign comp = (sensed <= target) ^ (wrong_first && !zeroed);

    always @(negedge rst_n)
        zeroed = 1'b0;

    always @(posedge clk)
        if (rst_n)
            zeroed <= 1'b1;

    // UNKNOWN OUTPUTS
    // Icarus misjudges $isunknown on a concatenation, so each output is tested alone.
    function automatic bit outputs_unknown();
        return $isunknown(code) || $isunknown(done);
    endfunction

    always @(code, done)
        if (watching && outputs_unknown()) begin
            unknowns++;
            $display("%0t ps: unknown output code=%b done=%b", $time, code, done);
        end

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("%0t ps: FAIL %s: code=%b done=%b target=%0d", $time, what, code, done, target);
        end
    endtask

    task automatic check_known();
        if (outputs_unknown()) begin
            unknowns++;
            $display("%0t ps: unknown output code=%b done=%b", $time, code, done);
        end
    endtask

    task automatic tick();
        #HALF clk = 1'b1;
        #HALF clk = 1'b0;
    endtask

    task automatic check_reset_state(input string what);
        check(code === 6'b100000 && done === 1'b0, what);
    endtask

    // Reset asserted with the clock idle, so only the asynchronous path can act.
    task automatic reset_pulse();
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check_known();
        check_reset_state("asynchronous reset");
        #HALF rst_n = 1'b1;
        #HALF check_reset_state("reset state after release");
    endtask

    // Edge 0 after the release only auto-zeroes the comparator; edge k decides bit 6-k and
    // sets bit 5-k as the next trial.
    function automatic logic [5:0] after_edge(input int edge_no, input logic [5:0] goal);
        logic [5:0] decided;
        decided = goal & (6'b111111 << (6 - edge_no));
        return edge_no < 6 ? decided | (6'b100000 >> edge_no) : decided;
    endfunction

    task automatic decide(input int unsigned goal, input int edges);
        target = goal;
        for (int edge_no = 1; edge_no <= edges; edge_no++) begin
            tick();
            check(code === after_edge(edge_no, goal), $sformatf("code after edge %0d", edge_no));
            check(done === (edge_no == 6), $sformatf("done after edge %0d", edge_no));
        end
    endtask

    task automatic search(input int unsigned goal, input int edges);
        target = goal;
        tick();
        check_reset_state("mid-scale through the auto-zero edge");
        decide(goal, edges);
    endtask

    // Counts from the release, so done within 8 clocks means by the eighth edge.
    task automatic finish_within_budget(input int unsigned goal, input int edges_taken, input string what);
        int edges = edges_taken;
        while (done !== 1'b1 && edges < 8) begin
            tick();
            edges++;
        end
        if (done !== 1'b1 || code !== goal[5:0]) begin
            wrong_codes++;
            check(1'b0, $sformatf("%s: final code within 8 clocks", what));
        end
    endtask

    task automatic hold(input int unsigned goal);
        repeat (3) begin
            tick();
            check(code === goal[5:0] && done === 1'b1, "hold after done");
        end
    endtask

    // SEARCH OVER EVERY TARGET
    task automatic run_search();
        for (int unsigned goal = 0; goal < 64; goal++) begin
            target = goal;
            reset_pulse();
            search(goal, 6);
            hold(goal);
        end
    endtask

    // RESET AND UNKNOWN OUTPUTS
    task automatic run_reset();
        // Clocked before any reset, the registers are unknown and not yet judged.
        repeat (2) tick();
        reset_pulse();

        rst_n = 1'b0;
        repeat (3) begin
            tick();
            check_reset_state("clock edge during reset");
        end
        #HALF rst_n = 1'b1;
        #HALF;

        search(6'd37, 3);
        #HALF clk = 1'b1;
        #(HALF / 2) rst_n = 1'b0;
        #1 check_reset_state("reset while the clock is high");
        #(HALF / 2 - 1) clk = 1'b0;
        #HALF rst_n = 1'b1;
        #HALF;

        search(6'd0, 6);
        hold(6'd0);
        reset_pulse();
        search(6'd63, 6);
        hold(6'd63);

        reset_pulse();
        search(6'd21, 1);
    endtask

    // WRONG FIRST DECISION
    task automatic run_wrong_first();
        wrong_first = 1'b1;
        for (int unsigned goal = 0; goal < 64; goal++) begin
            reset_pulse();
            search(goal, 6);
            finish_within_budget(goal, 7, "wrong first decision");
            hold(goal);
        end
    endtask

    // SHORT RESET JUST BEFORE AN EDGE
    // A 400 ps pulse ends 50 ps before the next valid edge, after one or three decisions,
    // while the detector still shows the code set at the previous edge.
    task automatic short_reset_before_edge();
        #(HALF - 450) rst_n = 1'b0;
        #1 check_reset_state("short reset");
        #399 rst_n = 1'b1;
        #50 clk = 1'b1;
        #HALF clk = 1'b0;
        check_reset_state("mid-scale through the edge after a short reset");
    endtask

    task automatic run_short_reset();
        for (int unsigned goal = 0; goal < 64; goal++)
            for (int pass = 0; pass < 2; pass++) begin
                reset_pulse();
                search(goal, pass == 0 ? 1 : 3);
                short_reset_before_edge();
                decide(goal, 6);
                finish_within_budget(goal, 7, "short reset");
                hold(goal);
            end
    endtask

    // CLOCK STARTING WITH THE RELEASE
    // Reset is held with the clock stopped, from power-up in the first run, and released lead
    // ps before the clock's first edge. The preamps have not been auto-zeroed since the reset.
    task automatic start_clock(input int unsigned goal, input int lead);
        target = goal;
        #(4 * HALF) rst_n = 1'b1;
        #lead clk = 1'b1;
        #HALF clk = 1'b0;
        check_reset_state("mid-scale through the first edge of the clock");
        decide(goal, 6);
        finish_within_budget(goal, 7, "late clock");
        hold(goal);
    endtask

    task automatic run_clock_start();
        wrong_first = 1'b1;
        #1 rst_n = 1'b0;
        watching = 1'b1;
        #1 check_known();
        check_reset_state("reset from power-up");
        start_clock(6'd45, 50);
        for (int unsigned goal = 0; goal < 64; goal++)
            for (int pass = 0; pass < 2; pass++) begin
                rst_n = 1'b0;
                start_clock(goal, pass == 0 ? 50 : HALF);
            end
    endtask

    initial begin
        #1_000_000_000;
        $fatal(1, "watchdog expired");
    end

    initial begin
        if (!$value$plusargs("test=%s", test))
            test = "search";
        if (test == "search")
            run_search();
        else if (test == "reset")
            run_reset();
        else if (test == "wrong_first")
            run_wrong_first();
        else if (test == "short_reset")
            run_short_reset();
        else if (test == "clock_start")
            run_clock_start();
        else
            $fatal(1, "unknown test %s", test);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("wrong_codes = %0d", wrong_codes);
        if (failures != 0 || unknowns != 0 || wrong_codes != 0)
            $fatal(1, "BENCH FAIL");
        $display("BENCH PASS");
        $finish;
    end

endmodule
