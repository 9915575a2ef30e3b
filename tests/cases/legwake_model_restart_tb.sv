`timescale 1ns/1ps

// Wake-up at 1 mA with the model's own parameters, shutdown at 150 us, enable again at 155 us
module legwake_model_restart_tb;

    logic en;
    real iload_a, vdd_v, vout_v;
    logic pg;
    real pg_up_us, restart_peak_a, restart_low_v, vout_off_v;
    logic pg_in_shutdown, pg_before_enable;

    legwake_model dut (.en(en), .iload_a(iload_a), .vdd_v(vdd_v), .vout_v(vout_v), .pg(pg));

    initial begin
        en = 1'b0;
        iload_a = 1.0e-3;
        vdd_v = 3.3;
        pg_up_us = -1.0;
        restart_peak_a = 0.0;
        restart_low_v = 10.0;
        pg_before_enable = 1'b0;
        pg_in_shutdown = 1'b0;
        #10_000 en = 1'b1;
        #140_000 en = 1'b0;
        #5_000 vout_off_v = vout_v;
        en = 1'b1;
        #45_000;
        $display("pg_up_us = %.4f", pg_up_us);
        $display("restart_peak_ma = %.4f", restart_peak_a * 1.0e3);
        $display("vout_off_v = %.5f", vout_off_v);
        $display("restart_low_v = %.5f", restart_low_v);
        $display("pg_before_enable = %0d", pg_before_enable);
        $display("pg_in_shutdown = %0d", pg_in_shutdown);
        $display("pg_end = %0d", pg);
        $finish;
    end

    always #20 begin
        if ($realtime < 10_000.0 && pg !== 1'b0)
            pg_before_enable = 1'b1;
        if ($realtime > 150_100.0 && $realtime < 155_000.0 && pg !== 1'b0)
            pg_in_shutdown = 1'b1;
        if ($realtime > 155_000.0 && dut.ipass_a > restart_peak_a)
            restart_peak_a = dut.ipass_a;
        if ($realtime > 155_000.0 && vout_v < restart_low_v)
            restart_low_v = vout_v;
    end

    always @(posedge pg)
        if (pg_up_us < 0.0)
            pg_up_us = $realtime * 1.0e-3;

endmodule
