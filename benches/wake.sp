Legwake wake-up from shutdown at 1 mA and restart at 20 mA, transient bench

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level: cold start at 10 us, then low for 50 us from 430 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1 430u 1 430.001u 0 480u 0 480.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA at 1.2 V, and 63.2 ohm more from 400 us (20 mA in all), its conductance ramped over 1 us
rload vout 0 1.2k
vset set 0 pwl(0 0 400u 0 401u 1)
bload vout 0 i=v(vout)*v(set)/63.2

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout) v(pg) v(vddl) v(x1.xbias.degen) i(vdd)
tran 20n 600u 0 0.2u

* The settling measure reads the cold start up to 400 us, the inrush window the whole record.
wrdata wake.dat v(vout)
let supply = -i(vdd)
wrdata supply.dat supply

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

* times from the command edge
let since_en_us = (time - 10u)*1e6

* bias up: reference current (the drop across its degeneration resistor) at 90% of final
meas tran degen_final_v avg v(x1.xbias.degen) from=350u to=400u
let degen_up = 0.9*degen_final_v
meas tran bias_up_us find since_en_us when v(x1.xbias.degen)=$&degen_up rise=1

* power good, as a fraction of VDDL
let pg_fraction = v(pg)/v(vddl)
meas tran pg_up_us find since_en_us when pg_fraction=0.5 rise=1
meas tran vout_good_us find since_en_us when v(vout)=1.104 rise=1
let pg_delay = pg_up_us - vout_good_us
echo "pg_delay_us = $&pg_delay"
meas tran pg_before_en_v max v(pg) from=0 to=10u
let pg_held = 10u + pg_up_us*1e-6 + 1u
meas tran pg_after_up_min_v min v(pg) from=$&pg_held to=400u

* cold-start inrush from VDD while VOUT catches up with the soft start: the peak and the time
* above 100 mA here, the largest 1 us mean in the post-processing step
let supply_ma = -i(vdd)*1e3
let above = (supply_ma gt 100)*1e6
meas tran inrush_ma max supply_ma from=10u to=400u
meas tran inrush_over_100ma_us integ above from=10u to=400u

* end of the catch-up at the current limit: the supply falls back below 30 mA for good, to what
* the load and the soft-start slope draw
meas tran catchup_end_s when supply_ma=30 fall=last from=10u to=400u
let catchup_end_us = (catchup_end_s - 10u)*1e6
echo "catchup_end_us = $&catchup_end_us"

* restart after 50 us of EN low at 20 mA, with the output partly discharged
meas tran restart_vout_v find v(vout) at=480u
meas tran restart_peak_ma max supply_ma from=480u to=600u
meas tran restart_over_100ma_us integ above from=480u to=600u
meas tran restart_final_v avg v(vout) from=580u to=600u
meas tran restart_min_v min v(vout) from=480u to=600u
.endc
.end
