// Self-checking testbench of the SAR against a behavioural comparator.
`timescale 1ps/1ps

module sar_tb;

    localparam int HALF = 10_000;  // 50 MHz valid

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp;
    logic [5:0] code;
    logic       done;

    int unsigned target = 0;
    int          failures = 0;
    int          unknowns = 0;
    bit          watching = 1'b0;
    string       test;

    wacod_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .code  (code),
        .done  (done)
    );

    // COMPARATOR
    // High while the trial code is at or below the target, settled a quarter
    // period after each code change, well before the next valid edge.
    assign #(HALF / 2) comp = (code <= target);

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

    // Edge k decides bit 6-k and sets bit 5-k as the next trial.
    function automatic logic [5:0] after_edge(input int edge_no, input logic [5:0] goal);
        logic [5:0] decided;
        decided = goal & (6'b111111 << (6 - edge_no));
        return edge_no < 6 ? decided | (6'b100000 >> edge_no) : decided;
    endfunction

    task automatic search(input int unsigned goal, input int edges);
        target = goal;
        for (int edge_no = 1; edge_no <= edges; edge_no++) begin
            tick();
            check(code === after_edge(edge_no, goal), $sformatf("code after edge %0d", edge_no));
            check(done === (edge_no == 6), $sformatf("done after edge %0d", edge_no));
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
        else
            $fatal(1, "unknown test %s", test);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        if (failures != 0 || unknowns != 0)
            $fatal(1, "BENCH FAIL");
        $display("BENCH PASS");
        $finish;
    end

endmodule
