Legwake quiescent current at no load, transient bench

.include $ROOT/top/legwake.spice

.param esr=0.01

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

* SENSE tied to VOUT at the capacitor, no load but the bleed inside
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout) i(vdd) i(vlog) i(vref)
tran 20n 1m 0 0.5u

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

* supply currents as delivered by each source
* At no load the loop trims VOUT up slowly, and the capacitor still draws about 2 uA at 400 us,
* so the window starts at 900 us.
let supply_ua = -i(vdd)*1e6
let logic_ua = -i(vlog)*1e6
let reference_ua = -i(vref)*1e6
meas tran iq_ua avg supply_ua from=900u to=1m
meas tran iq_vddl_ua avg logic_ua from=900u to=1m
meas tran iq_vref_ua avg reference_ua from=900u to=1m
meas tran idle_vout_v avg v(vout) from=900u to=1m
.endc
.end
