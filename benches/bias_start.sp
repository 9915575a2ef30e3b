Legwake bias start-up after a slow supply ramp and after an enable edge

.include $ROOT/top/legwake.spice

.param esr=0.05

* slow supply ramp with EN already high, then EN low at 1.2 ms and high again at 1.6 ms
vdd vdd 0 pwl(0 0 1m {vdd})
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level
ven_cmd en_cmd 0 pwl(0 1 1.2m 1 1.200001m 0 1.6m 0 1.600001m 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
rload vout 0 1.2k
cpg pg 0 1p

* Replica of the core's source resistor R1, held at the core's degeneration voltage, so that
* its current is the core current at this corner and temperature. Only its mismatch differs.
bdegen replica_top 0 v=v(x1.xbias.degen)
vreplica replica_top replica 0
xreplica replica 0 0 rppd w=0.5e-6 l=60e-6 m=1 b=0

.control
set num_threads=1
save v(x1.xbias.degen) i(vreplica)
tran 0.1u 1.7m 0 1u

let iref = i(vreplica)*1e6
meas tran iref_ramp_ua find iref at=1.02m
meas tran iref_edge_ua find iref at=1.62m
let iref_ua = iref_ramp_ua*(iref_ramp_ua le iref_edge_ua) + iref_edge_ua*(iref_ramp_ua gt iref_edge_ua)
echo "iref_ua = $&iref_ua"

* R1 as seen in the run
meas tran degen_edge_v find v(x1.xbias.degen) at=1.62m
let r1_kohm = degen_edge_v/iref_edge_ua*1e3
echo "r1_kohm = $&r1_kohm"
.endc
.end
