// Wake-up sequencer of the Legwake regulator. A request (req) turns the enable (en) on, and ready
// follows power-good (pg) once pg has held a new level for 16 clock cycles. Releasing req drops
// ready at once and en a cycle later, after which en stays low for at least 16 cycles with the pg
// filter held clear. If ready has not risen 250 cycles after en, fault is raised and en held low
// until req is withdrawn.

module legwake_seq #(
    parameter int unsigned FILTER_CYCLES = 16,
    parameter int unsigned OFF_CYCLES = 16,
    parameter int unsigned TIMEOUT_CYCLES = 250
) (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic pg,
    output logic en,
    output logic ready,
    output logic fault
);

    localparam int FILTER_WIDTH = $clog2(FILTER_CYCLES);
    localparam int OFF_WIDTH = $clog2(OFF_CYCLES);
    localparam int TIMEOUT_WIDTH = $clog2(TIMEOUT_CYCLES);

    // Synchronizers
    logic [1:0] req_sync, pg_sync;
    logic req_now, pg_now, req_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_sync <= '0;
            pg_sync <= '0;
            req_last <= 1'b0;
        end else begin
            req_sync <= {req_sync[0], req};
            pg_sync <= {pg_sync[0], pg};
            req_last <= req_now;
        end
    end

    assign req_now = req_sync[1];
    assign pg_now = pg_sync[1];

    // Power-good filter, held clear while en is low
    logic pg_filtered;
    logic [FILTER_WIDTH-1:0] filter_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_filtered <= 1'b0;
            filter_count <= '0;
        end else if (!en) begin
            pg_filtered <= 1'b0;
            filter_count <= '0;
        end else if (pg_now == pg_filtered) begin
            filter_count <= '0;
        end else if (filter_count == FILTER_WIDTH'(FILTER_CYCLES - 1)) begin
            pg_filtered <= pg_now;
            filter_count <= '0;
        end else begin
            filter_count <= filter_count + 1'b1;
        end
    end

    // Off time and wake timeout
    logic off_done, woken, awake, timeout;
    logic [OFF_WIDTH-1:0] off_count;
    logic [TIMEOUT_WIDTH-1:0] wake_count;

    assign off_done = off_count == OFF_WIDTH'(OFF_CYCLES - 1);
    assign awake = woken || ready;
    assign timeout = en && req_now && !awake && wake_count == TIMEOUT_WIDTH'(TIMEOUT_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            off_count <= '0;
            wake_count <= '0;
            woken <= 1'b0;
        end else if (en) begin
            off_count <= '0;
            woken <= awake;
            if (!awake && !timeout)
                wake_count <= wake_count + 1'b1;
        end else begin
            wake_count <= '0;
            woken <= 1'b0;
            if (!off_done)
                off_count <= off_count + 1'b1;
        end
    end

    // Outputs, all registered
    logic en_next;

    always_comb begin
        if (en)
            en_next = req_last && !timeout;
        else
            en_next = req_now && off_done && !fault;
    end

    // A req dip of one cycle is back by the time en falls, so ready also waits for en to stay
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en <= 1'b0;
            ready <= 1'b0;
            fault <= 1'b0;
        end else begin
            en <= en_next;
            ready <= en && en_next && req_now && pg_filtered;

            if (timeout)
                fault <= 1'b1;
            else if (!req_now)
                fault <= 1'b0;
        end
    end

endmodule
