Legwake whole-circuit sequence from a bench EN driver: power-up, wake, load, enable pulses, shutdown, restart and loss of VDDL

.include $ROOT/top/legwake.spice

.param esr=0.05

* supplies
* VDDL is lost from 1000 us to 1150 us while the regulator runs
vdd vdd 0 pwl(0 0 20u {vdd})
vlog vddl 0 pwl(0 0 20u {vlogic} 1000u {vlogic} 1001u 0 1150u 0 1151u {vlogic})
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, so that it collapses with VDDL
* enable at 50 us, low pulses of 1 us at 350 us and 5 us at 450 us, shutdown at 650 us,
* enable again at 850 us, command low from 1100 us while VDDL is away
ven_cmd en_cmd 0 pwl(0 0 50u 0 50.001u 1
+ 350u 1 350.001u 0 351u 0 351.001u 1
+ 450u 1 450.001u 0 455u 0 455.001u 1
+ 650u 1 650.001u 0 850u 0 850.001u 1
+ 1100u 1 1100.001u 0)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA resistive load throughout, 19 mA more from 250 us to 560 us
rload vout 0 1.2k
vset set 0 pwl(0 0 250u 0 251u 19m 560u 19m 561u 0)
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.control
set num_threads=1
save v(vdd) v(vddl) v(en) v(vout) v(pg) v(x1.gate) v(x1.en_hv) v(x1.vref_ss) v(x1.xpg.tap_hi)
tran 0.1u 1300u 0 0.3u

* levels from the run
meas tran vdd_level find v(vdd) at=45u
meas tran vlogic_level find v(vddl) at=45u
meas tran tap_hi_v find v(x1.xpg.tap_hi) at=640u
* PG counts as high above half of VDDL, and as low while VDDL itself is below 0.5 V
let pg_high = (v(pg) gt 0.5*v(vddl))*(v(vddl) gt 0.5)

* power-up with EN low
meas tran ramp_vout_max_v max v(vout) from=0 to=45u
meas tran ramp_pg_max_v max v(pg) from=0 to=45u
meas tran ramp_pg_high max pg_high from=0 to=45u
let check_ramp_vout = ramp_vout_max_v lt 0.1
let check_ramp_pg = ramp_pg_high lt 0.5
let ramp_enable = 1e6*(v(x1.en_hv) gt 0.5*v(vdd))*(v(vdd) gt 0.5)
meas tran ramp_enable_us integ ramp_enable from=0 to=45u

* wake at 1 mA
meas tran wake_vout_v find v(vout) at=240u
meas tran wake_pg_v find v(pg) at=240u
let check_wake_vout = abs(wake_vout_v - 1.2) lt 0.036
let check_wake_pg = wake_pg_v gt 0.5*vlogic_level

* 1 to 20 mA step
meas tran step_before_v find v(vout) at=249u
meas tran step_min_v min v(vout) from=250u to=300u
let undershoot_mv = (step_before_v - step_min_v)*1e3
echo "undershoot_mv = $&undershoot_mv"
let check_step_undershoot = undershoot_mv lt 100
meas tran step_vout_v find v(vout) at=340u
meas tran step_pg_v find v(pg) at=340u
let check_step_vout = abs(step_vout_v - 1.2) lt 0.036
let check_step_pg = step_pg_v gt 0.5*vlogic_level

* 1 us EN-low pulse at 20 mA
meas tran short_pulse_start_v find v(vout) at=349.9u
meas tran short_pulse_min_v min v(vout) from=350u to=440u
let short_pulse_droop_mv = (short_pulse_start_v - short_pulse_min_v)*1e3
echo "short_pulse_droop_mv = $&short_pulse_droop_mv"
meas tran short_pulse_vout_v find v(vout) at=440u
meas tran short_pulse_pg_v find v(pg) at=440u
let check_short_pulse_floor = short_pulse_min_v gt 1.1
let check_short_pulse_vout = abs(short_pulse_vout_v - 1.2) lt 0.036
let check_short_pulse_pg = short_pulse_pg_v gt 0.5*vlogic_level

