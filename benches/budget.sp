Legwake output error budget, dc bench over load and over the supply range

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p
ven en 0 {vlogic}

* SENSE tied to VOUT at the capacitor, and the dc bench's electronic load
x1 vdd 0 vddl vref en vout vout pg legwake
cpg pg 0 1p
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* Same start as the dc bench: the running state of the bias at 20 mA, the current limit idle.
vset set 0 20m
.nodeset v(x1.xbias.nbias)=0.8 v(x1.vref_ss)=1.2 v(vout)=1.2
+ v(x1.gate)={vdd-1.05} v(x1.ea_out)={vdd-1.9} v(x1.xbias.pbias)={vdd-0.9}
+ v(x1.xbuffer.cmp)=0 v(x1.xbuffer.cz)=0 v(x1.xbias.rlim)=1.2

.control
set num_threads=1
save v(vout) v(vref) v(vdd)

* load at the corner's supply
dc vset 20m 0 -0.5m
meas dc vout_0ma_v find v(vout) at=0
meas dc vout_1ma_v find v(vout) at=1m
meas dc vout_20ma_v find v(vout) at=20m
meas dc vref_1ma_v find v(vref) at=1m
let offset = (vout_1ma_v - 1.2)*1e3
let load = (vout_20ma_v - vout_0ma_v)*1e3
let reference = (vref_1ma_v - 1.2)*1e3
echo "offset_mv = $&offset"
echo "load_regulation_mv = $&load"
echo "vref_error_mv = $&reference"

* supply from 2.7 to 3.6 V at 1 mA, then at 20 mA
* The sweep runs down from 3.6 V, where the bias and the pass gate have the most headroom. It
* ends one step below 2.7 V because its last point lands a rounding error short of the stop.
* v(vdd) is printed at both ends as a record of the supply that the regulator saw.
alter vset dc=1m
dc vdd 3.6 2.65 -0.05
meas dc line_top_v find v(vdd) at=3.6
meas dc line_bottom_v find v(vdd) at=2.7
meas dc vout_3v6_1ma_v find v(vout) at=3.6
meas dc vout_2v7_1ma_v find v(vout) at=2.7
let line_1ma = (vout_3v6_1ma_v - vout_2v7_1ma_v)*1e3
echo "line_1ma_mv = $&line_1ma"

alter vset dc=20m
dc vdd 3.6 2.65 -0.05
meas dc vout_3v6_20ma_v find v(vout) at=3.6
meas dc vout_2v7_20ma_v find v(vout) at=2.7
let line_20ma = (vout_3v6_20ma_v - vout_2v7_20ma_v)*1e3
echo "line_20ma_mv = $&line_20ma"
.endc
.end
