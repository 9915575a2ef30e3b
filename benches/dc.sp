Legwake output level over load, dc bench

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p
ven en 0 {vlogic}

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cpg pg 0 1p
* electronic load: the set current above 0.5 V, falling to zero at 0 V, so that a lost
* operating point can't drive VOUT far negative
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* The bias loop has a zero-current state. Start the operating point in the running one at
* 20 mA, where the loop is stiffest, with the current limit idle, and sweep the load down from
* there.
vset set 0 20m
.nodeset v(x1.xbias.nbias)=0.8 v(x1.vref_ss)=1.2 v(vout)=1.2
+ v(x1.gate)={vdd-1.05} v(x1.ea_out)={vdd-1.9} v(x1.xbias.pbias)={vdd-0.9}
+ v(x1.xbuffer.cmp)=0 v(x1.xbuffer.cz)=0 v(x1.xbias.rlim)=1.2

.control
set num_threads=1
save v(vout) v(vref) v(x1.ea_out) v(x1.xea.diode) v(x1.gate)
dc vset 20m 0 -0.5m
meas dc vout_min_v min v(vout)
meas dc vout_max_v max v(vout)
let headroom = (v(x1.ea_out) - v(x1.xea.diode))*1e3
let offset = (v(vout) - v(vref))*1e3
meas dc ea_diode_0ma_mv find headroom at=0
meas dc ea_diode_10ma_mv find headroom at=10m
meas dc ea_diode_20ma_mv find headroom at=20m
meas dc vout_vref_0ma_mv find offset at=0
meas dc vout_vref_10ma_mv find offset at=10m
meas dc vout_vref_20ma_mv find offset at=20m
meas dc gate_20ma_v find v(x1.gate) at=20m
.endc
.end
