Legwake ground current over load, dc bench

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
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* Start in the running state at 20 mA, as the dc bench does, and sweep the load down.
vset set 0 20m
.nodeset v(x1.xbias.nbias)=0.8 v(x1.vref_ss)=1.2 v(vout)=1.2
+ v(x1.gate)={vdd-1.05} v(x1.ea_out)={vdd-1.9} v(x1.xbias.pbias)={vdd-0.9}
+ v(x1.xbuffer.cmp)=0 v(x1.xbuffer.cz)=0 v(x1.xbias.rlim)=1.2

.control
set num_threads=1
save v(vout) v(set) i(vdd)
dc vset 20m 0 -0.1m

* supply current less what the load takes
let load = v(set)*min(1, max(v(vout), 0)/0.5)
let ground_ua = (-i(vdd) - load)*1e6
let load_ma = v(set)*1e3
wrdata ground.dat load_ma ground_ua
let last = length(ground_ua) - 1
let ground_0ma_ua = ground_ua[$&last]
echo "ground_0ma_ua = $&ground_0ma_ua"
meas dc ground_0p1ma_ua find ground_ua at=0.1m
meas dc ground_1ma_ua find ground_ua at=1m
meas dc ground_5ma_ua find ground_ua at=5m
meas dc ground_10ma_ua find ground_ua at=10m
meas dc ground_15ma_ua find ground_ua at=15m
meas dc ground_20ma_ua find ground_ua at=20m
.endc
.end
