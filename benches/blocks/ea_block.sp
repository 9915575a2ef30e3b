Legwake error amplifier, block testbench

* supplies: the follower and the bias stand-in run from vaux, which leaves VDD to the amplifier
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* The DC values hold the amplifier enabled for the operating point and the sweep. The transient
* starts in shutdown and enables at 20 us.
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

* next stage: the buffer's follower, its 30 uA source and the pass gate
xmf1 0 ea_out gate gate sg13_hv_pmos w=20u l=0.5u ng=4 m=1
xmb1 gate ib_buf vaux vaux sg13_hv_pmos w=20u l=1u ng=10 m=1
xmb0 ib_buf ib_buf vaux vaux sg13_hv_pmos w=2u l=1u ng=1 m=1
cgate gate 0 10p

* shutdown pull-ups of the switch cell on ea_out and the gate
xmpea ea_out en_hv vaux vaux sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmpg gate en_hv vaux vaux sg13_hv_pmos w=8u l=0.5u ng=2 m=1

* Copies of the key devices for the operating point. The extracted netlist renumbers the cell's
* devices, so each copy sits at its device's terminal voltages and we read vth and vdsat there.
ecm1d cm1d 0 x1.diode 0 1
ecm1g cm1g 0 sense 0 1
ecm1s cm1s 0 x1.tail 0 1
xcm1 cm1d cm1g cm1s 0 sg13_hv_nmos w=12u l=0.6u ng=2 m=1
ecm2d cm2d 0 ea_out 0 1
ecm2g cm2g 0 vref_ss 0 1
ecm2s cm2s 0 x1.tail 0 1
xcm2 cm2d cm2g cm2s 0 sg13_hv_nmos w=12u l=0.6u ng=2 m=1
ecm3d cm3d 0 x1.diode 0 1
ecm3s cm3s 0 vdd 0 1
xcm3 cm3d cm3d cm3s cm3s sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
ecm4d cm4d 0 ea_out 0 1
ecm4g cm4g 0 x1.diode 0 1
ecm4s cm4s 0 vdd 0 1
xcm4 cm4d cm4g cm4s cm4s sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
ecmt1d cmt1d 0 x1.tail 0 1
ecmt1g cmt1g 0 ib_ea 0 1
xcmt1 cmt1d cmt1g 0 0 sg13_hv_nmos w=8u l=2u ng=4 m=1

.control
set num_threads=1
save v(ea_out) v(vref) v(vref_ss) v(en_hv) i(vdd) i(vref)

* operating point, enabled, SENSE at VREF
* PSP reports a PMOS's vgs, vth, vds and vdss as magnitudes, so on and saturated read positive for both types
op
let op_m1_vov_mv = (@n.xcm1.nsg13_hv_nmos[vgs] - @n.xcm1.nsg13_hv_nmos[vth])*1e3
let op_m1_vdsat_margin_mv = (@n.xcm1.nsg13_hv_nmos[vds] - @n.xcm1.nsg13_hv_nmos[vdss])*1e3
let op_m2_vov_mv = (@n.xcm2.nsg13_hv_nmos[vgs] - @n.xcm2.nsg13_hv_nmos[vth])*1e3
let op_m2_vdsat_margin_mv = (@n.xcm2.nsg13_hv_nmos[vds] - @n.xcm2.nsg13_hv_nmos[vdss])*1e3
let op_m3_vov_mv = (@n.xcm3.nsg13_hv_pmos[vgs] - @n.xcm3.nsg13_hv_pmos[vth])*1e3
let op_m3_vdsat_margin_mv = (@n.xcm3.nsg13_hv_pmos[vds] - @n.xcm3.nsg13_hv_pmos[vdss])*1e3
let op_m4_vov_mv = (@n.xcm4.nsg13_hv_pmos[vgs] - @n.xcm4.nsg13_hv_pmos[vth])*1e3
let op_m4_vdsat_margin_mv = (@n.xcm4.nsg13_hv_pmos[vds] - @n.xcm4.nsg13_hv_pmos[vdss])*1e3
let op_mt1_vov_mv = (@n.xcmt1.nsg13_hv_nmos[vgs] - @n.xcmt1.nsg13_hv_nmos[vth])*1e3
let op_mt1_vdsat_margin_mv = (@n.xcmt1.nsg13_hv_nmos[vds] - @n.xcmt1.nsg13_hv_nmos[vdss])*1e3
let op_tail_ua = @n.xcmt1.nsg13_hv_nmos[ids]*1e6
echo "op_m1_vov_mv = $&op_m1_vov_mv"
echo "op_m1_vdsat_margin_mv = $&op_m1_vdsat_margin_mv"
echo "op_m2_vov_mv = $&op_m2_vov_mv"
echo "op_m2_vdsat_margin_mv = $&op_m2_vdsat_margin_mv"
echo "op_m3_vov_mv = $&op_m3_vov_mv"
echo "op_m3_vdsat_margin_mv = $&op_m3_vdsat_margin_mv"
echo "op_m4_vov_mv = $&op_m4_vov_mv"
echo "op_m4_vdsat_margin_mv = $&op_m4_vdsat_margin_mv"
echo "op_mt1_vov_mv = $&op_mt1_vov_mv"
echo "op_mt1_vdsat_margin_mv = $&op_mt1_vdsat_margin_mv"
echo "op_tail_ua = $&op_tail_ua"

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
