Legwake power-good comparator, thresholds, soft-start gate and delays, for the timed model

* supplies
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* enable at 10 us, with its bias current
ven en_hv 0 pwl(0 0 10u 0 10.005u {vdd})
venb en_hv_b 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
iib 0 ib_pg pwl(0 0 10u 0 10.1u 1u)

* soft-started reference, slowed to 2 mV/us from 1 V on so that the comparator's delay and the
* source's RC add little to the level where PG is let through
vss vss_src 0 pwl(0 0 20u 0 30u 1 130u 1.2)
rss vss_src vref_ss 100k
css vref_ss 0 5p

* SENSE: held at 1.2 V, a triangle at 2 V/ms down to 0.98 V and back, then steps that cross
* each threshold with 50 mV of overdrive (falling at 380 us, rising at 420 us)
vsense sense_src 0 pwl(0 1.2 130u 1.2 240u 0.98 350u 1.2
+ 360u 1.2 360.01u 1.07 380u 1.07 380.01u 0.97
+ 400u 0.97 400.01u 1.054 420u 1.054 420.01u 1.154)
rsense sense_src sense 10k
csense sense 0 1p

x1 vdd 0 vddl vref vref_ss sense en_hv en_hv_b ib_pg pg legwake_pg
cpg pg 0 50f

.control
set num_threads=1
save v(pg) v(sense) v(vddl) v(vref_ss)
tran 0.1u 440u 0 0.2u

meas tran vlogic_level find v(vddl) at=100u
let half = vlogic_level/2

meas tran pg_gate_t when v(pg)=$&half rise=1 from=10.2u to=130u
meas tran pg_gate_v find v(vref_ss) at=$&pg_gate_t
meas tran pg_fall_v find v(sense) when v(pg)=$&half fall=1 from=130u to=240u
meas tran pg_rise_v find v(sense) when v(pg)=$&half rise=1 from=240u to=350u
meas tran pg_fall_t when v(pg)=$&half fall=1 from=380u to=400u
meas tran pg_rise_t when v(pg)=$&half rise=1 from=420u to=440u
let pg_fall_delay_s = pg_fall_t - 380u
let pg_rise_delay_s = pg_rise_t - 420u

echo "pg_gate_v = $&pg_gate_v"
echo "pg_fall_v = $&pg_fall_v"
echo "pg_rise_v = $&pg_rise_v"
echo "pg_fall_delay_s = $&pg_fall_delay_s"
echo "pg_rise_delay_s = $&pg_rise_delay_s"
.endc
.end
