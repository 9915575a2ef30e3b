Legwake enable switch, block testbench

* VDD ramps with VDDL at 0 and EN floating, then VDDL comes up; VDDL is lost at 600 us and
* back at 660 us
vdd vdd 0 pwl(0 0 100u {vdd})
vlog vddl 0 pwl(0 0 200u 0 210u {vlogic} 600u {vlogic} 610u 0 650u 0 660u {vlogic})

* EN driver: connected at 250 us, high from 300 to 400 us, from 500 us until VDDL is lost, and
* from 700 us; it is disconnected at 800 us with EN high, leaving EN floating
ven en_src 0 pwl(0 0 300u 0 300.005u {vlogic} 400u {vlogic} 400.005u 0
+ 500u 0 500.005u {vlogic} 600u {vlogic} 610u 0 700u 0 700.005u {vlogic})
ren en_src en_drv 10k
ven_pin en_drv en_sw 0
sen en_sw en en_connect 0 bench_switch
ven_connect en_connect 0 pwl(0 0 250u 0 250.1u 1 800u 1 800.1u 0)
.model bench_switch sw(vt=0.5 ron=10 roff=1e13)
* pad and wire on EN
cenpad en 0 1p

x1 vdd 0 vddl en en_hv en_hv_b ea_out gate legwake_switch

* fan-out of en_hv and en_hv_b
cen en_hv 0 100f
cenb en_hv_b 0 100f

* amplifier and follower as sinks, on while running and 2 us past the disable edge
vrun run_bias 0 pwl(0 0 300.5u 0 300.6u 1 402u 1 402.1u 0 500.5u 0 500.6u 1 600u 1 610u 0
+ 700.5u 0 700.6u 1)
cea ea_out 0 50f
xea_sink ea_out run_bias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cgate gate 0 10p
xgate_sink gate run_bias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Operating point from replicas of the key devices, sized as in the schematic. Controlled sources
* copy the cell's own node voltages onto them, so the cell carries no extra load. The extracted
* netlist renumbers the devices, so the cell's own can't be probed by name.
eop_vdd op_vdd 0 vdd 0 1
eop_en op_en 0 en 0 1
eop_shift op_shift 0 x1.shift 0 1
eop_run op_run 0 x1.run 0 1
eop_en_hv_b op_en_hv_b 0 en_hv_b 0 1
eop_en_hv op_en_hv 0 en_hv 0 1
xop_mn1 op_shift op_en 0 0 sg13_hv_nmos w=3u l=0.6u ng=1 m=1
xop_mi1n op_run op_shift 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xop_mi1p op_run op_shift op_vdd op_vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xop_mi2n op_en_hv_b op_run 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xop_mi2p op_en_hv_b op_run op_vdd op_vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xop_mi3n op_en_hv op_en_hv_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xop_mi3p op_en_hv op_en_hv_b op_vdd op_vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1

.control
set num_threads=1
save i(vdd) i(ven_pin) i(vlog) v(ea_out) v(en) v(en_hv) v(en_hv_b) v(gate) v(vdd) v(vddl)
foreach device mn1 mi1n mi2n mi3n
  save @n.xop_{$device}.nsg13_hv_nmos[vgt] @n.xop_{$device}.nsg13_hv_nmos[vds] @n.xop_{$device}.nsg13_hv_nmos[vdss]
end
foreach device mi1p mi2p mi3p
  save @n.xop_{$device}.nsg13_hv_pmos[vgt] @n.xop_{$device}.nsg13_hv_pmos[vds] @n.xop_{$device}.nsg13_hv_pmos[vdss]
end
tran 5n 1000u 0 0.1u

* supply levels from the run itself; {vdd} and {vlogic} are not expanded inside .control
meas tran vdd_level find v(vdd) at=350u
meas tran vlogic_level find v(vddl) at=350u
let vdd_half = vdd_level/2
let en_half = vlogic_level/2
let ien = i(ven_pin)
let itotal = -(i(vdd) + i(vlog)) + ien

* power-up with VDDL at 0
meas tran ramp_en_hv_max_v max v(en_hv) from=0 to=200u
meas tran ramp_en_hv_b_v find v(en_hv_b) at=195u
meas tran ramp_en_v find v(en) at=195u
meas tran ramp_gate_v find v(gate) at=195u
let ramp_gate_mv = (vdd_level - ramp_gate_v)*1e3

* enable edge
meas tran en_up when v(en)=en_half rise=1 from=299u
meas tran hv_up when v(en_hv)=vdd_half rise=1 from=299u
meas tran hvb_down when v(en_hv_b)=vdd_half fall=1 from=299u
let on_en_hv_ns = (hv_up - en_up)*1e9
let on_en_hv_b_ns = (hvb_down - en_up)*1e9

