Legwake start-up with VOUT held by a source, for the timed model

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

* VOUT at 1.2 V in shutdown for the bleed, 0 V over the enable edge, then ramped to 1 V.
* SENSE stays at 0 V, so vref_ss starts from 0 V and the amplifier stays saturated, which leaves
* the pass current to the limit.
vhold vout 0 pwl(0 1.2 8u 1.2 8.1u 0 80u 0 110u 1)
vsense sense 0 0
x1 vdd 0 vddl vref en vout sense pg legwake
cpg pg 0 1p

* Start Newton from shutdown, the only DC state with EN low. From its first guess of 0 V on
* every node it reads the level shifter as enabled, and the operating point then fails at typical.
.nodeset v(x1.xswitch.shift)={vdd} v(x1.xswitch.run)=0 v(x1.en_hv_b)={vdd} v(x1.en_hv)=0

.control
set num_threads=1
save v(vref) v(x1.vref_ss) v(x1.xbias.degen) i(vhold)
tran 20n 120u 0 0.2u

let since_en = time - 10u
let out_ma = i(vhold)*1e3

* bleed with the pass device off
meas tran bleed_a find i(vhold) at=7u
let bleed_ohm = -1.2/bleed_a
echo "bleed_ohm = $&bleed_ohm"

* bias: the drop across the core's degeneration resistor at 90% of its final value
meas tran degen_final_v avg v(x1.xbias.degen) from=110u to=120u
let degen_up = 0.9*degen_final_v
meas tran bias_up_s find since_en when v(x1.xbias.degen)=$&degen_up rise=1
echo "bias_start_s = $&bias_up_s"

* soft start: 63.2% of the reference at the pin
meas tran vref_pin_v find v(vref) at=120u
let ss_target = 0.632*vref_pin_v
meas tran ss_tau_s find since_en when v(x1.vref_ss)=$&ss_target rise=1
echo "ss_tau_s = $&ss_tau_s"

* limit at VOUT 0 V and 1 V, as the current into the holding source
meas tran limit_0v_ma avg out_ma from=70u to=80u
meas tran limit_1v_ma avg out_ma from=115u to=120u
echo "limit_0v_ma = $&limit_0v_ma"
echo "limit_1v_ma = $&limit_1v_ma"

* input pair on: vref_ss where the pass current reaches half the limit
let half_limit = limit_0v_ma/2
meas tran pair_on_t when out_ma=$&half_limit rise=1 from=10u
meas tran pair_on_v find v(x1.vref_ss) at=$&pair_on_t
echo "pair_on_v = $&pair_on_v"
.endc
.end
