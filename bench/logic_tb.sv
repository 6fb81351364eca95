// Self-checking testbench of the SAR against the model's decision tables.
`timescale 1ps/1ps

module logic_tb;

    localparam int HALF = 10_000;       // 50 MHz valid
    localparam int SETTLE = 5_000;      // comp follows a code change
    localparam int BUDGET = 8;          // valid edges from the release until done
    localparam int HOLD = 3;            // edges watched after done
    localparam int MAX_CASES = 1024;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp;
    logic [5:0] code;
    logic       done;

    logic [63:0] decisions [MAX_CASES];  // bit k is comp at code k
    int          final_code [MAX_CASES];
    int          model_clocks [MAX_CASES];
    int          written = 0;

    logic [63:0] table_bits = '0;
    bit          clock_on = 1'b0;
    bit          comparator_on = 1'b0;
    bit          watching = 1'b0;
    bit          finished = 1'b0;
    int          current = -1;
    int          cases = 0;
    int          failures = 0;
    int          unknowns = 0;

    wacod_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .code  (code),
        .done  (done)
    );

    // VALID CLOCK
    always begin
        wait (clock_on);
        #HALF clk = 1'b1;
        #HALF clk = 1'b0;
    end

    // COMPARATOR
    // An unknown code indexes the table as X, so comp is unknown until the SAR holds a code.
    assign #(SETTLE) comp = comparator_on ? table_bits[code] : 1'bx;

    // UNKNOWN OUTPUTS
    // Icarus misjudges $isunknown on a concatenation, so each output is tested alone.
    task automatic check_known(input string when);
        if ($isunknown(code) || $isunknown(done)) begin
            unknowns++;
            $display("%0t ps: unknown output %s: code=%b done=%b case %0d", $time, when, code, done, current);
        end
    endtask

    always @(posedge clk)
        if (watching) #1 check_known("at a valid edge");

    always @(negedge clk)
        if (watching) #1 check_known("between valid edges");

    always @(code, done)
        if (watching) check_known("on a change");

    // HOLD AFTER DONE
    // Set at the sample that first sees done, and cleared only by the next reset.
    always @(negedge rst_n)
        finished = 1'b0;

    always @(code, done)
        if (finished && rst_n === 1'b1) begin
            failures++;
            $display("%0t ps: FAIL case %0d: output moved after done: code=%b done=%b", $time, current, code, done);
        end

    task automatic fail(input string what);
        failures++;
        $display("%0t ps: FAIL case %0d: %s: code=%0d done=%b", $time, current, what, code, done);
    endtask

    // VECTORS
    task automatic load(input string path);
        int file, count, index;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vectors %s", path);
        if ($fscanf(file, "%d\n", count) != 1 || count < 1 || count > MAX_CASES)
            $fatal(1, "bad case count in %s", path);
        for (int i = 0; i < count; i++) begin
            if ($fscanf(file, "%d %d %d %h\n", index, final_code[i], model_clocks[i], decisions[i]) != 4 || index != i)
                $fatal(1, "bad vector line %0d in %s", i + 1, path);
            if (final_code[i] < 0 || final_code[i] > 63 || model_clocks[i] < 1)
                $fatal(1, "bad expected result in case %0d of %s", i, path);
        end
        $fclose(file);
        written = count;
    endtask

    // RESET
    // Asserted 2 ns and released 4 ns after a falling edge of valid, so both are asynchronous
    // and the release leaves 6 ns before the first edge.
    task automatic assert_reset();
        if (rst_n !== 1'b0) begin
            @(negedge clk);
            #2000 rst_n = 1'b0;
            #1 check_known("as reset is asserted");
            if (code !== 6'b100000 || done !== 1'b0)
                fail("reset state");
        end
    endtask

    task automatic release_reset();
        repeat (2) @(negedge clk);
        #4000 rst_n = 1'b1;
    endtask

    // ONE SEARCH
    // Edge 1 after the release arms the SAR, later edges decide bits 5 to 0. A nonzero
    // abort_after asserts reset 3 ns into the high phase of valid after that many decisions.
    task automatic search(input int index, input bit comp_unknown_on_arming, input int abort_after);
        int done_edge = 0;
        current = index;
        table_bits = decisions[index];
        assert_reset();
        release_reset();

        for (int edge_no = 1; edge_no <= BUDGET; edge_no++) begin
            @(posedge clk);
            #1;
            if (edge_no == 1 && comp_unknown_on_arming)
                comparator_on = 1'b1;
            if (done === 1'b1 && done_edge == 0) begin
                done_edge = edge_no;
                finished = 1'b1;
            end
            if (abort_after > 0 && edge_no == abort_after + 1) begin
                #3000 rst_n = 1'b0;
                #1 check_known("after a reset in mid-search");
                if (code !== 6'b100000 || done !== 1'b0)
                    fail("reset state in mid-search");
                return;
            end
        end

        if (done_edge == 0)
            fail($sformatf("done not raised by valid edge %0d", BUDGET));
        else if (done_edge != model_clocks[index])
            fail($sformatf("done at valid edge %0d, the model ends at %0d", done_edge, model_clocks[index]));
        if (code !== 6'(final_code[index]))
            fail($sformatf("final code, the model gives %0d", final_code[index]));

        repeat (HOLD) @(posedge clk);
    endtask

    initial begin
        #1_000_000_000;
        $fatal(1, "watchdog expired");
    end

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        load(path);

        // POWER-UP
        // clk, rst_n and comp are unknown for three periods. Reset is then asserted with the
        // clock still unknown, and valid starts while it is held. comp stays unknown through
        // the arming edge of the first search, which must not use it.
        #(6 * HALF) rst_n = 1'b0;
        #1 watching = 1'b1;
        check_known("as reset is asserted at power-up");
        #(HALF - 1) clk = 1'b0;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        search(0, 1'b1, 0);
        cases++;

        // EVERY TABLE
        for (int i = 1; i < written; i++) begin
            search(i, 1'b0, 0);
            cases++;
        end

        // RESET IN MID-SEARCH
        for (int decided = 1; decided <= 5; decided++) begin
            search((decided * 11) % written, 1'b0, decided);
            search((decided * 11) % written, 1'b0, 0);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
