Legwake output short at 1 mA, transient bench with its waveforms for the datasheet

.include $ROOT/top/legwake.spice

.param esr=0.01

* supplies and reference through its 1 kohm source, with 1 pF of pad
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, high from 10 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* 1 mA at 1.2 V
rload vout 0 1.2k

* short through 0.1 ohm from 250 us to 350 us, its conductance ramped over 100 ns
vshort short_cmd 0 pwl(0 0 250u 0 250.1u 1 350u 1 350.1u 0)
bshort vout 0 i=v(vout)*v(short_cmd)/0.1

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout) i(vdd)
tran 10n 500u 0 0.1u

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

let supply_ma = -i(vdd)*1e3
wrdata short.dat v(vout) supply_ma

* the short bench's held current and peak, to tie the plot to its row
meas tran short_ma find supply_ma at=260u
meas tran short_peak_ma max supply_ma from=250u to=260u
.endc
.end
