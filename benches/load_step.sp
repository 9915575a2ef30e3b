Legwake load step 1 to 20 mA and back, transient bench

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, command edge at 10 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* electronic load: 1 mA through the wake-up, 20 mA from 200 to 300 us, 1 us edges
vset set 0 pwl(0 1m 200u 1m 201u 20m 300u 20m 301u 1m)
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout)
tran 10n 400u 0 0.1u

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

* step up
meas tran vout_1ma_v find v(vout) at=200u
meas tran vout_low_v min v(vout) from=200u to=300u
let undershoot = (vout_1ma_v - vout_low_v)*1e3
echo "undershoot_mv = $&undershoot"

* step back
meas tran vout_20ma_v find v(vout) at=300u
meas tran vout_high_v max v(vout) from=300u to=400u
let overshoot = (vout_high_v - vout_20ma_v)*1e3
echo "overshoot_mv = $&overshoot"

* recovery: last time outside 1% of the level that each step settles to
meas tran final_20ma_v avg v(vout) from=290u to=300u
meas tran final_1ma_v avg v(vout) from=390u to=400u
let outside_up = (abs(v(vout) - final_20ma_v) gt 0.01*final_20ma_v) * (time ge 200u) * (time le 300u)
let outside_down = (abs(v(vout) - final_1ma_v) gt 0.01*final_1ma_v) * (time ge 300u)
let recovery = vecmax(time*outside_up)*1e6 - 200
let recovery_back = vecmax(time*outside_down)*1e6 - 300
if recovery < 0
  let recovery = 0
end
if recovery_back < 0
  let recovery_back = 0
end
echo "recovery_us = $&recovery"
echo "recovery_back_us = $&recovery_back"
.endc
.end
