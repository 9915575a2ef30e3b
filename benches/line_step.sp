Legwake line step 2.7 to 3.6 V and back at 20 mA, transient bench

.include $ROOT/top/legwake.spice

.param esr=0.01

* VDD at its own levels: 2.7 V, 3.6 V from 200 to 300 us, 1 us edges
vdd vdd 0 pwl(0 2.7 200u 2.7 201u 3.6 300u 3.6 301u 2.7)
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* EN driver at the VDDL level, command edge at 10 us
ven_cmd en_cmd 0 pwl(0 0 10u 0 10.001u 1)
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE tied to VOUT at the capacitor
x1 vdd 0 vddl vref en vout vout pg legwake
cout vout cesr 1u
resr cesr 0 {esr}
cpg pg 0 1p

* electronic load at 20 mA
vset set 0 20m
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vout)
tran 10n 400u 0 0.1u

* VOUT at the enable edge, from the shutdown operating point
let vout_mv = v(vout)*1e3
meas tran enable_vout_mv find vout_mv at=10u

* DC levels before each edge
meas tran vout_2v7_v avg v(vout) from=190u to=200u
meas tran vout_3v6_v avg v(vout) from=290u to=300u
let line_dc = (vout_3v6_v - vout_2v7_v)*1e3
echo "line_dc_mv = $&line_dc"

* peak deviation after each edge, signed, whichever way is larger
meas tran up_high_v max v(vout) from=200u to=300u
meas tran up_low_v min v(vout) from=200u to=300u
let line_up = (up_high_v - vout_2v7_v)*1e3
if (vout_2v7_v - up_low_v) > (up_high_v - vout_2v7_v)
  let line_up = (up_low_v - vout_2v7_v)*1e3
end
echo "line_up_mv = $&line_up"

meas tran down_high_v max v(vout) from=300u to=400u
meas tran down_low_v min v(vout) from=300u to=400u
let line_down = (down_low_v - vout_3v6_v)*1e3
if (down_high_v - vout_3v6_v) > (vout_3v6_v - down_low_v)
  let line_down = (down_high_v - vout_3v6_v)*1e3
end
echo "line_down_mv = $&line_down"
.endc
.end
