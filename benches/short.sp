Legwake output short at 1 mA, transient bench

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, high from 10 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA at 1.2 V
rload vout 0 1.2k

* short through 0.1 ohm from 250 us to 350 us, its conductance ramped over 100 ns
vshort short_cmd 0 pwl(0 0 250u 0 250.1u 1 350u 1 350.1u 0)
bshort vout 0 i=v(vout)*v(short_cmd)/0.1

.param esr=0.01

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout) i(vdd) v(x1.gate) v(x1.ea_out) v(x1.xbuffer.cmp)
tran 10n 500u 0 0.1u

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

let supply_ma = -i(vdd)*1e3

* current held by the limit
meas tran short_ma find supply_ma at=260u
meas tran short_end_ma avg supply_ma from=340u to=349u

* first microsecond: peak and the time above 100 mA
meas tran short_peak_ma max supply_ma from=250u to=260u
let above = (supply_ma gt 100)*1e6
meas tran short_over_100ma_us integ above from=250u to=260u

* release: overshoot over the final level and the time to within 2%
meas tran release_final_v avg v(vout) from=480u to=500u
meas tran release_max_v max v(vout) from=350u to=500u
let overshoot = (release_max_v/release_final_v - 1)*100
echo "short_recovery_pct = $&overshoot"
let outside = abs(v(vout) - release_final_v) gt 0.02*release_final_v
meas tran release_last_out when outside=0.5 fall=last from=350u
let recovery = (release_last_out - 350u)*1e6
echo "recovery_us = $&recovery"
.endc
.end
