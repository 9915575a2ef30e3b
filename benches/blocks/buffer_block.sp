Legwake buffer, block testbench

vdd vdd 0 {vdd}
vcell vdd vdd_cell 0

* enable held on through the switch cell's drive
ven en_hv_src 0 {vdd}
venb en_hv_b_src 0 0
ren en_hv_src en_hv 1k
renb en_hv_b_src en_hv_b 1k
cen en_hv 0 60f
cenb en_hv_b 0 60f

* bias currents through mirrors, as the bias cell delivers them
iref_buf vdd buf_ref 3u
xbuf_ref buf_ref buf_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xbuf_out ib_buf buf_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
iref_lim lim_ref 0 3u
xlim_ref lim_ref lim_ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xlim_out ib_lim lim_ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1

* amplifier output: its 12 uA tail as a sink, and the load side as a source behind 100 kohm
iref_tail vdd tail_ref 12u
xtail_ref tail_ref tail_ref 0 0 sg13_hv_nmos w=8u l=2u ng=4 m=1
xtail ea_node tail_ref 0 0 sg13_hv_nmos w=8u l=2u ng=4 m=1
vea ea_src 0 {vdd - 0.57}
rea ea_src ea_node 100k
cea ea_node 0 100f
vclamp ea_node ea_out 0

* sense finger stand-in, swept
isen vdd isense dc 0
cgate gate 0 10p

x1 vdd_cell 0 ea_out ib_buf ib_lim isense en_hv en_hv_b gate legwake_buffer

* Operating point from replicas of the key devices, sized as in the schematic. Controlled sources
* copy the cell's node voltages onto them, because the extracted netlist renumbers the devices.
eop_vdd op_vdd 0 vdd 0 1
eop_gate op_gate 0 gate 0 1
eop_ea op_ea 0 ea_out 0 1
eop_ib_buf op_ib_buf 0 ib_buf 0 1
eop_isense op_isense 0 isense 0 1
eop_sp op_sp 0 x1.sp 0 1
eop_ib_lim op_ib_lim 0 ib_lim 0 1
eop_cmp op_cmp 0 x1.cmp 0 1
eop_cd op_cd 0 x1.cd 0 1
xop_mf1 0 op_ea op_gate op_gate sg13_hv_pmos w=20u l=0.5u ng=4 m=1
xop_mb1 op_gate op_ib_buf op_vdd op_vdd sg13_hv_pmos w=10u l=1u ng=5 m=1
xop_msd op_isense op_isense 0 0 sg13_hv_nmos w=12u l=2u ng=6 m=1
xop_msc op_sp op_isense 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xop_mls op_cmp op_ib_lim 0 0 sg13_hv_nmos w=4u l=2u ng=2 m=1
xop_mcl op_cd op_cmp op_ea 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1

* At rest, no sense current. PSP gives a PMOS its vgs and vds as magnitudes, so one sign fits
* both kinds.
op
let shift_mv = (v(gate) - v(ea_out))*1e3
let rest_gate_v = v(gate)
let rest_supply_ua = i(vcell)*1e6
echo "shift_mv = $&shift_mv"
echo "rest_gate_v = $&rest_gate_v"
echo "rest_supply_ua = $&rest_supply_ua"
foreach device mf1 mb1
  let op_vov = @n.xop_{$device}.nsg13_hv_pmos[vgt]*1e3
  let op_margin = (@n.xop_{$device}.nsg13_hv_pmos[vds] - @n.xop_{$device}.nsg13_hv_pmos[vdss])*1e3
  echo "op_{$device}_vov_mv = $&op_vov"
  echo "op_{$device}_vdsat_margin_mv = $&op_margin"
end

* sense current swept through the trip
dc isen 0 60u 0.05u
let iclamp_ua = -i(vclamp)*1e6
meas dc ea_base find v(ea_out) at=20u
let ea_lifted = ea_base + 0.1
meas dc trip when v(ea_out)=ea_lifted rise=1
meas dc iclamp_trip find iclamp_ua at=trip
let trip_ua = trip*1e6
let clamp_ua = iclamp_trip
echo "trip_ua = $&trip_ua"
echo "clamp_ua = $&clamp_ua"

* sense and limit devices at the trip
alter isen dc = $&trip
op
foreach device msd msc mls mcl
  let op_vov = @n.xop_{$device}.nsg13_hv_nmos[vgt]*1e3
  let op_margin = (@n.xop_{$device}.nsg13_hv_nmos[vds] - @n.xop_{$device}.nsg13_hv_nmos[vdss])*1e3
  echo "op_{$device}_vov_mv = $&op_vov"
  echo "op_{$device}_vdsat_margin_mv = $&op_margin"
end
.endc
.end
