`timescale 1ns/1ps

// Model bench: enable at 10 us with 1 mA, a 1 to 20 mA load step from 250 us with a 1 us edge
module legwake_model_tb;

    localparam real SAMPLE_NS = 50.0;

    logic en;
    real iload_a, vdd_v, vout_v;
    logic pg;
    integer vout_file, supply_file;

    legwake_model dut (.en(en), .iload_a(iload_a), .vdd_v(vdd_v), .vout_v(vout_v), .pg(pg));

    initial begin
        if (!$value$plusargs("vdd_v=%f", vdd_v))
            $fatal(1, "legwake_model_tb: no +vdd_v=VOLTS");
        vout_file = $fopen("model_vout.dat", "w");
        supply_file = $fopen("model_supply.dat", "w");
        if (vout_file == 0 || supply_file == 0)
            $fatal(1, "legwake_model_tb: cannot write the records");
        en = 1'b0;
        iload_a = 1.0e-3;
        #10_000 en = 1'b1;
        #240_000;
        repeat (20) #50 iload_a = iload_a + 0.95e-3;
        #50_000;
        $fclose(vout_file);
        $fclose(supply_file);
        $finish;
    end

    // pass current from the model's own node
    always #(SAMPLE_NS) begin
        $fdisplay(vout_file, "%.9e %.9e", $realtime * 1.0e-9, vout_v);
        $fdisplay(supply_file, "%.9e %.9e", $realtime * 1.0e-9, dut.ipass_a);
    end

endmodule
