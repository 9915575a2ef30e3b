Legwake current-limit loop gain, Tian probe on isense, VOUT shorted or held on the 1 uF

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

* VOUT through 0.1 ohm to the hold source: 1 nH makes it a short at 0 V, 10 kH holds it at
* DC and leaves the 1 uF with its ESR as the only load at AC. The 10 kH resonates with the
* 1 uF at 1.6 Hz, below the sweep, where 1 H put a notch near 160 Hz into the loop gain.
cout vout cesr 1u
resr cesr 0 {esr}
rshort vout hold_l 0.1
lhold hold_l hold {vhold > 0 ? 10k : 1n}
vhold hold 0 {vhold}

* Newton can't find the operating point with VOUT held near its level from scratch, and the
* transient fallback settles with the pass device off. So a dc sweep reaches the hold level, and
* the nodesets of the operating point are its last values. Levels near regulation are reached
* from above (1.25 V, the pass device nearly off), so that the sweep never crosses power-good's
* rising trip at 1.104 V, where its latch turns over and the sweep stops; lower levels from the
* short.
.param start_gate={vdd-1.35} start_ea={vdd-2.15} start_cmp={vdd-1.0} start_cz={vdd-1.0} start_cd={vdd-0.3}
+ start_sp={vdd-0.9} start_lsp={vdd-0.9} start_copy={vdd-0.9} start_ceiling={vdd-0.2} start_fast=0.1 start_isense=0.7
+ start_ss=1.2 start_diode=1 start_tail=0.3
.csparam hold_level={vhold}
.nodeset v(xbias.nbias)=0.8 v(gate)={start_gate} v(ea_out)={start_ea} v(xbuffer.cmp)={start_cmp}
+ v(xbuffer.cz)={start_cz} v(xbuffer.cd)={start_cd} v(xbuffer.sp)={start_sp} v(xbuffer.lsp)={start_lsp}
+ v(xbuffer.copy)={start_copy} v(xbuffer.ceiling)={start_ceiling} v(xbuffer.fast)={start_fast}
+ v(isense_in)={start_isense} v(vref_ss)={start_ss} v(xea.diode)={start_diode} v(xea.tail)={start_tail}

.control
set num_threads=1
save v(isense_in) v(isense_out) i(vprobe) v(gate) v(ea_out) v(xbuffer.cmp) i(vdd)
save v(xbuffer.cz) v(xbuffer.cd) v(xbuffer.sp) v(xbuffer.lsp) v(xbuffer.copy) v(xbuffer.ceiling)
save v(xbuffer.fast) v(vref_ss) v(xea.diode) v(xea.tail)

* hold reached from above or from the short
if hold_level > 0
  if hold_level > 1.05
    dc vhold 1.25 $&hold_level -0.005
  else
    dc vhold 0 $&hold_level 0.01
  end
  let last = length(v(gate)) - 1
  let swept = v(gate)
  let value = swept[last]
  alterparam start_gate = $&value
  let swept = v(ea_out)
  let value = swept[last]
  alterparam start_ea = $&value
  let swept = v(xbuffer.cmp)
  let value = swept[last]
  alterparam start_cmp = $&value
  let swept = v(xbuffer.cz)
  let value = swept[last]
  alterparam start_cz = $&value
  let swept = v(xbuffer.cd)
  let value = swept[last]
  alterparam start_cd = $&value
  let swept = v(xbuffer.sp)
  let value = swept[last]
  alterparam start_sp = $&value
  let swept = v(xbuffer.lsp)
  let value = swept[last]
  alterparam start_lsp = $&value
  let swept = v(xbuffer.copy)
  let value = swept[last]
  alterparam start_copy = $&value
  let swept = v(xbuffer.ceiling)
  let value = swept[last]
  alterparam start_ceiling = $&value
  let swept = v(xbuffer.fast)
  let value = swept[last]
  alterparam start_fast = $&value
  let swept = v(isense_in)
  let value = swept[last]
  alterparam start_isense = $&value
  let swept = v(vref_ss)
  let value = swept[last]
  alterparam start_ss = $&value
  let swept = v(xea.diode)
  let value = swept[last]
  alterparam start_diode = $&value
  let swept = v(xea.tail)
  let value = swept[last]
  alterparam start_tail = $&value
  reset
end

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
