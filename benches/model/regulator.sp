Legwake wake-up at 1 mA and a 1 to 20 mA load step, transistors, for the timed model

.include $ROOT/top/legwake.spice

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, command edge at 10 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor, 10 mohm of ESR
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 0.01
cpg pg 0 1p

* electronic load: 1 mA through the wake-up, 20 mA from 250 us with a 1 us edge
vset set 0 pwl(0 1m 250u 1m 251u 20m)
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout) i(vdd)
tran 10n 300u 0 0.1u
wrdata regulator_vout.dat v(vout)
let supply = -i(vdd)
wrdata regulator_supply.dat supply
.endc
.end
