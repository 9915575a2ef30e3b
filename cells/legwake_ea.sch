v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mirror load} 60 -640 0 0 0.3 0.3 {}
T {input pair} 60 -220 0 0 0.3 0.3 {}
T {tail mirror} -240 -10 0 0 0.3 0.3 {}
T {soft start} 700 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 700 -500 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -300 -100 0 0 {name=p4 lab=SENSE}
C {devices/ipin.sym} -300 40 0 0 {name=p5 lab=ib_ea}
C {devices/ipin.sym} 700 -440 0 0 {name=p6 lab=en_hv}
C {devices/ipin.sym} -300 100 0 0 {name=p7 lab=en_hv_b}
C {devices/opin.sym} 560 -250 0 0 {name=p8 lab=ea_out}
C {devices/opin.sym} 1100 -160 0 0 {name=p9 lab=vref_ss}
N -300 -560 1100 -560 {}
N -300 260 1100 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -400 0 1 {name=M3 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -430 120 -450 {}
N 120 -450 120 -560 {}
N 120 -400 100 -400 {}
N 100 -400 100 -450 {}
N 100 -450 120 -450 {}
N 120 -370 120 -330 {}
N 120 -330 120 -130 {}
N 160 -400 250 -400 {}
N 250 -400 250 -330 {}
N 250 -330 120 -330 {}
C {devices/lab_wire.sym} 200 -330 0 0 {name=l1 sig_type=std_logic lab=diode}
T {L 0.5 um, the shortest rated, for the load
conductance that keeps the gain near 35 dB
with the pair at L 0.6 um; W 0.3 um sets the
diode node near ea_out over load and corner} -320 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=M4 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -430 380 -450 {}
N 380 -450 380 -560 {}
N 380 -400 400 -400 {}
N 400 -400 400 -450 {}
N 400 -450 380 -450 {}
N 340 -400 250 -400 {}
N 380 -370 380 -250 {}
N 380 -250 380 -130 {}
N 380 -250 560 -250 {}
T {equal to M3; 35 dB at slow_cold
with the pair at 6 uA each} 420 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M1 w=12u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -300 -100 80 -100 {}
N 120 -100 150 -100 {}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {SENSE on the diode side, because the pass
stage inverts; L 0.6 um for the 3.5 V from
gate to drain in shutdown, W 12 um keeps W/L
and adds area for offset} -280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 1 {name=M2 w=12u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 -100 350 -100 {}
C {devices/lab_pin.sym} 350 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 420 -100 600 -100 {}
N 600 -100 600 -160 {}
N 600 -160 820 -160 {}
T {equal to M1, interleaved with it} 440 -80 0 0 0.2 0.2 {}
N 120 -70 120 -30 {}
N 120 -30 250 -30 {}
N 250 -30 380 -30 {}
N 380 -30 380 -70 {}
N 250 -30 250 70 {}
C {devices/lab_wire.sym} 250 20 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 100 0 0 {name=MT1 w=8u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 250 130 250 160 {}
N 250 160 250 260 {}
N 250 100 270 100 {}
N 270 100 270 160 {}
N 270 160 250 160 {}
T {tail 12 uA, four units of MT0} 290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 100 0 1 {name=MT0 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 100 130 100 {}
N 130 100 210 100 {}
N 130 100 130 40 {}
N 20 70 20 40 {}
N 20 40 130 40 {}
N 20 130 20 160 {}
N 20 160 20 260 {}
N 20 100 0 100 {}
N 0 100 0 160 {}
N 0 160 20 160 {}
T {diode for the 3 uA
from the bias} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 100 0 0 {name=MT2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -300 40 -160 40 {}
N -160 40 20 40 {}
N -160 40 -160 70 {}
N -300 100 -200 100 {}
N -160 130 -160 160 {}
N -160 160 -160 260 {}
N -160 100 -140 100 {}
N -140 100 -140 160 {}
N -140 160 -160 160 {}
T {holds the tail off in shutdown;
small, so its edge barely moves ib_ea} -280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -440 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 -500 820 -500 {}
N 820 -500 820 -470 {}
N 700 -440 780 -440 {}
N 820 -440 840 -440 {}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {opens the reference path in shutdown,
so VREF carries no current} 880 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 -340 0 0 {name=RS1 w=0.5e-6 l=270u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 820 -410 820 -370 {}
C {devices/lab_wire.sym} 820 -390 0 0 {name=l6 sig_type=std_logic lab=ss_top}
T {1.5 Mohm in two halves} 880 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 -240 0 0 {name=RS2 w=0.5e-6 l=270u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 820 -310 820 -270 {}
C {devices/lab_wire.sym} 820 -290 0 0 {name=l7 sig_type=std_logic lab=ss_mid}
T {second half} 880 -250 0 0 0.2 0.2 {}
N 820 -210 820 -160 {}
N 820 -160 820 -130 {}
C {sg13g2_pr/cap_cmim.sym} 820 -100 0 0 {name=CS1 w=26.65u l=26.65u model=cap_cmim spiceprefix=X m=9}
N 820 -70 820 260 {}
T {about 10 pF, 17 us with RS1 and RS2;
nine units, since one MIM may
cover at most 5625 um2} 620 -60 0 0 0.2 0.2 {}
N 820 -160 1040 -160 {}
N 1040 -160 1100 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -40 0 0 {name=MS2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -160 1040 -70 {}
N 1040 -10 1040 20 {}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l8 sig_type=std_logic lab=SENSE}
N 1000 -40 980 -40 {}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l9 sig_type=std_logic lab=en_hv_b}
N 1040 -40 1060 -40 {}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {holds vref_ss at SENSE in shutdown,
so a restart ramps from the output there} 880 40 0 0 0.2 0.2 {}
