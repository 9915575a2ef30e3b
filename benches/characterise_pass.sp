Legwake pass device per um, off-current and drive

* one 10 um finger of each length; scripts/characterise.tcl supplies corner, temperature and vsupply
vs source 0 {vsupply}
vg gate 0 {vsupply}
vd05 d05 0 0
vd07 d07 0 0
vd10 d10 0 0
xm05 d05 gate source source sg13_hv_pmos w=10u l=0.5u ng=1 m=1
xm07 d07 gate source source sg13_hv_pmos w=10u l=0.7u ng=1 m=1
xm10 d10 gate source source sg13_hv_pmos w=10u l=1u ng=1 m=1

.control
set num_threads=1

* off: gate and source at the rail, drain at 0 V, so GIDL at the full rail is included
op
set supply = $&v(source)
let off05 = abs(i(vd05))/10*1e12
let off07 = abs(i(vd07))/10*1e12
let off10 = abs(i(vd10))/10*1e12
echo "off pA/um: $&off05 $&off07 $&off10"

* drive: drain at 1.2 V, gate stepped below the source
alter vd05 dc = 1.2
alter vd07 dc = 1.2
alter vd10 dc = 1.2
foreach vgs 0.8 0.9 1.0 1.1
  let gate_v = $supply - $vgs
  alter vg dc = $&gate_v
  op
  let on05 = abs(i(vd05))/10*1e6
  let on07 = abs(i(vd07))/10*1e6
  let on10 = abs(i(vd10))/10*1e6
  echo "drive uA/um at $vgs V: $&on05 $&on07 $&on10"
end
.endc
.end