* 5 us EN-low pulse at 20 mA
meas tran long_pulse_start_v find v(vout) at=449.9u
meas tran long_pulse_min_v min v(vout) from=450u to=550u
let long_pulse_droop_mv = (long_pulse_start_v - long_pulse_min_v)*1e3
echo "long_pulse_droop_mv = $&long_pulse_droop_mv"
meas tran long_pulse_vout_v find v(vout) at=550u
meas tran long_pulse_pg_v find v(pg) at=550u
* The 20 mA load alone takes 100 mV out of the capacitor during this pulse, so the floor
* is 1.05 V here rather than 1.1 V.
let check_long_pulse_floor = long_pulse_min_v gt 1.05
let check_long_pulse_vout = abs(long_pulse_vout_v - 1.2) lt 0.036
let check_long_pulse_pg = long_pulse_pg_v gt 0.5*vlogic_level

* back to 1 mA
meas tran release_vout_v find v(vout) at=640u
meas tran release_pg_v find v(pg) at=640u
let check_release_vout = abs(release_vout_v - 1.2) lt 0.036
let check_release_pg = release_pg_v gt 0.5*vlogic_level

* shutdown
meas tran shutdown_pg_max_v max v(pg) from=652u to=849u
meas tran shutdown_pg_high max pg_high from=652u to=849u
meas tran shutdown_gate_v find v(x1.gate) at=845u
let check_shutdown_pg = shutdown_pg_high lt 0.5
let check_shutdown_gate = shutdown_gate_v gt vdd_level - 0.1

* enable 200 us after shutdown, output still charged
meas tran restart_start_v find v(vout) at=850u
meas tran restart_min_v min v(vout) from=850u to=990u
let restart_droop_pct = (1 - restart_min_v/restart_start_v)*100
echo "restart_droop_pct = $&restart_droop_pct"
let check_restart_droop = restart_droop_pct lt 10
let pg_early = pg_high*(v(x1.vref_ss) lt tap_hi_v)
meas tran restart_pg_early max pg_early from=850u to=990u
let check_restart_pg_order = restart_pg_early lt 0.5
meas tran restart_vout_v find v(vout) at=990u
meas tran restart_pg_v find v(pg) at=990u
let check_restart_vout = abs(restart_vout_v - 1.2) lt 0.036
let check_restart_pg = restart_pg_v gt 0.5*vlogic_level

* VDDL lost while running
meas tran vddl_lost_en_hv_v find v(x1.en_hv) at=1100u
meas tran vddl_lost_gate_v find v(x1.gate) at=1100u
meas tran vddl_lost_start_v find v(vout) at=1000u
meas tran vddl_lost_vout_v find v(vout) at=1100u
let check_vddl_lost_en_hv = vddl_lost_en_hv_v lt 0.1
let check_vddl_lost_gate = vddl_lost_gate_v gt vdd_level - 0.1
let check_vddl_lost_vout = vddl_lost_vout_v lt vddl_lost_start_v - 0.05

* VDDL back with EN low
meas tran vddl_back_en_hv_v find v(x1.en_hv) at=1290u
meas tran vddl_back_gate_v find v(x1.gate) at=1290u
meas tran vddl_back_start_v find v(vout) at=1151u
meas tran vddl_back_vout_v find v(vout) at=1290u
meas tran vddl_back_pg_max_v max v(pg) from=1155u to=1300u
meas tran vddl_back_pg_high max pg_high from=1155u to=1300u
let check_vddl_back_en_hv = vddl_back_en_hv_v lt 0.1
let check_vddl_back_gate = vddl_back_gate_v gt vdd_level - 0.1
let check_vddl_back_vout = vddl_back_vout_v lt vddl_back_start_v
let check_vddl_back_pg = vddl_back_pg_high lt 0.5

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
foreach check check_ramp_vout check_ramp_pg check_wake_vout check_wake_pg check_step_undershoot check_step_vout check_step_pg check_short_pulse_floor check_short_pulse_vout check_short_pulse_pg check_long_pulse_floor check_long_pulse_vout check_long_pulse_pg check_release_vout check_release_pg check_shutdown_pg check_shutdown_gate check_restart_droop check_restart_pg_order check_restart_vout check_restart_pg check_vddl_lost_en_hv check_vddl_lost_gate check_vddl_lost_vout check_vddl_back_en_hv check_vddl_back_gate check_vddl_back_vout check_vddl_back_pg check_pg_false
  print $check
  let failures = failures + 1
  let failures = failures - $check
end
echo "failures = $&failures"
.endc
.end
