Legwake supply rejection at 20 mA

.include $ROOT/top/legwake.spice

* The psrr row has no ESR sweep, so the capacitor takes the low end of its range.
.param esr=0.01

* supplies, signal on VDD
vdd vdd 0 dc {vdd} ac 1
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

* output capacitor and 20 mA load
cout vout cesr 1u
resr cesr 0 {esr}
vset set 0 20m
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.nodeset v(x1.xbias.nbias)=0.9 v(x1.vref_ss)=1.2 v(vout)=1.2

.control
set num_threads=1
save v(vout) v(x1.gate) v(x1.xbias.nbias)

* operating point
op
let vout_v = v(vout)
let gate_v = v(x1.gate)
let nbias_v = v(x1.xbias.nbias)
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "nbias_v = $&nbias_v"

* rejection, VDD to VOUT
ac dec 50 10 10meg
let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
meas ac psrr_1khz_db find rejection at=1k
meas ac psrr_1mhz_db find rejection at=1meg
.endc
.end
