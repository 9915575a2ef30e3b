Legwake whole circuit with its gate-level sequencer in Icarus: power-up, wake, load step, request dip, loss of VDDL and release

.include $ROOT/top/legwake.spice
.include sg13g2_stdcell.spice

.param esr=0.05

* supplies
* VDDL is lost from 300 us to 311 us while the regulator runs
vdd vdd 0 pwl(0 0 20u {vdd})
vlog vddl 0 pwl(0 0 20u {vlogic} 300u {vlogic} 301u 0 310u 0 311u {vlogic})
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* clock, reset and request at the VDDL level, each through 1 kohm
vclk_cmd clk_cmd 0 pulse(0 1 0.5u 1n 1n 499n 1u)
bclk clk_drv 0 v=v(vddl)*v(clk_cmd)
rclk clk_drv clk 1k
cclk clk 0 200f

* The reset follows VDDL as the chip's power-on reset would, so the sequencer is held in reset
* whenever VDDL is below the bridge's low threshold. Icarus alone would keep its state through
* the loss of VDDL.
vrst_cmd rst_cmd 0 pwl(0 0 20u 0 20.001u 1)
brst rst_drv 0 v=v(vddl)*v(rst_cmd)
rrst rst_drv rst_n 1k
crst rst_n 0 200f

* request at 20 us, a 3 us dip at 180 us at 20 mA, withdrawn at 400 us
vreq_cmd req_cmd 0 pwl(0 0 20.3u 0 20.301u 1 180.3u 1 180.301u 0 183.3u 0 183.301u 1
+ 400.3u 1 400.301u 0)
breq req_drv 0 v=v(vddl)*v(req_cmd)
rreq req_drv req 1k
creq req 0 200f

* sequencer, gate level on the kit's cell models, with bridges at the VDDL logic thresholds
.model vddl_input adc_bridge in_low={0.3*vlogic} in_high={0.7*vlogic}
.model vddl_output dac_bridge out_low=0 out_high={vlogic} t_rise=0.1n t_fall=0.1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/legwake_seq.vvp"]
ainputs [clk rst_n req pg] [clk_d rst_n_d req_d pg_d] vddl_input
aseq [clk_d rst_n_d req_d pg_d] [en_d ready_d fault_d] sequencer
aoutputs [en_d ready_d fault_d] [en_q ready fault] vddl_output

* en onto EN through the kit's buffer on VDDL, over a short wire
xendriver en en_q vddl 0 sg13g2_buf_1
cen en 0 50f

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA resistive load throughout, 19 mA more from 150 us to 290 us
rload vout 0 1.2k
vset set 0 pwl(0 0 150u 0 151u 19m 290u 19m 291u 0)
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.control
set num_threads=1
save v(vdd) v(vddl) v(en_q) v(en) v(ready) v(fault) v(vout) v(pg) v(x1.gate) v(x1.en_hv) v(x1.vref_ss) v(x1.xpg.tap_hi)
tran 0.1u 440u 0 0.1u

* levels from the run
meas tran vdd_level find v(vdd) at=45u
meas tran vlogic_level find v(vddl) at=45u
meas tran tap_hi_v find v(x1.xpg.tap_hi) at=148u
* logic counts as high above half of VDDL, and PG as low while VDDL itself is below that
let half = 0.5*vlogic_level
let pg_high = (v(pg) gt 0.5*v(vddl))*(v(vddl) gt half)
let en_high = v(en) gt half
let en_state = v(en_q) gt half
let ready_high = v(ready) gt half
let fault_high = v(fault) gt half
let vddl_up = v(vddl) gt 0.7*vlogic_level
let pg_early = pg_high*(v(x1.vref_ss) lt tap_hi_v)

* power-up with the sequencer in reset
meas tran ramp_vout_max_v max v(vout) from=0 to=20u
meas tran ramp_pg_high max pg_high from=0 to=20u
meas tran ramp_en_high max en_high from=0 to=20u
meas tran ramp_ready_high max ready_high from=0 to=20u
let check_ramp_vout = ramp_vout_max_v lt 0.1
let check_ramp_pg = ramp_pg_high lt 0.5
let check_ramp_en = ramp_en_high lt 0.5
let check_ramp_ready = ramp_ready_high lt 0.5

