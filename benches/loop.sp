Legwake loop gain at the sense node, Tian probe between VOUT and SENSE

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

* SENSE on its own net, joined to VOUT by the probe
x1 vdd 0 vddl vref en vout sense pg legwake
cpg pg 0 1p
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* output capacitor and load
cout vout cesr 1u
resr cesr 0 {esr}
vset set 0 {iload}
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.nodeset v(x1.xbias.nbias)=0.9 v(x1.vref_ss)=1.2 v(vout)=1.2

.control
set num_threads=1
save v(vout) v(sense) i(vprobe) v(x1.gate) v(x1.ea_out) v(x1.xbias.nbias)

* operating point
op
let vout_v = v(vout)
let gate_v = v(x1.gate)
let nbias_v = v(x1.xbias.nbias)
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "nbias_v = $&nbias_v"

* voltage and current injection
ac dec 50 1 100meg
wrdata tian_v.dat v(vout) v(sense) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 100meg
wrdata tian_i.dat v(vout) v(sense) i(vprobe)

* inner section at 20 mA
* The output capacitor becomes 1 F with 1 uohm of ESR. The loop stays closed at DC, but VOUT
* holds still from 1 kHz up, and the probe then drives the amplifier input alone.
alter iprobe ac = 0
alter vprobe ac = 1
alter vset dc = 20m
alter cout c = 1
alter resr r = 1u
op
let inner_vout_v = v(vout)
let inner_gate_v = v(x1.gate)
echo "inner_vout_v = $&inner_vout_v"
echo "inner_gate_v = $&inner_gate_v"
ac dec 50 1k 100meg
let gate_db = db(v(x1.gate))
let follower_db = db(v(x1.gate)/v(x1.ea_out))
let gate_top_db = vecmax(gate_db)
let inner_peak_db = gate_top_db - gate_db[0]
let inner_peak_hz = vecmax(real(frequency)*(gate_db ge gate_top_db))
let follower_peak_db = vecmax(follower_db) - follower_db[0]
let inner_edge_db = gate_db[0] - 3
meas ac inner_bw_hz when gate_db=inner_edge_db fall=1
echo "inner_peak_db = $&inner_peak_db"
echo "inner_peak_hz = $&inner_peak_hz"
echo "follower_peak_db = $&follower_peak_db"
.endc
.end
