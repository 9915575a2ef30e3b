Legwake current-limit loop gain, Tian probe on isense, VOUT shorted or held at 0.6 V

* The probe sits between the pass device's sense finger and the buffer, a net inside the
* regulator, so the cells are placed here as top/legwake.spice places them, with its wire loads.
xbias   vdd 0 vref en_hv en_hv_b ib_ea ib_pg ib_buf ib_lim legwake_bias
xswitch vdd 0 vddl en en_hv en_hv_b ea_out gate legwake_switch
xea     vdd 0 vref vout ib_ea en_hv en_hv_b ea_out vref_ss legwake_ea
xbuffer vdd 0 ea_out ib_buf ib_lim isense_in en_hv en_hv_b gate legwake_buffer
xpass   vdd 0 gate vout isense_out legwake_pass
xpg     vdd 0 vddl vref vref_ss vout en_hv en_hv_b ib_pg pg legwake_pg
cw_en_hv   en_hv   0 60f
cw_en_hv_b en_hv_b 0 60f
cw_ib_pg   ib_pg   0 20f
cw_isense  isense_in 0 30f
cw_vref_ss vref_ss 0 20f
cw_gate    gate    0 40f
cw_sense   vout    0 30f
cw_vref    vref    0 20f
cw_vout    vout    0 200f

.param vhold=0 esr=0.01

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
cpg pg 0 1p

* probe between the sense finger and the buffer
vprobe isense_in isense_out dc 0 ac 1
iprobe 0 isense_out dc 0 ac 0

* VOUT through 0.1 ohm to the hold source: 1 nH makes it a short at 0 V, 1 H holds it at
* DC and leaves the 1 uF with its ESR as the only load at AC
cout vout cesr 1u
resr cesr 0 {esr}
rshort vout hold_l 0.1
lhold hold_l hold {vhold > 0 ? 1 : 1n}
vhold hold 0 {vhold}

* Start Newton in the limiting state: VOUT at the hold level and the gate boost on (gi low).
* From the bias node sets alone the operating point failed with VOUT held at 1.1 and 1.15 V, and
* the transient fallback left VOUT at 0.16 V at typical, because the 1 H and the 1 uF had not
* settled.
.nodeset v(vref_ss)=1.2 v(xbias.nbias)=0.8 v(vout)={vhold} v(gate)={vdd-1.3} v(ea_out)={vdd-2.3}
+ v(xbuffer.gi)=0

.control
set num_threads=1
save v(isense_in) v(isense_out) i(vprobe) v(gate) v(ea_out) v(xbuffer.cmp) i(vdd)

op
let supply_ma = -i(vdd)*1e3
let gate_v = v(gate)
let ea_out_v = v(ea_out)
let cmp_v = v(xbuffer.cmp)
echo "supply_ma = $&supply_ma"
echo "gate_v = $&gate_v"
echo "ea_out_v = $&ea_out_v"
echo "cmp_v = $&cmp_v"

* voltage and current injection
ac dec 50 10 1g
wrdata limit_v.dat v(isense_out) v(isense_in) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 1g
wrdata limit_i.dat v(isense_out) v(isense_in) i(vprobe)
.endc
.end