* wake at 1 mA; en waits out 16 cycles after the reset, ready follows PG after 16 cycles
meas tran wake_en_s when en_high=0.5 rise=1 from=20u
meas tran wake_pg_s when pg_high=0.5 rise=1 from=20u
meas tran wake_ready_s when ready_high=0.5 rise=1 from=20u
let wake_en_delay_us = (wake_en_s - 20e-6)*1e6
let wake_pg_us = (wake_pg_s - wake_en_s)*1e6
let wake_ready_lag_us = (wake_ready_s - wake_pg_s)*1e6
echo "wake_en_delay_us = $&wake_en_delay_us"
echo "wake_pg_us = $&wake_pg_us"
echo "wake_ready_lag_us = $&wake_ready_lag_us"
let check_wake_en = (wake_en_delay_us gt 15)*(wake_en_delay_us lt 19)
let check_wake_ready_lag = (wake_ready_lag_us gt 16)*(wake_ready_lag_us lt 21)
meas tran wake_vout_v find v(vout) at=148u
meas tran wake_pg find pg_high at=148u
meas tran wake_ready find ready_high at=148u
let check_wake_vout = abs(wake_vout_v - 1.2) lt 0.036
let check_wake_pg = wake_pg gt 0.5
let check_wake_ready = wake_ready gt 0.5

* 1 to 20 mA step
meas tran step_before_v find v(vout) at=149u
meas tran step_min_v min v(vout) from=150u to=175u
let undershoot_mv = (step_before_v - step_min_v)*1e3
echo "undershoot_mv = $&undershoot_mv"
let check_step_undershoot = undershoot_mv lt 100
meas tran step_vout_v find v(vout) at=178u
meas tran step_pg find pg_high at=178u
meas tran step_ready find ready_high at=178u
let check_step_vout = abs(step_vout_v - 1.2) lt 0.036
let check_step_pg = step_pg gt 0.5
let check_step_ready = step_ready gt 0.5

* request dip at 20 mA: ready falls at once, en a cycle later and for 16 cycles, then the
* regulator restarts from what is left on the capacitor
meas tran dip_ready_s when ready_high=0.5 fall=1 from=180u
meas tran dip_en_fall_s when en_high=0.5 fall=1 from=180u
meas tran dip_en_rise_s when en_high=0.5 rise=1 from=180u
let dip_ready_us = (dip_ready_s - 180.3e-6)*1e6
let dip_en_lag_us = (dip_en_fall_s - dip_ready_s)*1e6
let dip_en_low_us = (dip_en_rise_s - dip_en_fall_s)*1e6
echo "dip_ready_us = $&dip_ready_us"
echo "dip_en_lag_us = $&dip_en_lag_us"
echo "dip_en_low_us = $&dip_en_low_us"
let check_dip_ready_fall = dip_ready_us lt 4
let check_dip_en = (dip_en_lag_us gt 0.5)*(dip_en_lag_us lt 1.5)
let check_dip_en_low = (dip_en_low_us gt 15.5)*(dip_en_low_us lt 17)

* The restart may take no more from the output than the specification's undershoot allows for a
* load step, whatever the output held when en rose.
meas tran dip_restart_v find v(vout) when en_high=0.5 rise=1 from=180u
let dip_after = v(vout) + 10*(time lt dip_en_rise_s)
meas tran dip_min_v min dip_after from=180u to=285u
let dip_droop_mv = (dip_restart_v - dip_min_v)*1e3
echo "dip_droop_mv = $&dip_droop_mv"
let check_dip_droop = dip_droop_mv lt 100
meas tran dip_pg_early max pg_early from=184u to=285u
let check_dip_pg_order = dip_pg_early lt 0.5

* back in regulation, ready 16 cycles after PG
meas tran dip_pg_s when pg_high=0.5 rise=1 from=184u
meas tran dip_ready_rise_s when ready_high=0.5 rise=1 from=184u
let dip_pg_us = (dip_pg_s - dip_en_rise_s)*1e6
let dip_ready_lag_us = (dip_ready_rise_s - dip_pg_s)*1e6
echo "dip_pg_us = $&dip_pg_us"
echo "dip_ready_lag_us = $&dip_ready_lag_us"
let check_dip_ready_lag = (dip_ready_lag_us gt 16)*(dip_ready_lag_us lt 21)
meas tran dip_vout_v find v(vout) at=288u
meas tran dip_pg find pg_high at=288u
meas tran dip_ready find ready_high at=288u
let check_dip_vout = abs(dip_vout_v - 1.2) lt 0.036
let check_dip_pg = dip_pg gt 0.5
let check_dip_ready = dip_ready gt 0.5

* VDDL lost at 1 mA: the regulator shuts down and the sequencer is held in reset. EN itself
* floats once the buffer loses its supply, so the sequencer's en is read at its bridge.
meas tran lost_en_high max en_state from=302u to=310u
meas tran lost_ready_high max ready_high from=302u to=310u
meas tran lost_en_hv_v find v(x1.en_hv) at=309u
meas tran lost_gate_v find v(x1.gate) at=309u
let check_lost_en = lost_en_high lt 0.5
let check_lost_ready = lost_ready_high lt 0.5
let check_lost_en_hv = lost_en_hv_v lt 0.1
let check_lost_gate = lost_gate_v gt vdd_level - 0.1