* running
meas tran irun_avg avg itotal from=350u to=395u
meas tran ien_run_avg avg ien from=350u to=395u
meas tran gate_run_v find v(gate) at=395u
meas tran ea_run_v find v(ea_out) at=395u
let irun_ua = irun_avg*1e6
let ien_run_na = ien_run_avg*1e9

* disable edge, sinks still on for 2 us
meas tran en_down when v(en)=en_half fall=1 from=399u
meas tran hv_down when v(en_hv)=vdd_half fall=1 from=399u
meas tran hvb_up when v(en_hv_b)=vdd_half rise=1 from=399u
let vdd_gate = vdd_level - 0.1
meas tran gate_up when v(gate)=vdd_gate rise=1 from=399u
let off_en_hv_ns = (hv_down - en_down)*1e9
let off_en_hv_b_ns = (hvb_up - en_down)*1e9
let gate_up_ns = (gate_up - en_down)*1e9

* shutdown
meas tran isd_avg avg itotal from=450u to=495u
meas tran ien_sd_avg avg ien from=450u to=495u
meas tran gate_sd_v find v(gate) at=495u
meas tran ea_sd_v find v(ea_out) at=495u
let isd_ua = isd_avg*1e6
let ien_sd_na = ien_sd_avg*1e9
let gate_sd_mv = (vdd_level - gate_sd_v)*1e3
let ea_sd_mv = (vdd_level - ea_sd_v)*1e3

* VDDL lost while running
meas tran loss_hv_down when v(en_hv)=vdd_half fall=1 from=599u
meas tran loss_vddl find v(vddl) at=loss_hv_down
meas tran loss_en_hv_v find v(en_hv) at=695u
meas tran loss_en_hv_b_v find v(en_hv_b) at=695u
meas tran loss_gate_v find v(gate) at=695u
let loss_gate_mv = (vdd_level - loss_gate_v)*1e3

* EN driver disconnected while running: EN drifts down through the weak pull-down
meas tran float_hv_down when v(en_hv)=vdd_half fall=1 from=790u
let float_off_us = (float_hv_down - 800u)*1e6
meas tran float_en_hv_v find v(en_hv) at=995u

echo "ramp_en_hv_max_v = $&ramp_en_hv_max_v"
echo "ramp_en_hv_b_v = $&ramp_en_hv_b_v"
echo "ramp_en_v = $&ramp_en_v"
echo "ramp_gate_mv = $&ramp_gate_mv"
echo "on_en_hv_ns = $&on_en_hv_ns"
echo "on_en_hv_b_ns = $&on_en_hv_b_ns"
echo "irun_ua = $&irun_ua"
echo "ien_run_na = $&ien_run_na"
echo "gate_run_v = $&gate_run_v"
echo "ea_run_v = $&ea_run_v"
echo "off_en_hv_ns = $&off_en_hv_ns"
echo "off_en_hv_b_ns = $&off_en_hv_b_ns"
echo "gate_up_ns = $&gate_up_ns"
echo "isd_ua = $&isd_ua"
echo "ien_sd_na = $&ien_sd_na"
echo "gate_sd_mv = $&gate_sd_mv"
echo "ea_sd_mv = $&ea_sd_mv"
echo "loss_vddl_v = $&loss_vddl"
echo "loss_en_hv_v = $&loss_en_hv_v"
echo "loss_en_hv_b_v = $&loss_en_hv_b_v"
echo "loss_gate_mv = $&loss_gate_mv"
echo "float_off_us = $&float_off_us"
echo "float_en_hv_v = $&float_en_hv_v"

* operating point, running; PSP gives a PMOS its vgs and vds as magnitudes, so one sign fits both
foreach model nsg13_hv_nmos nsg13_hv_pmos
  strcmp pmos $model nsg13_hv_pmos
  if $pmos ne 0
    set devices = ( mn1 mi1n mi2n mi3n )
  else
    set devices = ( mi1p mi2p mi3p )
  end
  foreach device $devices
    let op_vov = @n.xop_{$device}.{$model}[vgt]*1e3
    let op_margin = (@n.xop_{$device}.{$model}[vds] - @n.xop_{$device}.{$model}[vdss])*1e3
    meas tran vov_running find op_vov at=395u
    meas tran margin_running find op_margin at=395u
    echo "op_{$device}_vov_mv = $&vov_running"
    echo "op_{$device}_vdsat_margin_mv = $&margin_running"
  end
end
.endc
.end
