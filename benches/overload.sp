Legwake overload: VOUT clamped near its level, resistive steps through the limit, and a short from 20 mA

.include $ROOT/top/legwake.spice

.param esr=0.01

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* enable held high from the VDDL-level driver
ven_cmd en_cmd 0 1
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor, 1 mA of base load
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p
rbase vout 0 1.2k

* clamp: sinks through 0.05 ohm whatever lifts VOUT above its level, at 1.10, 1.15 and 1.18 V
* for 40 us each from 20 us, with 100 ns edges
vclamp_on clamp_on 0 pwl(0 0 20u 0 20.1u 1 140u 1 140.1u 0)
vlevel level 0 pwl(0 1.10 60u 1.10 60.1u 1.15 100u 1.15 100.1u 1.18)
bclamp vout 0 i=v(clamp_on)*max(v(vout) - v(level), 0)/0.05

* Resistive load as a conductance, 60 us a step from 200 us: 60, 30, 20, 17, 15, 12, 8, 4, 1
* and 0.1 ohm and back to 60 ohm. Then a 0.1 ohm short from 20 mA, 1340 to 1440 us.
.param edge=0.1u
vconductance conductance 0 pwl(0 0 200u 0 {200u+edge} {1/60} 260u {1/60} {260u+edge} {1/30}
+ 320u {1/30} {320u+edge} {1/20} 380u {1/20} {380u+edge} {1/17} 440u {1/17} {440u+edge} {1/15}
+ 500u {1/15} {500u+edge} {1/12} 560u {1/12} {560u+edge} {1/8} 620u {1/8} {620u+edge} {1/4}
+ 680u {1/4} {680u+edge} 1 740u 1 {740u+edge} 10 800u 10 {800u+edge} 1 860u 1 {860u+edge} {1/4}
+ 920u {1/4} {920u+edge} {1/8} 980u {1/8} {980u+edge} {1/12} 1040u {1/12} {1040u+edge} {1/15}
+ 1100u {1/15} {1100u+edge} {1/17} 1160u {1/17} {1160u+edge} {1/20} 1220u {1/20}
+ {1220u+edge} {1/30} 1280u {1/30} {1280u+edge} {1/60} 1340u {1/60} {1340u+edge} 10 1440u 10
+ {1440u+edge} {1/60})
bload vout 0 i=v(vout)*v(conductance)

.nodeset v(x1.xbias.nbias)=0.9 v(x1.vref_ss)=1.2 v(vout)=1.2

.control
set num_threads=1
save v(vout) i(vdd) v(x1.gate) v(x1.ea_out) v(x1.xbuffer.cmp)
tran 10n 1580u 0 20n

let supply_ma = -i(vdd)*1e3
meas tran start_vout_v avg v(vout) from=15u to=20u

* clamp held: supply current peak to peak over the last 10 us of each level
meas tran ripple_hold_1v10_ma pp supply_ma from=50u to=60u
meas tran ripple_hold_1v15_ma pp supply_ma from=90u to=100u
meas tran ripple_hold_1v18_ma pp supply_ma from=130u to=140u
meas tran hold_1v10_ma avg supply_ma from=50u to=60u
meas tran hold_1v15_ma avg supply_ma from=90u to=100u
meas tran hold_1v18_ma avg supply_ma from=130u to=140u

* resistive steps, the same over the last 10 us of each
meas tran ripple_60ohm_ma pp supply_ma from=250u to=260u
meas tran ripple_30ohm_ma pp supply_ma from=310u to=320u
meas tran ripple_20ohm_ma pp supply_ma from=370u to=380u
meas tran ripple_17ohm_ma pp supply_ma from=430u to=440u
meas tran ripple_15ohm_ma pp supply_ma from=490u to=500u
meas tran ripple_12ohm_ma pp supply_ma from=550u to=560u
meas tran ripple_8ohm_ma pp supply_ma from=610u to=620u
meas tran ripple_4ohm_ma pp supply_ma from=670u to=680u
meas tran ripple_1ohm_ma pp supply_ma from=730u to=740u
meas tran ripple_0p1ohm_ma pp supply_ma from=790u to=800u
meas tran ripple_1ohm_back_ma pp supply_ma from=850u to=860u
meas tran ripple_4ohm_back_ma pp supply_ma from=910u to=920u
meas tran ripple_8ohm_back_ma pp supply_ma from=970u to=980u
meas tran ripple_12ohm_back_ma pp supply_ma from=1030u to=1040u
meas tran ripple_15ohm_back_ma pp supply_ma from=1090u to=1100u
meas tran ripple_17ohm_back_ma pp supply_ma from=1150u to=1160u
meas tran ripple_20ohm_back_ma pp supply_ma from=1210u to=1220u
meas tran ripple_30ohm_back_ma pp supply_ma from=1270u to=1280u
meas tran ripple_60ohm_back_ma pp supply_ma from=1330u to=1340u

* worst of them all
let ripples = vector(22)
let ripples[0] = ripple_hold_1v10_ma
let ripples[1] = ripple_hold_1v15_ma
let ripples[2] = ripple_hold_1v18_ma
let ripples[3] = ripple_60ohm_ma
let ripples[4] = ripple_30ohm_ma
let ripples[5] = ripple_20ohm_ma
let ripples[6] = ripple_17ohm_ma
let ripples[7] = ripple_15ohm_ma
let ripples[8] = ripple_12ohm_ma
let ripples[9] = ripple_8ohm_ma
let ripples[10] = ripple_4ohm_ma
let ripples[11] = ripple_1ohm_ma
let ripples[12] = ripple_0p1ohm_ma
let ripples[13] = ripple_1ohm_back_ma
let ripples[14] = ripple_4ohm_back_ma
let ripples[15] = ripple_8ohm_back_ma
let ripples[16] = ripple_12ohm_back_ma
let ripples[17] = ripple_15ohm_back_ma
let ripples[18] = ripple_17ohm_back_ma
let ripples[19] = ripple_20ohm_back_ma
let ripples[20] = ripple_30ohm_back_ma
let ripples[21] = ripple_60ohm_back_ma
let ripple_worst = vecmax(ripples)
echo "ripple_ma = $&ripple_worst"

* short from 20 mA: current held, and VOUT over its final level after the release
meas tran short_from_load_ma avg supply_ma from=1430u to=1439u
meas tran release_final_v avg v(vout) from=1560u to=1580u
meas tran release_max_v max v(vout) from=1440u to=1580u
let overshoot = (release_max_v/release_final_v - 1)*100
echo "release_overshoot_pct = $&overshoot"
.endc
.end