* VDDL back: en waits out 16 cycles after the reset, and the restart from the charged output
* must not droop
meas tran back_vddl_s when vddl_up=0.5 rise=1 from=300u
meas tran back_en_s when en_high=0.5 rise=1 from=300u
let back_en_delay_us = (back_en_s - back_vddl_s)*1e6
echo "back_en_delay_us = $&back_en_delay_us"
let check_back_en = (back_en_delay_us gt 15)*(back_en_delay_us lt 19)
meas tran back_restart_v find v(vout) when en_high=0.5 rise=1 from=300u
let back_after = v(vout) + 10*(time lt back_en_s)
meas tran back_min_v min back_after from=300u to=395u
let back_droop_mv = (back_restart_v - back_min_v)*1e3
echo "back_droop_mv = $&back_droop_mv"
let check_back_droop = back_droop_mv lt 100
meas tran back_pg_early max pg_early from=311u to=395u
let check_back_pg_order = back_pg_early lt 0.5
meas tran back_pg_s when pg_high=0.5 rise=1 from=311u
meas tran back_ready_s when ready_high=0.5 rise=1 from=300u
let back_ready_lag_us = (back_ready_s - back_pg_s)*1e6
echo "back_ready_lag_us = $&back_ready_lag_us"
let check_back_ready_lag = (back_ready_lag_us gt 16)*(back_ready_lag_us lt 21)
meas tran back_vout_v find v(vout) at=398u
meas tran back_pg find pg_high at=398u
meas tran back_ready find ready_high at=398u
let check_back_vout = abs(back_vout_v - 1.2) lt 0.036
let check_back_pg = back_pg gt 0.5
let check_back_ready = back_ready gt 0.5

* request withdrawn: ready falls at once, en a cycle later, and the regulator shuts down
meas tran release_ready_s when ready_high=0.5 fall=1 from=400u
meas tran release_en_s when en_high=0.5 fall=1 from=400u
let release_ready_us = (release_ready_s - 400.3e-6)*1e6
let release_en_lag_us = (release_en_s - release_ready_s)*1e6
echo "release_ready_us = $&release_ready_us"
echo "release_en_lag_us = $&release_en_lag_us"
let check_release_ready = release_ready_us lt 4
let check_release_en = (release_en_lag_us gt 0.5)*(release_en_lag_us lt 1.5)
meas tran release_pg_high max pg_high from=408u to=440u
meas tran release_en_high max en_high from=408u to=440u
meas tran release_gate_v find v(x1.gate) at=439u
let check_release_pg = release_pg_high lt 0.5
let check_release_en_low = release_en_high lt 0.5
let check_release_gate = release_gate_v gt vdd_level - 0.1

* no fault in the whole run
meas tran run_fault_high max fault_high from=0 to=440u
let check_no_fault = run_fault_high lt 0.5

* longest time with PG high and SENSE below its falling threshold
let pg_false = pg_high*(v(vout) lt 1.02)
let points = length(time)
let index = 1
let interval = 0
let longest = 0
while index lt points
  if pg_false[index] gt 0.5
    let interval = interval + time[index] - time[index - 1]
    if interval gt longest
      let longest = interval
    end
  else
    let interval = 0
  end
  let index = index + 1
end
let pg_false_us = longest*1e6
echo "pg_false_us = $&pg_false_us"
let check_pg_false = pg_false_us lt 5

* checks, then the count of failures; a check counts as failed until its own vector says that it
* passed, so a check that a broken run could not compute stays a failure
let failures = 0
foreach check check_ramp_vout check_ramp_pg check_ramp_en check_ramp_ready check_wake_en check_wake_ready_lag check_wake_vout check_wake_pg check_wake_ready check_step_undershoot check_step_vout check_step_pg check_step_ready check_dip_ready_fall check_dip_en check_dip_en_low check_dip_droop check_dip_pg_order check_dip_ready_lag check_dip_vout check_dip_pg check_dip_ready check_lost_en check_lost_ready check_lost_en_hv check_lost_gate check_back_en check_back_droop check_back_pg_order check_back_ready_lag check_back_vout check_back_pg check_back_ready check_release_ready check_release_en check_release_pg check_release_en_low check_release_gate check_no_fault check_pg_false
  print $check
  let failures = failures + 1
  let failures = failures - $check
end
echo "failures = $&failures"
.endc
.end
