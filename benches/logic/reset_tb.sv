// Reset testbench: every output must be known from the assertion of reset on
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic req = 1'bx;
    logic pg = 1'bx;
    wire en, ready, fault;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    legwake_seq dut (
        .clk(clk), .rst_n(rst_n), .req(req), .pg(pg),
        .en(en), .ready(ready), .fault(fault)
    );

    int failures = 0;
    bit checking = 1'b0;
    bit [2:0] unknown = '0;
    real first_unknown [3];

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Unknown outputs, watched at every change and twice a cycle
    task automatic look();
        logic [2:0] outputs;
        outputs = {en, ready, fault};
        if (checking) begin
            for (int index = 0; index < 3; index++) begin
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    first_unknown[index] = $realtime;
                end
            end
        end
    endtask

    always @(en, ready, fault) #0 look();
    always @(clk) #1 look();

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #300;
    endtask

    task automatic expect_low(input string what);
        check(en === 1'b0 && ready === 1'b0 && fault === 1'b0, {what, ": outputs not low"});
    endtask

    initial begin
        // Reset with the clock stopped, then running with the inputs unknown
        #200 rst_n = 1'b0;
        #1 checking = 1'b1;
        look();
        expect_low("reset before the first clock edge");
        #100 clock_on = 1'b1;
        wait_cycles(10);
        expect_low("reset with unknown inputs");

        // Release with the inputs known and low
        req = 1'b0;
        pg = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(30);
        expect_low("idle after reset");

        // Wake, then reset while running
        req = 1'b1;
        wait_cycles(5);
        check(en === 1'b1, "en did not rise");
        pg = 1'b1;
        wait_cycles(25);
        check(ready === 1'b1, "ready did not rise");
        #200 rst_n = 1'b0;
        #1 look();
        expect_low("reset while running");

        // Release with req and pg high; en waits for its off time
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(5);
        check(en === 1'b0, "en rose within the off time after reset");
        wait_cycles(40);
        check(en === 1'b1 && ready === 1'b1, "no wake after the second reset");

        // Timeout from reset, and reset while fault is high
        pg = 1'b0;
        wait_cycles(30);
        req = 1'b0;
        wait_cycles(30);
        req = 1'b1;
        wait_cycles(260);
        check(fault === 1'b1 && en === 1'b0, "no fault after the timeout");
        #200 rst_n = 1'b0;
        #1 look();
        expect_low("reset during fault");
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(30);
        check(en === 1'b1 && fault === 1'b0, "no wake after reset from fault");

        for (int index = 0; index < 3; index++)
            if (unknown[index])
                $display("FAIL: %s unknown from %0.3f us", index == 2 ? "en" : index == 1 ? "ready" : "fault",
                         first_unknown[index] / 1000.0);
        $display("reset test: %0d of 3 outputs unknown, %0d failed checks", $countones(unknown), failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
