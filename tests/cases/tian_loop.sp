Two-pole loop with the Tian probe between VOUT and SENSE

* Values are read by tests/measure.test, keep them plain numbers
.param gm1=1e-4 r1=1e5 c1=1.6e-9 gm2=1e-3 ro=2e4 co=80e-12 rs=2e4 cs=20e-12

* inverting first stage from SENSE, non-inverting second stage into VOUT
g1 a 0 sense 0 {gm1}
r1 a 0 {r1}
c1 a 0 {c1}
g2 0 vout a 0 {gm2}
ro vout 0 {ro}
co vout 0 {co}
rs sense 0 {rs}
cs sense 0 {cs}

* loop probe
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

.control
set num_threads=1
ac dec 50 10 100meg
wrdata tian_v.dat v(vout) v(sense) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10 100meg
wrdata tian_i.dat v(vout) v(sense) i(vprobe)
.endc

.end
