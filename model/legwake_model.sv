`timescale 1ns/1ps

// Timed real-number model of the Legwake regulator: wake-up, load response and power-good.
// An enable edge starts the soft-start RC on vref_ss from the output's own level, since shutdown
// holds vref_ss at SENSE. Once the bias is up and the input pair conducts, the loop sets the pass
// current from its error with a transconductance that rises with load, capped by the current limit,
// so a cold start charges the output capacitor at the limit until VOUT meets vref_ss. PG rises
// above its rising threshold once vref_ss has passed the rising tap, and falls below its falling
// threshold, each after its own delay.
module legwake_model #(
    // typical corner, from the model bench's run of 2026-12-25 at 09:48 UTC on the extracted core
    parameter real VREF_V = 1.1994,
    parameter real OFFSET_V = -2.71e-3,
    parameter real BIAS_START_S = 0.9921e-6,
    parameter real SS_TAU_S = 17.28e-6,
    parameter real PAIR_ON_V = 0.5297,
    parameter real LIMIT_0V_A = 66.93e-3,
    parameter real LIMIT_1V_A = 65.79e-3,
    parameter real BLEED_OHM = 260.3e3,
    parameter real UGF_0MA_HZ = 1.053e3,
    parameter real UGF_1MA_HZ = 138.7e3,
    parameter real UGF_5MA_HZ = 392.8e3,
    parameter real UGF_20MA_HZ = 821.4e3,
    parameter real PG_RISE_V = 1.1073,
    parameter real PG_FALL_V = 1.0185,
    parameter real PG_GATE_V = 1.1093,
    parameter real PG_RISE_DELAY_S = 0.731e-6,
    parameter real PG_FALL_DELAY_S = 0.293e-6,
    parameter real COUT_F = 1.0e-6,
    parameter real ESR_OHM = 0.01
) (
    input  logic en,
    input  real  iload_a,
    input  real  vdd_v,
    output real  vout_v,
    output logic pg
);

    localparam real STEP_NS = 20.0;
    localparam real VDD_MIN_V = 2.7;
    localparam int POINTS = 4;
    localparam int ENTRIES = 64;

    // The loop deck measures each crossover with 1 uF, so the loop's transconductance is 2 pi
    // times 1 uF times the crossover, whatever capacitor the model is given.
    localparam real LOOP_BENCH_CAP_F = 1.0e-6;

    real vref, offset, bias_start, ss_tau, pair_on, limit_0v, limit_1v, bleed;
    real ugf [0:POINTS-1];
    real pg_rise, pg_fall, pg_gate, pg_rise_delay, pg_fall_delay, cout, esr;

    real load_a [0:POINTS-1];
    real gm_s [0:POINTS-1];
    real drop_v [0:POINTS-1];

    // iout_a leaves the regulator at VOUT; ipass_a is the pass device's own, which the model
    // bench records as the supply current
    real vref_ss, vcap, iout_a, ipass_a;
    real enable_time, pg_since;
    bit running, was_running, low_supply_noted;

    string entry_name [0:ENTRIES-1];
    real entry_value [0:ENTRIES-1];
    bit entry_used [0:ENTRIES-1];
    int entries;

    // Parameter file

    task automatic read_parameters(input string path);
        integer file, count, k;
        string line, name, extra;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "legwake_model: cannot read %s", path);
        entries = 0;
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count > 0) begin
                if (count != 2 || value != value || value > 1.0e300 || value < -1.0e300)
                    $fatal(1, "legwake_model: %s: not a \"name number\" line: %s", path, line);
                for (k = 0; k < entries; k++)
                    if (entry_name[k] == name)
                        $fatal(1, "legwake_model: %s: %s is given twice", path, name);
                if (entries == ENTRIES)
                    $fatal(1, "legwake_model: %s: more than %0d lines", path, ENTRIES);
                entry_name[entries] = name;
                entry_value[entries] = value;
                entry_used[entries] = 0;
                entries++;
            end
        end
        $fclose(file);
    endtask

    task automatic take(input string name, inout real value);
        integer k;
        for (k = 0; k < entries; k++)
            if (entry_name[k] == name) begin
                value = entry_value[k];
                entry_used[k] = 1;
                return;
            end
        $fatal(1, "legwake_model: the parameter file has no %s", name);
    endtask

    task automatic take_all(input string path);
        integer k;
        take("vref_v", vref);
        take("offset_v", offset);
        take("bias_start_s", bias_start);
        take("ss_tau_s", ss_tau);
        take("pair_on_v", pair_on);
        take("limit_0v_a", limit_0v);
        take("limit_1v_a", limit_1v);
        take("bleed_ohm", bleed);
        take("ugf_0ma_hz", ugf[0]);
        take("ugf_1ma_hz", ugf[1]);
        take("ugf_5ma_hz", ugf[2]);
        take("ugf_20ma_hz", ugf[3]);
        take("pg_rise_v", pg_rise);
        take("pg_fall_v", pg_fall);
        take("pg_gate_v", pg_gate);
        take("pg_rise_delay_s", pg_rise_delay);
        take("pg_fall_delay_s", pg_fall_delay);
        take("cout_f", cout);
        take("esr_ohm", esr);
        for (k = 0; k < entries; k++)
            if (!entry_used[k])
                $fatal(1, "legwake_model: %s: unknown parameter %s", path, entry_name[k]);
    endtask

    task automatic check_parameters;
        integer k;
        if (!(vref > 0.0 && bias_start >= 0.0 && ss_tau > 0.0 && pair_on >= 0.0 && bleed > 0.0
                && limit_0v > 0.0 && limit_1v > 0.0 && cout > 0.0 && esr >= 0.0
                && pg_fall > 0.0 && pg_rise > pg_fall && pg_rise_delay >= 0.0
                && pg_fall_delay >= 0.0))
            $fatal(1, "legwake_model: a parameter is out of its range");
        for (k = 0; k < POINTS; k++)
            if (!(ugf[k] > 0.0))
                $fatal(1, "legwake_model: the loop bandwidth at %g A is not positive", load_a[k]);
    endtask

    // Loop

    // Error voltage that the loop needs for each load point: the integral of 1/gm over the load,
    // with gm linear in the load between points.
    function automatic real segment_drop(real gm_low, real gm_high, real span);
        real change;
        change = gm_high - gm_low;
        if (change < 1.0e-9 * gm_low && change > -1.0e-9 * gm_low)
            return span / gm_low;
        return span / change * $ln(gm_high / gm_low);
    endfunction

    // Output current for an error voltage, the inverse of the drops above. Below no load and above
    // the last point gm is held at its end value.
    function automatic real loop_current(real error);
        integer k;
        real change, slope, gm;
        if (error <= drop_v[0])
            return load_a[0] + gm_s[0] * (error - drop_v[0]);
        for (k = 0; k < POINTS - 1; k++)
            if (error < drop_v[k + 1]) begin
                change = gm_s[k + 1] - gm_s[k];
                if (change < 1.0e-9 * gm_s[k] && change > -1.0e-9 * gm_s[k])
                    return load_a[k] + gm_s[k] * (error - drop_v[k]);
                slope = change / (load_a[k + 1] - load_a[k]);
                gm = gm_s[k] * $exp(slope * (error - drop_v[k]));
                return load_a[k] + (gm - gm_s[k]) / slope;
            end
        return load_a[POINTS - 1] + gm_s[POINTS - 1] * (error - drop_v[POINTS - 1]);
    endfunction

    // pass current at the limit, bleed included
    function automatic real limit_at(real vout);
        return limit_0v + (limit_1v - limit_0v) * vout;
    endfunction

    // Update

    task automatic advance;
        real now, step, error, limit, pass_off;
        now = $realtime * 1.0e-9;
        step = STEP_NS * 1.0e-9;

        running = (en === 1'b1) && (vdd_v >= VDD_MIN_V);
        if (en === 1'b1 && vdd_v < VDD_MIN_V && !low_supply_noted) begin
            $warning("legwake_model: VDD of %g V is below %g V, which the model does not represent: %s",
                vdd_v, VDD_MIN_V, "it holds the regulator off, and the circuit is not held off");
            low_supply_noted = 1;
        end
        if (running && !was_running)
            enable_time = now;
        was_running = running;

        // soft start, input pair and limit
        pass_off = -vout_v / bleed;
        if (!running) begin
            vref_ss = vout_v;
            iout_a = pass_off;
        end else begin
            vref_ss = vref + (vref_ss - vref) * $exp(-step / ss_tau);
            if (now - enable_time >= bias_start && (vref_ss >= pair_on || vout_v >= pair_on)) begin
                error = vref_ss + offset - vout_v;
                iout_a = loop_current(error + drop_v[1]);
                limit = limit_at(vout_v) - vout_v / bleed;
                if (iout_a > limit)
                    iout_a = limit;
                if (iout_a < pass_off)
                    iout_a = pass_off;
            end else begin
                iout_a = pass_off;
            end
        end

        // output capacitor and its ESR
        vcap = vcap + step * (iout_a - iload_a) / cout;
        if (vcap < 0.0)
            vcap = 0.0;
        vout_v = vcap + esr * (iout_a - iload_a);
        if (vout_v < 0.0)
            vout_v = 0.0;
        ipass_a = iout_a + vout_v / bleed;

        // power good
        if (!running) begin
            pg = 1'b0;
            pg_since = -1.0;
        end else if (pg ? (vout_v < pg_fall) : (vout_v >= pg_rise && vref_ss >= pg_gate)) begin
            if (pg_since < 0.0)
                pg_since = now;
            if (now - pg_since >= (pg ? pg_fall_delay : pg_rise_delay)) begin
                pg = !pg;
                pg_since = -1.0;
            end
        end else begin
            pg_since = -1.0;
        end
    endtask

    initial begin : run
        string path;
        integer k;
        vref = VREF_V;
        offset = OFFSET_V;
        bias_start = BIAS_START_S;
        ss_tau = SS_TAU_S;
        pair_on = PAIR_ON_V;
        limit_0v = LIMIT_0V_A;
        limit_1v = LIMIT_1V_A;
        bleed = BLEED_OHM;
        ugf[0] = UGF_0MA_HZ;
        ugf[1] = UGF_1MA_HZ;
        ugf[2] = UGF_5MA_HZ;
        ugf[3] = UGF_20MA_HZ;
        pg_rise = PG_RISE_V;
        pg_fall = PG_FALL_V;
        pg_gate = PG_GATE_V;
        pg_rise_delay = PG_RISE_DELAY_S;
        pg_fall_delay = PG_FALL_DELAY_S;
        cout = COUT_F;
        esr = ESR_OHM;
        if ($value$plusargs("legwake_params=%s", path)) begin
            read_parameters(path);
            take_all(path);
        end

        load_a[0] = 0.0;
        load_a[1] = 1.0e-3;
        load_a[2] = 5.0e-3;
        load_a[3] = 20.0e-3;
        check_parameters();
        for (k = 0; k < POINTS; k++)
            gm_s[k] = 2.0 * 3.141592653589793 * LOOP_BENCH_CAP_F * ugf[k];
        drop_v[0] = 0.0;
        for (k = 1; k < POINTS; k++)
            drop_v[k] = drop_v[k - 1]
                + segment_drop(gm_s[k - 1], gm_s[k], load_a[k] - load_a[k - 1]);

        vref_ss = 0.0;
        vcap = 0.0;
        vout_v = 0.0;
        iout_a = 0.0;
        ipass_a = 0.0;
        pg = 1'b0;
        pg_since = -1.0;
        enable_time = 0.0;
        was_running = 0;
        low_supply_noted = 0;
        forever begin
            #(STEP_NS);
            advance();
        end
    end

endmodule
