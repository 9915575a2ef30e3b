Legwake pass-gate drive margin over load

.include $ROOT/top/legwake.spice

* supplies and reference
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

x1 vdd 0 vddl vref en vout vout pg legwake
cpg pg 0 1p

* electronic load, swept past the point where VOUT collapses
cout vout cesr 1u
resr cesr 0 10m
vset set 0 20m
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.nodeset v(x1.xbias.nbias)=0.9 v(x1.vref_ss)=1.2 v(vout)=1.2

.control
set num_threads=1
save v(vout) v(x1.gate) v(x1.ea_out) v(x1.xbias.nbias)

* operating point at 20 mA
op
let vout_20ma_v = v(vout)
let gate_20ma_v = v(x1.gate)
let nbias_v = v(x1.xbias.nbias)
echo "vout_20ma_v = $&vout_20ma_v"
echo "gate_20ma_v = $&gate_20ma_v"
echo "nbias_v = $&nbias_v"

* load sweep for the floor
dc vset 0 200m 0.2m
wrdata floor.dat v(vout) v(x1.gate)
meas dc ea_out_min_v min v(x1.ea_out)
meas dc gate_min_v min v(x1.gate)
.endc
.end
