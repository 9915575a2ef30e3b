// Self-checking testbench of the sequencer around the timed model
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 1000.0;
    localparam real FILTER = 16.0;
    localparam real OFF = 16.0;
    localparam real TIMEOUT = 250.0;

    // Signal selectors of wait_level
    localparam int EN = 0;
    localparam int READY = 1;
    localparam int FAULT = 2;
    localparam int MODEL_PG = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic req = 1'b0;
    logic pg_override = 1'b0;
    logic pg_forced = 1'b0;
    wire pg_model, pg, en, ready, fault;
    real iload_a = 1e-3;
    real vdd_v = 3.3;
    real vout_v;

    always #(PERIOD / 2) clk = ~clk;

    // The bench takes pg over from the model for glitches and held levels
    assign pg = pg_override ? pg_forced : pg_model;

    legwake_seq dut (
        .clk(clk), .rst_n(rst_n), .req(req), .pg(pg),
        .en(en), .ready(ready), .fault(fault)
    );

    legwake_model model (
        .en(en), .iload_a(iload_a), .vdd_v(vdd_v), .vout_v(vout_v), .pg(pg_model)
    );

    // Check bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic real cycles(input real from, input real to);
        return (to - from) / PERIOD;
    endfunction

    // Edge times
    real never = -1.0e12;
    real en_rose = never, en_fell = never;
    real ready_rose = never, ready_fell = never;
    real fault_rose = never, fault_fell = never;
    real pg_rose = never, pg_fell = never;
    real req_fell = never;

    always @(posedge pg) pg_rose = $realtime;
    always @(negedge pg) pg_fell = $realtime;
    always @(negedge req) req_fell = $realtime;
    always @(posedge fault) fault_rose = $realtime;
    always @(negedge fault) fault_fell = $realtime;

    // Rules that hold at every moment after reset
    always @(posedge en) begin
        if (rst_n === 1'b1)
            check(cycles(en_fell, $realtime) >= OFF - 0.001,
                  $sformatf("en rose %0.2f cycles after it fell", cycles(en_fell, $realtime)));
        en_rose = $realtime;
    end

    always @(negedge en) en_fell = $realtime;

    // Samples reach the filter late, so the pg level that passed may already have ended: a
    // level that spans 16 clock edges is longer than 15 periods.
    function automatic real last_level_cycles(input logic level);
        if (level)
            return cycles(pg_rose, pg === 1'b1 ? $realtime : pg_fell);
        return cycles(pg_fell, pg === 1'b0 ? $realtime : pg_rose);
    endfunction

    always @(posedge ready) begin
        if (rst_n === 1'b1) begin
            check(last_level_cycles(1'b1) > FILTER - 1.0,
                  $sformatf("ready rose after pg was high for %0.2f cycles", last_level_cycles(1'b1)));
            check(en === 1'b1 && cycles(en_rose, $realtime) >= FILTER,
                  $sformatf("ready rose %0.2f cycles after en", cycles(en_rose, $realtime)));
        end
        ready_rose = $realtime;
    end

    // A fall of ready long after the last release must come from pg
    always @(negedge ready) begin
        if (rst_n === 1'b1 && cycles(req_fell, $realtime) > 4.0 && fault !== 1'b1)
            check(last_level_cycles(1'b0) > FILTER - 1.0,
                  $sformatf("ready fell after pg was low for %0.2f cycles", last_level_cycles(1'b0)));
        ready_fell = $realtime;
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            check((^{en, ready, fault}) !== 1'bx, "an output is unknown");
            check(!(ready && !en), "ready without en");
            check(!(fault && en), "fault with en");
        end
    end

    // Stimulus helpers: inputs change and are checked 300 ns after a rising clock edge
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #300;
    endtask

    task automatic next_phase();
        wait_cycles(1);
    endtask

    function automatic logic level_of(input int signal);
        case (signal)
            EN: return en;
            READY: return ready;
            FAULT: return fault;
            MODEL_PG: return pg_model;
            default: return 1'bx;
        endcase
    endfunction

    task automatic wait_level(input int signal, input logic level, input real limit_cycles,
                              output bit reached);
        real start;
        start = $realtime;
        while (level_of(signal) !== level && cycles(start, $realtime) < limit_cycles)
            #10;
        reached = level_of(signal) === level;
    endtask

    task automatic hold_pg(input logic level);
        pg_override = 1'b1;
        pg_forced = level;
    endtask

    task automatic pg_pulse(input logic level, input int length);
        next_phase();
        pg_forced = level;
        #(length * PERIOD);
        pg_forced = !level;
    endtask

    // Wait for en, then for ready, after req rises with pg already held by the bench
    task automatic wake_held(input string name);
        bit reached;
        next_phase();
        req = 1'b1;
        wait_level(EN, 1'b1, OFF + 5.0, reached);
        check(reached, {name, ": en did not rise"});
        wait_level(READY, 1'b1, FILTER + 5.0, reached);
        check(reached, {name, ": ready did not rise"});
    endtask

    // Drop req; ready must fall at once and en exactly one cycle later
    task automatic withdraw(input string name);
        logic was_ready;
        real start;
        next_phase();
        was_ready = ready;
        req = 1'b0;
        start = $realtime;
        wait_cycles(4);
        check(ready === 1'b0 && en === 1'b0, {name, ": ready or en still high after release"});
        if (was_ready) begin
            check(ready_fell > start && cycles(start, ready_fell) <= 3.0,
                  $sformatf("%s: ready fell %0.2f cycles after req", name, cycles(start, ready_fell)));
            check(cycles(ready_fell, en_fell) > 0.99 && cycles(ready_fell, en_fell) < 1.01,
                  $sformatf("%s: en fell %0.2f cycles after ready", name, cycles(ready_fell, en_fell)));
        end else begin
            check(en_fell > start && cycles(start, en_fell) <= 4.0,
                  $sformatf("%s: en fell %0.2f cycles after req", name, cycles(start, en_fell)));
        end
    endtask

    // Scenarios
    bit reached;
    real start;
    int length;

    initial begin
        #2300 rst_n = 1'b1;
        wait_cycles(2);
        check(en === 1'b0 && ready === 1'b0 && fault === 1'b0, "outputs not low after reset");
        wait_cycles(20);

        // Normal wake on the model
        next_phase();
        req = 1'b1;
        start = $realtime;
        wait_level(EN, 1'b1, 5.0, reached);
        check(reached && cycles(start, en_rose) >= 1.0 && cycles(start, en_rose) <= 3.0,
              $sformatf("normal wake: en rose %0.2f cycles after req", cycles(start, en_rose)));
        wait_level(MODEL_PG, 1'b1, TIMEOUT - 20.0, reached);
        check(reached, "normal wake: the model's pg did not rise");
        wait_level(READY, 1'b1, FILTER + 5.0, reached);
        check(reached && cycles(pg_rose, ready_rose) >= FILTER && cycles(pg_rose, ready_rose) <= FILTER + 3.0,
              $sformatf("normal wake: ready rose %0.2f cycles after pg", cycles(pg_rose, ready_rose)));
        check(fault === 1'b0, "normal wake: fault");
        $display("normal wake: pg %0.1f us and ready %0.1f us after en, vout %0.3f V",
                 (pg_rose - en_rose) / 1000.0, (ready_rose - en_rose) / 1000.0, vout_v);

        // pg glitches low while ready: 15 cycles are filtered, 17 pass
        hold_pg(1'b1);
        wait_cycles(5);
        pg_pulse(1'b0, 15);
        start = $realtime;
        wait_cycles(25);
        check(ready === 1'b1 && ready_fell < start - 15.0 * PERIOD, "15-cycle low glitch of pg reached ready");
        pg_pulse(1'b0, 17);
        start = $realtime - 17.0 * PERIOD;
        wait_cycles(25);
        check(ready_fell > start && cycles(start, ready_fell) <= FILTER + 3.0,
              "17-cycle low pulse of pg did not drop ready");
        check(ready === 1'b1, "ready did not come back after the 17-cycle low pulse");

        // pg glitches high while not ready: 15 cycles are filtered, 17 pass
        hold_pg(1'b0);
        wait_cycles(25);
        check(ready === 1'b0, "ready stayed high with pg low");
        pg_pulse(1'b1, 15);
        start = $realtime - 15.0 * PERIOD;
        wait_cycles(25);
        check(ready === 1'b0 && ready_rose < start, "15-cycle high glitch of pg reached ready");
        pg_pulse(1'b1, 17);
        start = $realtime - 17.0 * PERIOD;
        wait_cycles(5);
        check(ready_rose > start && cycles(start, ready_rose) <= FILTER + 3.0,
              "17-cycle high pulse of pg did not raise ready");
        wait_cycles(20);
        check(ready === 1'b0, "ready did not fall after the 17-cycle high pulse");
        check(fault === 1'b0 && en === 1'b1, "pg glitches: en or fault changed");

        // Release, and re-enable 5 cycles later with pg still high
        hold_pg(1'b1);
        wait_cycles(25);
        check(ready === 1'b1, "ready did not follow pg held high");
        withdraw("release");
        wait_cycles(1);
        wake_held("re-enable");
        check(cycles(en_fell, en_rose) >= OFF && cycles(en_fell, en_rose) <= OFF + 0.5,
              $sformatf("re-enable: en low for %0.2f cycles", cycles(en_fell, en_rose)));
        check(cycles(en_rose, ready_rose) >= FILTER && cycles(en_rose, ready_rose) <= FILTER + 2.0,
              $sformatf("re-enable: ready rose %0.2f cycles after en", cycles(en_rose, ready_rose)));

        // req low for 1 and 5 cycles while ready (en-low pulses), pg held high
        for (int round = 0; round < 2; round++) begin
            length = round == 0 ? 1 : 5;
            next_phase();
            req = 1'b0;
            start = $realtime;
            #(length * PERIOD);
            req = 1'b1;
            wait_cycles(4);
            check(ready === 1'b0 && ready_fell > start,
                  $sformatf("%0d-cycle req low pulse: ready did not fall", length));
            check(en_fell > start, $sformatf("%0d-cycle req low pulse: en did not fall", length));
            wait_level(EN, 1'b1, OFF + 5.0, reached);
            check(reached && cycles(en_fell, en_rose) >= OFF && cycles(en_fell, en_rose) <= OFF + 0.5,
                  $sformatf("%0d-cycle req low pulse: en low for %0.2f cycles", length, cycles(en_fell, en_rose)));
            wait_level(READY, 1'b1, FILTER + 5.0, reached);
            check(reached && cycles(en_rose, ready_rose) >= FILTER,
                  $sformatf("%0d-cycle req low pulse: ready %0.2f cycles after en", length, cycles(en_rose, ready_rose)));
            check(fault === 1'b0, $sformatf("%0d-cycle req low pulse: fault", length));
        end

        // req high for 1 and 5 cycles from shutdown, pg held high as from a charged output
        withdraw("shutdown");
        wait_cycles(30);
        for (int round = 0; round < 2; round++) begin
            length = round == 0 ? 1 : 5;
            next_phase();
            req = 1'b1;
            start = $realtime;
            #(length * PERIOD);
            req = 1'b0;
            wait_cycles(length + 4);
            check(en_rose > start, $sformatf("%0d-cycle req pulse: en did not rise", length));
            check(en === 1'b0 && en_fell > start, $sformatf("%0d-cycle req pulse: en did not fall", length));
            check(ready_rose < start, $sformatf("%0d-cycle req pulse: ready rose", length));
            check(fault === 1'b0, $sformatf("%0d-cycle req pulse: fault", length));
            wait_cycles(30);
            check(en === 1'b0 && ready === 1'b0, $sformatf("%0d-cycle req pulse: en or ready high afterwards", length));
        end

        // req withdrawn during wake-up, pg low
        hold_pg(1'b0);
        next_phase();
        req = 1'b1;
        start = $realtime;
        wait_cycles(40);
        check(en === 1'b1, "withdrawn wake: en did not rise");
        withdraw("withdrawn wake");
        check(ready_rose < start, "withdrawn wake: ready rose");
        wait_cycles(30);
        check(en === 1'b0 && fault === 1'b0, "withdrawn wake: en or fault after withdrawal");

        // Timeout: pg never rises
        next_phase();
        req = 1'b1;
        start = $realtime;
        wait_level(FAULT, 1'b1, TIMEOUT + 10.0, reached);
        check(reached, "timeout: fault did not rise");
        check(cycles(en_rose, fault_rose) > TIMEOUT - 0.01 && cycles(en_rose, fault_rose) < TIMEOUT + 0.01,
              $sformatf("timeout: fault rose %0.2f cycles after en", cycles(en_rose, fault_rose)));
        check(en_fell == fault_rose, "timeout: en did not fall with fault");
        wait_cycles(300);
        check(en === 1'b0 && fault === 1'b1 && en_rose < fault_rose,
              "timeout: en rose or fault cleared with req held");
        next_phase();
        req = 1'b0;
        start = $realtime;
        wait_cycles(4);
        check(fault === 1'b0 && fault_fell > start && cycles(start, fault_fell) <= 3.0,
              "timeout: fault did not clear when req was withdrawn");
        check(en === 1'b0 && en_rose < start, "timeout: en rose after withdrawal");
        wait_cycles(30);

        // Wake on the model after the fault
        pg_override = 1'b0;
        wait_level(MODEL_PG, 1'b0, 100.0, reached);
        check(reached, "the model's pg stayed high in shutdown");
        next_phase();
        req = 1'b1;
        start = $realtime;
        wait_level(READY, 1'b1, TIMEOUT - 10.0, reached);
        check(reached && fault === 1'b0, "wake after fault: ready did not rise");
        wait_cycles(50);
        check(en === 1'b1 && ready === 1'b1 && fault === 1'b0, "wake after fault: not running");
        withdraw("final release");
        wait_cycles(20);

        $display("sequencer bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #20_000_000;
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
