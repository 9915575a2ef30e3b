v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {level shifter} -500 -420 0 0 0.3 0.3 {}
T {enable buffers} 880 -420 0 0 0.3 0.3 {}
T {shutdown pull-ups} 1780 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 240 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -260 0 1 {name=p3 lab=VDDL}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 1650 -20 0 0 {name=p5 lab=en_hv}
C {devices/opin.sym} 1350 -20 0 0 {name=p6 lab=en_hv_b}
C {devices/opin.sym} 1900 -160 0 0 {name=p7 lab=ea_out}
C {devices/opin.sym} 2200 -160 0 0 {name=p8 lab=gate}
N -500 -320 2140 -320 {}
N -500 240 1540 240 {}
N -500 -260 -20 -260 {}
N -500 120 -20 120 {}
N 20 -100 880 -100 {}
C {devices/lab_wire.sym} 200 -100 0 0 {name=l1 sig_type=std_logic lab=shift}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 w=0.5u l=200u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -290 20 -320 {}
N 20 -260 40 -260 {}
N 40 -260 40 -320 {}
N 20 -230 20 -100 {}
T {load gated by VDDL: about 80 nA running,
and it grows when VDDL is lost; L 200 um
lifts the 24 fF shift node within 2 us} 60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=CP1 w=4u l=4u model=cap_cmim spiceprefix=X m=1}
N 300 -290 300 -320 {}
N 300 -230 300 -100 {}
T {about 24 fF: shift follows VDD rising
within 20 us, so power-up lands in
shutdown, also against the extracted wiring} 330 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 1 {name=MPK w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -290 580 -320 {}
N 580 -260 560 -260 {}
N 560 -260 560 -320 {}
N 580 -230 580 -100 {}
N 620 -260 640 -260 {}
N 640 -260 640 -170 {}
N 640 -170 920 -170 {}
T {keeper, on in
shutdown only} 660 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1 w=3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 90 20 -100 {}
N 20 150 20 240 {}
N 20 120 40 120 {}
N 40 120 40 240 {}
T {the drain swings the full rail, so L 0.6 um;
W 3 um sinks 18 times the keeper and load
at ss, -40 C, VDD 3.6 V and EN at 1.08 V} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 180 0 0 {name=MNK w=0.5u l=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 180 0 0 {name=l2 sig_type=std_logic lab=VDDL}
N -180 150 -180 120 {}
N -180 210 -180 240 {}
N -180 180 -160 180 {}
N -160 180 -160 240 {}
T {weak pull-down: a floating EN
falls to shutdown, under 0.5 uA
from the EN driver; sees VDDL
at most} -480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -260 0 0 {name=MI1P w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MI1N w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 -260 880 120 {}
N 920 -230 920 90 {}
N 920 -290 920 -320 {}
N 920 -260 940 -260 {}
N 940 -260 940 -320 {}
N 920 150 920 240 {}
N 920 120 940 120 {}
N 940 120 940 240 {}
C {devices/lab_wire.sym} 1050 -100 0 0 {name=l3 sig_type=std_logic lab=run}
T {small gate load on
the weak shift node} 960 -215 0 0 0.2 0.2 {}
T {L 0.6 um for a full-rail
gate; trips near VDD/2} 960 160 0 0 0.2 0.2 {}
N 920 -100 1180 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -260 0 0 {name=MI2P w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MI2N w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 -260 1180 120 {}
N 1220 -230 1220 90 {}
N 1220 -290 1220 -320 {}
N 1220 -260 1240 -260 {}
N 1240 -260 1240 -320 {}
N 1220 150 1220 240 {}
N 1220 120 1240 120 {}
N 1240 120 1240 240 {}
T {drives 60 fF of wire
and the block gates} 1260 -215 0 0 0.2 0.2 {}
T {half the PMOS width
for equal edges} 1260 160 0 0 0.2 0.2 {}
N 1220 -100 1480 -100 {}
N 1350 -100 1350 -20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -260 0 0 {name=MI3P w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 120 0 0 {name=MI3N w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1480 -260 1480 120 {}
N 1520 -230 1520 90 {}
N 1520 -290 1520 -320 {}
N 1520 -260 1540 -260 {}
N 1540 -260 1540 -320 {}
N 1520 150 1520 240 {}
N 1520 120 1540 120 {}
N 1540 120 1540 240 {}
T {drives 60 fF of wire
and the pull-up gates} 1560 -215 0 0 0.2 0.2 {}
T {half the PMOS width
for equal edges} 1560 160 0 0 0.2 0.2 {}
N 1520 -100 2080 -100 {}
N 1650 -100 1650 -20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -260 0 0 {name=MPEA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1780 -260 1780 -100 {}
N 1820 -290 1820 -320 {}
N 1820 -260 1840 -260 {}
N 1840 -260 1840 -320 {}
N 1820 -230 1820 -160 {}
N 1820 -160 1900 -160 {}
T {holds ea_out at VDD in shutdown;
the amplifier is off by then} 1860 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -260 0 0 {name=MPG w=8u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 -260 2080 -100 {}
N 2120 -290 2120 -320 {}
N 2120 -260 2140 -260 {}
N 2140 -260 2140 -320 {}
N 2120 -230 2120 -160 {}
N 2120 -160 2200 -160 {}
T {10 pF up in
well under 1 us} 2160 -215 0 0 0.2 0.2 {}
