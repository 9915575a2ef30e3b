Legwake power-good comparator, block testbench

* supplies
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* enable: off until 100 us, off again at 940 us
* The edges are as fast as the level shifter's, with en_hv 2 ns behind en_hv_b at shutdown,
* because the comparator outputs are most at risk on a fast shutdown edge.
ven en_hv 0 pwl(0 0 100u 0 100.005u {vdd} 940.002u {vdd} 940.007u 0)
venb en_hv_b 0 pwl(0 {vdd} 100u {vdd} 100.005u 0 940u 0 940.005u {vdd})
iib 0 ib_pg pwl(0 0 100u 0 100.1u 1u 940u 1u 940.1u 0)

* soft-started reference, ramped through the tap between 110 and 210 us
vss vss_src 0 pwl(0 0 110u 0 210u 1.2)
rss vss_src vref_ss 100k
css vref_ss 0 5p

* sense: hold at 1.2 V, triangle at 1 V/ms, then 50 mV overdrive steps
vsense sense_src 0 pwl(0 1.2 240u 1.2 490u 0.95 740u 1.2
+ 760u 1.2 760.01u 1.07 800u 1.07 800.01u 0.97
+ 840u 0.97 840.01u 1.054 880u 1.054 880.01u 1.154)
rsense sense_src sense 10k
csense sense 0 1p

x1 vdd 0 vddl vref vref_ss sense en_hv en_hv_b ib_pg pg legwake_pg
cpg pg 0 50f

.control
set num_threads=1
save i(vdd) i(vlog) i(vref) v(pg) v(sense) v(vddl) v(vref_ss) v(x1.tap_hi) v(ib_pg) v(x1.oa2) v(x1.ob2)
tran 0.1u 1040u 0 0.2u

let half = mean(v(vddl))/2
meas tran pg_up when v(pg)=half rise=1 from=100u
meas tran vss_at_up find v(vref_ss) at=pg_up
meas tran tap_at_up find v(x1.tap_hi) at=pg_up
meas tran pg_max_early max v(pg) from=100.2u to=200u
let vss_gate_ok = (vss_at_up gt tap_at_up - 0.005) * (pg_max_early lt 0.2*half)

meas tran fall_sense find v(sense) when v(pg)=half fall=1 from=240u to=490u
meas tran rise_sense find v(sense) when v(pg)=half rise=1 from=490u to=740u
meas tran t_fall when v(pg)=half fall=1 from=800u to=840u
meas tran t_rise when v(pg)=half rise=1 from=880u to=920u
let pg_fall_delay_us = (t_fall - 800u)*1e6
let pg_rise_delay_us = (t_rise - 880u)*1e6
let pg_delay_us = max(pg_fall_delay_us, pg_rise_delay_us)

meas tran idd_avg avg i(vdd) from=900u to=935u
meas tran iref_avg avg i(vref) from=900u to=935u
meas tran ilog_avg avg i(vlog) from=900u to=935u
meas tran idd_low_avg avg i(vdd) from=850u to=875u
let idd_run_ua = -idd_avg*1e6
let idd_run_low_ua = -idd_low_avg*1e6
let iref_run_ua = -iref_avg*1e6
let itotal_run_ua = idd_run_ua + iref_run_ua - ilog_avg*1e6 + 1

meas tran isd_vdd avg i(vdd) from=1000u to=1040u
meas tran isd_ref avg i(vref) from=1000u to=1040u
meas tran isd_log avg i(vlog) from=1000u to=1040u
let isd_ua = -(isd_vdd + isd_ref + isd_log)*1e6
meas tran pg_sd max v(pg) from=941u to=1040u

* lowest second-stage output and bias node at the enable edges
let stage2_low = v(x1.oa2) + (v(x1.ob2) - v(x1.oa2))*(v(x1.ob2) lt v(x1.oa2))
meas tran stage2_min min stage2_low from=939.9u to=945u
meas tran ib_pg_min min v(ib_pg) from=99.9u to=105u

echo "pg_rise_v = $&rise_sense"
echo "pg_fall_v = $&fall_sense"
echo "pg_delay_us = $&pg_delay_us"
echo "pg_rise_delay_us = $&pg_rise_delay_us"
echo "pg_fall_delay_us = $&pg_fall_delay_us"
echo "vss_gate_ok = $&vss_gate_ok"
echo "vss_at_pg_rise_v = $&vss_at_up"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_run_low_ua = $&idd_run_low_ua"
echo "iref_run_ua = $&iref_run_ua"
echo "itotal_run_ua = $&itotal_run_ua"
echo "isd_ua = $&isd_ua"
echo "pg_shutdown_v = $&pg_sd"
echo "stage2_shutdown_min_v = $&stage2_min"
echo "ib_pg_release_min_v = $&ib_pg_min"
.endc
.end
