Legwake bias and current-limit reference, block testbench

* Supply ramp with EN high, shutdown at 1.2 ms, enable edge at 1.6 ms, VREF step at 1.8 ms. The DC
* values hold the block enabled for the operating point and the AC run.
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vload vload 0 dc {vdd} pwl(0 0 1m {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 1m {vdd} 1.2m {vdd} 1.2001m 0 1.6m 0 1.6001m {vdd})
venb en_b_drive 0 dc 0 pwl(0 0 1.2m 0 1.2001m {vdd} 1.6m {vdd} 1.6001m 0)
ren en_drive en_hv 5k
renb en_b_drive en_hv_b 5k
cen en_hv 0 60f
cenb en_hv_b 0 60f

* VREF from the chip's reference through 1 kohm, with a 10 mV step for the ib_lim loop
vref vref_src 0 dc 1.2 ac 1 pwl(0 1.2 1.8m 1.2 1.80001m 1.21)
rref vref_src vref 1k
cvrefpad vref 0 1p

x1 vdd 0 vref en_hv en_hv_b ib_ea ib_pg ib_buf ib_lim legwake_bias

* next stages: the amplifier's tail diode, the comparator's diode and the buffer's two diodes
vsense_ea ib_ea ea_diode 0
xload_ea ea_diode ea_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vsense_pg ib_pg pg_diode 0
xload_pg pg_diode pg_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vsense_lim ib_lim lim_diode 0
xload_lim lim_diode lim_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* The buffer's PMOS diode runs from its own copy of VDD, so that vdd carries the bias block alone.
vsense_buf buf_diode ib_buf 0
xload_buf buf_diode buf_diode vload vload sg13_hv_pmos w=6u l=2u ng=1 m=1

* Operating point from replicas of the key devices, sized as in the schematic. Controlled sources
* copy the cell's own node voltages onto them, so the cell carries no extra load. The extracted
* netlist renumbers the devices, so the cell's own can't be probed by name.
eop_vdd op_vdd 0 vdd 0 1
eop_vref op_vref 0 vref 0 1
eop_nbias op_nbias 0 x1.nbias 0 1
eop_pbias op_pbias 0 x1.pbias 0 1
eop_degen op_degen 0 x1.degen 0 1
eop_ld op_ld 0 x1.ld 0 1
eop_lo op_lo 0 x1.lo 0 1
eop_lt op_lt 0 x1.lt 0 1
eop_lp op_lp 0 x1.lp 0 1
eop_rlim op_rlim 0 x1.rlim 0 1
xop_mn1 op_nbias op_nbias 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xop_mn2 op_pbias op_nbias op_degen 0 sg13_hv_nmos w=32u l=4u ng=4 m=1
xop_mp1 op_nbias op_pbias op_vdd op_vdd sg13_hv_pmos w=6u l=2u ng=3 m=1
xop_mp2 op_pbias op_pbias op_vdd op_vdd sg13_hv_pmos w=6u l=2u ng=3 m=1
xop_mla op_ld op_vref op_lt 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xop_mlb op_lo op_rlim op_lt 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xop_mlf op_lp op_lo op_rlim 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1

* The AC run starts from this operating point, so it must be the running state and not the
* core's zero-current one.
op
let dc_ib_ea_ua = i(vsense_ea)*1e6
let dc_ib_lim_ua = i(vsense_lim)*1e6
echo "dc_ib_ea_ua = $&dc_ib_ea_ua"
echo "dc_ib_lim_ua = $&dc_ib_lim_ua"
set running = 1
if dc_ib_ea_ua < 1
  set running = 0
end

* ib_lim loop, small signal: transfer from VREF to ib_lim, whose low-frequency value is half the
* conductance of RL1 and RL2 in series
ac dec 40 1k 10g
let lim_gain = abs(i(vsense_lim))
meas ac gain_low find lim_gain at=1k
meas ac gain_peak max lim_gain
let gain_corner = gain_low/sqrt(2)
meas ac lim_bw when lim_gain=gain_corner fall=1
let lim_peaking_db = 20*log10(gain_peak/gain_low)
let lim_bw_mhz = lim_bw/1e6
let lim_gain_us = gain_low*1e6
if $running eq 0
  echo "no AC figures: the operating point is the core's zero-current state"
else
  echo "lim_gain_us = $&lim_gain_us"
  echo "lim_peaking_db = $&lim_peaking_db"
  echo "lim_bw_mhz = $&lim_bw_mhz"
end

save i(vdd) i(vsense_buf) i(vsense_ea) i(vsense_pg) i(vsense_lim) v(ib_buf) v(ib_ea) v(ib_lim)
save v(x1.start) v(x1.nbias) v(x1.pbias) v(x1.lo) v(x1.lp) v(vdd)
foreach device mn1 mn2 mla mlb mlf
  save @n.xop_{$device}.nsg13_hv_nmos[vgs] @n.xop_{$device}.nsg13_hv_nmos[vth]
  save @n.xop_{$device}.nsg13_hv_nmos[vds] @n.xop_{$device}.nsg13_hv_nmos[vdss]
end
foreach device mp1 mp2
  save @n.xop_{$device}.nsg13_hv_pmos[vgs] @n.xop_{$device}.nsg13_hv_pmos[vth]
  save @n.xop_{$device}.nsg13_hv_pmos[vds] @n.xop_{$device}.nsg13_hv_pmos[vdss]
end
tran 50n 1.9m

let idd = -i(vdd)
let ea_ua = i(vsense_ea)*1e6
let pg_ua = i(vsense_pg)*1e6
let buf_ua = i(vsense_buf)*1e6
let lim_ua = i(vsense_lim)*1e6
let supply_ua = idd*1e6

* start-up, 20 us after the ramp and after the enable edge
meas tran iref_ramp_ua find ea_ua at=1.02m
meas tran iref_edge_ua find ea_ua at=1.62m
meas tran ramp_cross_t when ea_ua=1 cross=1
meas tran edge_cross_t when ea_ua=1 cross=last
let ramp_start_us = ramp_cross_t*1e6
let edge_start_us = (edge_cross_t - 1.6m)*1e6

* running
meas tran ib_ea_ua avg ea_ua from=1.7m to=1.8m
meas tran ib_pg_ua avg pg_ua from=1.7m to=1.8m
meas tran ib_buf_ua avg buf_ua from=1.7m to=1.8m
meas tran ib_lim_ua avg lim_ua from=1.7m to=1.8m
meas tran idd_run_ua avg supply_ua from=1.7m to=1.8m
meas tran pin_ea_v avg v(ib_ea) from=1.7m to=1.8m
meas tran pin_buf_v avg v(ib_buf) from=1.7m to=1.8m
meas tran pin_lim_v avg v(ib_lim) from=1.7m to=1.8m

* shutdown
meas tran isd_ua avg supply_ua from=1.5m to=1.59m
meas tran ib_ea_sd_ua avg ea_ua from=1.5m to=1.59m
meas tran ib_buf_sd_ua avg buf_ua from=1.5m to=1.59m
meas tran ib_lim_sd_ua avg lim_ua from=1.5m to=1.59m

* 10 mV VREF step: overshoot of ib_lim over its own step
meas tran lim_before avg lim_ua from=1.79m to=1.8m
meas tran lim_after avg lim_ua from=1.88m to=1.9m
meas tran lim_peak max lim_ua from=1.8m to=1.9m
let lim_step_na = (lim_after - lim_before)*1e3
let lim_overshoot_pct = (lim_peak - lim_after)/(lim_after - lim_before)*100

* lowest inner node against VSS and highest against VDD, during the ramp and at the later edges
let vdd_now = v(vdd)
let pbias_over = v(x1.pbias) - vdd_now
let lp_over = v(x1.lp) - vdd_now
foreach span ramp edges
  strcmp first $span ramp
  if $first eq 0
    set window = ( from=0 to=1.1m )
  else
    set window = ( from=1.1m to=1.9m )
  end
  let lowest = 0
  foreach node start nbias pbias lo lp
    meas tran node_low min v(x1.$node) $window
    if node_low < lowest
      let lowest = node_low
    end
  end
  let highest = 0
  foreach node pbias_over lp_over
    meas tran node_high max $node $window
    if node_high > highest
      let highest = node_high
    end
  end
  let below_mv = -lowest*1e3
  let above_mv = highest*1e3
  echo "{$span}_below_vss_mv = $&below_mv"
  echo "{$span}_above_vdd_mv = $&above_mv"
end

echo "iref_ramp_ua = $&iref_ramp_ua"
echo "iref_edge_ua = $&iref_edge_ua"
echo "ramp_start_us = $&ramp_start_us"
echo "edge_start_us = $&edge_start_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_pg_ua = $&ib_pg_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_lim_ua = $&ib_lim_ua"
echo "idd_run_ua = $&idd_run_ua"
echo "isd_ua = $&isd_ua"
echo "ib_lim_sd_ua = $&ib_lim_sd_ua"
echo "lim_step_na = $&lim_step_na"
echo "lim_overshoot_pct = $&lim_overshoot_pct"

* operating point, enabled; PSP gives a PMOS its vgs, vth, vds and vdss as magnitudes, so one
* sign fits both
foreach model nsg13_hv_nmos nsg13_hv_pmos
  strcmp pmos $model nsg13_hv_pmos
  if $pmos ne 0
    set devices = ( mn1 mn2 mla mlb mlf )
  else
    set devices = ( mp1 mp2 )
  end
  foreach device $devices
    let op_vov = (@n.xop_{$device}.{$model}[vgs] - @n.xop_{$device}.{$model}[vth])*1e3
    let op_margin = (@n.xop_{$device}.{$model}[vds] - @n.xop_{$device}.{$model}[vdss])*1e3
    meas tran vov_running find op_vov at=1.79m
    meas tran margin_running find op_margin at=1.79m
    echo "op_{$device}_vov_mv = $&vov_running"
    echo "op_{$device}_vdsat_margin_mv = $&margin_running"
  end
end
.endc
.end
