Legwake quiescent current at no load, transient bench

.include $ROOT/top/legwake.spice

.param esr=0.01

* supplies and reference through its 1 kohm source
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k

* EN driver at the VDDL level, command edge at 10 us
* The edge takes 20 ns because with 10 ns the fast_hot run stops on a too-small timestep at its
* end, as the enable level shifter flips.
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.02u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor, no load but the bleed inside
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* The pass device leaks into the output in shutdown, so hold VOUT at 0 V for the operating point.
.ic v(vout)=0

.control
set num_threads=1
save v(vout) i(vdd) i(vlog) i(vref)
tran 20n 400u 0 0.2u

* supply currents once settled, as delivered by each source
let supply_ua = -i(vdd)*1e6
let logic_ua = -i(vlog)*1e6
let reference_ua = -i(vref)*1e6
meas tran iq_ua avg supply_ua from=350u to=400u
meas tran iq_vddl_ua avg logic_ua from=350u to=400u
meas tran iq_vref_ua avg reference_ua from=350u to=400u
meas tran idle_vout_v avg v(vout) from=350u to=400u
.endc
.end
