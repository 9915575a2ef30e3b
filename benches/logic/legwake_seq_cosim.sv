// Gate-level legwake_seq as the system bench runs it in Icarus, under ngspice's d_cosim
`timescale 1ns/1ps

module legwake_seq_cosim (
    input  clk,
    input  rst_n,
    input  req,
    input  pg,
    output en,
    output ready,
    output fault
);

    // The adc bridge reports x while an input is between its thresholds. Each input keeps its
    // last level meanwhile, as an input with hysteresis would, because a clock that passes
    // through x leaves the kit's flip-flops at x.
    logic clk_level = 1'b0;
    logic rst_n_level = 1'b0;
    logic req_level = 1'b0;
    logic pg_level = 1'b0;

    always @(clk) if (clk === 1'b0 || clk === 1'b1) clk_level = clk;
    always @(rst_n) if (rst_n === 1'b0 || rst_n === 1'b1) rst_n_level = rst_n;
    always @(req) if (req === 1'b0 || req === 1'b1) req_level = req;
    always @(pg) if (pg === 1'b0 || pg === 1'b1) pg_level = pg;

    legwake_seq sequencer (
        .clk(clk_level), .rst_n(rst_n_level), .req(req_level), .pg(pg_level),
        .en(en), .ready(ready), .fault(fault)
    );

endmodule
