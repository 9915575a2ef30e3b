* legwake_bias block bench

* supply ramp, shutdown at 1.2 ms, enable edge at 1.6 ms
Vdd vdd 0 pwl(0 0 1m {vdd})
Vload vload 0 pwl(0 0 1m {vdd})
Ven en_drive 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.2001m 0 1.6m 0 1.6001m {vdd})
Venb en_b_drive 0 pwl(0 0 1.2m 0 1.2001m {vdd} 1.6m {vdd} 1.6001m 0)
Ren en_drive en_hv 5k
Renb en_b_drive en_hv_b 5k

xbias vdd 0 en_hv en_hv_b ib_ea ib_pg ib_buf legwake_bias

* next stages
Vsense_ea ib_ea ea_diode 0
xload_ea ea_diode ea_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Vsense_pg ib_pg pg_diode 0
xload_pg pg_diode pg_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* The buffer diode runs from its own copy of VDD so that Vdd carries the bias block alone.
Vsense_buf buf_diode ib_buf 0
xload_buf buf_diode buf_diode vload vload sg13_hv_pmos w=6u l=2u ng=1 m=1

.control
set num_threads=1
save i(vdd) i(vsense_buf) i(vsense_ea) i(vsense_pg) v(ib_buf) v(ib_ea)
tran 50n 1.8m

let idd = -i(Vdd)
let ea_ua = i(Vsense_ea) * 1e6
let pg_ua = i(Vsense_pg) * 1e6
let buf_ua = i(Vsense_buf) * 1e6
let core_ua = (idd - i(Vsense_ea) - i(Vsense_pg)) * 1e6
let supply_ua = idd * 1e6

meas tran iref_ramp_ua find ea_ua at=1.02m
meas tran iref_edge_ua find ea_ua at=1.62m
meas tran ib_pg_ua avg pg_ua from=1.7m to=1.8m
meas tran ib_buf_ua avg buf_ua from=1.7m to=1.8m
meas tran idd_run_ua avg core_ua from=1.7m to=1.8m
meas tran isd_ua avg supply_ua from=1.5m to=1.59m
meas tran ib_ea_sd_ua avg ea_ua from=1.5m to=1.59m
meas tran ib_buf_sd_ua avg buf_ua from=1.5m to=1.59m
meas tran pin_ea_v avg v(ib_ea) from=1.7m to=1.8m
meas tran pin_buf_v avg v(ib_buf) from=1.7m to=1.8m

* time from each start to 1 uA of reference
meas tran ramp_cross_t when ea_ua=1 cross=1
meas tran edge_cross_t when ea_ua=1 cross=last
let edge_start_us = (edge_cross_t - 1.6m) * 1e6
let ramp_start_us = ramp_cross_t * 1e6
echo "edge_start_us = $&edge_start_us"
echo "ramp_start_us = $&ramp_start_us"
.endc
.end
