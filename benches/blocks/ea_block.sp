Legwake error amplifier, block testbench

* supplies: the follower and the bias stand-ins run from vaux, which leaves VDD to the amplifier
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k

* The DC values hold the amplifier enabled for the sweep. The transient starts in shutdown and
* enables at 20 us.
ven en_hv_src 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd})
venb en_hv_b_src 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren en_hv_src en_hv 1k
renb en_hv_b_src en_hv_b 1k
cen en_hv 0 60f
cenb en_hv_b 0 60f

* bias currents, off in shutdown
iea vaux ib_ea dc 3u pwl(0 0 20u 0 20.01u 3u)
ibuf ib_buf 0 dc 3u pwl(0 0 20u 0 20.01u 3u)

vsense sense 0 1.2

x1 vdd 0 vref sense ib_ea en_hv en_hv_b ea_out vref_ss legwake_ea

* follower as the load of ea_out
xbuf vaux 0 ea_out ib_buf en_hv gate legwake_buffer
cgate gate 0 10p

.control
set num_threads=1
save v(ea_out) v(vref) v(vref_ss) v(en_hv) i(vdd) i(vref)

* open-loop gain, SENSE swept around VREF
dc vsense 1.1 1.3 0.1m
let gain = abs(deriv(v(ea_out)))
let idd = -i(vdd)*1e6
meas dc gain_peak max gain
meas dc idd_ua find idd at=1.2
meas dc ea_out_balanced_v find v(ea_out) at=1.2
let gain_db = 20*log10(gain_peak)
echo "gain_db = $&gain_db"

* shutdown with SENSE at 0 V, then soft start from the enable edge
alter vsense dc = 0
tran 20n 150u 0 0.2u
meas tran vdd_level_v find v(en_hv) at=100u
meas tran vref_level_v find v(vref) at=100u
let en_half = vdd_level_v/2
let ss_target = 0.632*vref_level_v
meas tran enable_s when v(en_hv)=en_half rise=1
meas tran ramp_63_s when v(vref_ss)=ss_target rise=1
let ss_tau_us = (ramp_63_s - enable_s)*1e6
echo "ss_tau_us = $&ss_tau_us"
meas tran iref_sd_a avg i(vref) from=10u to=19u
meas tran vref_ss_sd_v find v(vref_ss) at=19u
let iref_sd_na = -iref_sd_a*1e9
echo "iref_sd_na = $&iref_sd_na"
.endc
.end
