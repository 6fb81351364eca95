// Six-bit successive-approximation register for the trim search.
`timescale 1ps/1ps

module wacod_sar (
    input  logic       clk,    // comparator valid
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] code,
    output logic       done
);

    logic [5:0] trial;    // one-hot, the bit under test
    logic       running;  // reset released at a valid edge

    // RESET RELEASE
    // The first valid after the release only sets running, so the preamps auto-zero once on
    // the mid-scale code and the detector settles a whole period before bit 5 is decided.
    // One flop is enough because its output is not used until the next valid, 20 ns later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            running <= 1'b0;
        else
            running <= 1'b1;
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (running && !done) begin
            code  <= (comp ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end
    end

endmodule

`ifndef SYNTHESIS

// D_COSIM SHELL
// ivlng sets the inputs before any process waits, so a reset that is low from
// time zero makes no edge and the registers stay unknown. Delaying rst_n by one
// tick turns that level into an edge.
module wacod_sar_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       comp,
    output wire [5:0] code,
    output wire       done
);

    wire rst_n_late;

    assign #1 rst_n_late = rst_n;

    wacod_sar sar (
        .clk   (clk),
        .rst_n (rst_n_late),
        .comp  (comp),
        .code  (code),
        .done  (done)
    );

endmodule

`endif
