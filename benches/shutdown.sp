Legwake shutdown current with EN low, transient bench

.include $ROOT/top/legwake.spice

.param esr=0.01

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, held low
ven_cmd en_cmd 0 0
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
tran 100n 200u 0 1u

* VOUT of the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran start_vout_mv find vout_mv at=0

* currents delivered by each source, after the start
let supply_ua = -i(vdd)*1e6
let logic_ua = -i(vlog)*1e6
let reference_ua = -i(vref)*1e6
meas tran isd_vdd_ua avg supply_ua from=100u to=200u
meas tran isd_vddl_ua avg logic_ua from=100u to=200u
meas tran isd_vref_ua avg reference_ua from=100u to=200u
let total = isd_vdd_ua + isd_vddl_ua + isd_vref_ua
echo "isd_ua = $&total"
meas tran shutdown_vout_mv find vout_mv at=200u
.endc
.end
