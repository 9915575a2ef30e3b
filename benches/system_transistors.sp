Legwake whole circuit with its sequencer at transistor level: power-up, reset, request, wake, load step and release

.include $ROOT/top/legwake.spice
.include $ROOT/build/logic/legwake_seq.spice

.param esr=0.05

* Newton's absolute voltage tolerance at 10 uV in place of 1 uV, under which the slow_cold run
* goes through; with 1 uV it stopped there on a too-small time step at a clock edge, whatever the
* step limit, integration method, solver or shunts. fast_hot still stops at a clock edge (design
* failures). The checks read millivolts.
.option vntol=1e-5

* supplies
vdd vdd 0 pwl(0 0 20u {vdd})
vlog vddl 0 pwl(0 0 20u {vlogic})
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* clock, reset and request at the VDDL level, each through 1 kohm
vclk_cmd clk_cmd 0 pulse(0 1 0.5u 1n 1n 499n 1u)
bclk clk_drv 0 v=v(vddl)*v(clk_cmd)
rclk clk_drv clk 1k
cclk clk 0 200f
vrst_cmd rst_cmd 0 pwl(0 0 20u 0 20.001u 1)
brst rst_drv 0 v=v(vddl)*v(rst_cmd)
rrst rst_drv rst_n 1k
crst rst_n 0 200f

* request at 20 us, withdrawn at 176 us at 20 mA
vreq_cmd req_cmd 0 pwl(0 0 20.3u 0 20.301u 1 176.3u 1 176.301u 0)
breq req_drv 0 v=v(vddl)*v(req_cmd)
rreq req_drv req 1k
creq req 0 200f

* sequencer on VDDL; its en flip-flop drives EN over a short wire
xseq clk rst_n req pg en ready fault vddl 0 legwake_seq
cen en 0 50f
cready ready 0 50f
cfault fault 0 50f

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA resistive load throughout, 19 mA more from 150 us
rload vout 0 1.2k
vset set 0 pwl(0 0 150u 0 151u 19m)
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.control
set num_threads=1
save v(vdd) v(vddl) v(en) v(ready) v(fault) v(vout) v(pg) v(x1.gate) v(x1.en_hv)

* Steps of at most 20 ns. With longer steps ngspice stopped on a too-small time step at a rising
* clock edge (31.5 to 54.5 us in different runs), where the predictor from a long step was too far
* off for the regulator and the flip-flops together.
tran 0.1u 205u 0 20n

* levels from the run
meas tran vdd_level find v(vdd) at=45u
meas tran vlogic_level find v(vddl) at=45u
* logic and PG count as high above half of VDDL
let pg_high = v(pg) gt 0.5*v(vddl)
let en_high = v(en) gt 0.5*v(vddl)
let ready_high = v(ready) gt 0.5*v(vddl)
let fault_high = v(fault) gt 0.5*v(vddl)

* power-up and reset with req low
meas tran ramp_vout_max_v max v(vout) from=0 to=20u
meas tran ramp_pg_high max pg_high from=5u to=20u
meas tran ramp_en_high max en_high from=5u to=20u
meas tran ramp_ready_high max ready_high from=5u to=20u
let check_ramp_vout = ramp_vout_max_v lt 0.1
let check_ramp_pg = ramp_pg_high lt 0.5
let check_ramp_en = ramp_en_high lt 0.5
let check_ramp_ready = ramp_ready_high lt 0.5

* wake at 1 mA; en waits out 16 cycles after the reset, ready follows PG after 16 cycles
meas tran wake_en_s when en_high=0.5 rise=1 from=20u
meas tran wake_pg_s when pg_high=0.5 rise=1 from=20u
meas tran wake_ready_s when ready_high=0.5 rise=1 from=20u
let wake_en_delay_us = (wake_en_s - 20e-6)*1e6
let wake_ready_lag_us = (wake_ready_s - wake_pg_s)*1e6
echo "wake_en_delay_us = $&wake_en_delay_us"
echo "wake_ready_lag_us = $&wake_ready_lag_us"
let check_wake_en = (wake_en_delay_us gt 15)*(wake_en_delay_us lt 19)
let check_wake_ready_lag = (wake_ready_lag_us gt 16)*(wake_ready_lag_us lt 21)
meas tran wake_vout_v find v(vout) at=148u
meas tran wake_pg find pg_high at=148u
meas tran wake_ready find ready_high at=148u
meas tran run_fault_high max fault_high from=20u to=205u
let check_wake_vout = abs(wake_vout_v - 1.2) lt 0.036
let check_wake_pg = wake_pg gt 0.5
let check_wake_ready = wake_ready gt 0.5
let check_no_fault = run_fault_high lt 0.5

* 1 to 20 mA step
meas tran step_before_v find v(vout) at=149u
meas tran step_min_v min v(vout) from=150u to=170u
let undershoot_mv = (step_before_v - step_min_v)*1e3
echo "undershoot_mv = $&undershoot_mv"
let check_step_undershoot = undershoot_mv lt 100
meas tran step_vout_v find v(vout) at=175u
meas tran step_pg find pg_high at=175u
meas tran step_ready find ready_high at=175u
let check_step_vout = abs(step_vout_v - 1.2) lt 0.036
let check_step_pg = step_pg gt 0.5
let check_step_ready = step_ready gt 0.5

* request withdrawn at 20 mA: ready falls at once, en a cycle later, and the regulator shuts down
meas tran release_ready_s when ready_high=0.5 fall=1 from=176u
meas tran release_en_s when en_high=0.5 fall=1 from=176u
let release_ready_us = (release_ready_s - 176.3e-6)*1e6
let release_en_lag_us = (release_en_s - release_ready_s)*1e6
echo "release_ready_us = $&release_ready_us"
echo "release_en_lag_us = $&release_en_lag_us"
let check_release_ready = release_ready_us lt 4
let check_release_en = (release_en_lag_us gt 0.5)*(release_en_lag_us lt 1.5)
meas tran release_pg_high max pg_high from=184u to=205u
meas tran release_en_high max en_high from=184u to=205u
meas tran release_gate_v find v(x1.gate) at=204u
let check_release_pg = release_pg_high lt 0.5
let check_release_en_low = release_en_high lt 0.5
let check_release_gate = release_gate_v gt vdd_level - 0.1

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
foreach check check_ramp_vout check_ramp_pg check_ramp_en check_ramp_ready check_wake_en check_wake_ready_lag check_wake_vout check_wake_pg check_wake_ready check_no_fault check_step_undershoot check_step_vout check_step_pg check_step_ready check_release_ready check_release_en check_release_pg check_release_en_low check_release_gate check_pg_false
  print $check
  let failures = failures + 1
  let failures = failures - $check
end
echo "failures = $&failures"
.endc
.end
