v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=SENSE}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=ib_ea}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=en_hv}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=en_hv_b}
C {devices/opin.sym} -400 -490 0 0 {name=p8 lab=ea_out}
C {devices/opin.sym} -400 -460 0 0 {name=p9 lab=vref_ss}
T {tail mirror} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MT0 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode for the 3 uA from the bias} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MT1 w=8u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 12 uA, four units of MT0} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=MT2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds the tail off in shutdown} 60 -290 0 0 0.2 0.2 {}
T {input pair} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=M1 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l13 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {SENSE on the diode side, because the pass stage inverts} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -440 0 0 {name=M2 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l17 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l18 sig_type=std_logic lab=vref_ss}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {equal to M1, interleaved with it} 460 -450 0 0 0.2 0.2 {}
T {mirror load} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M3 w=0.8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l21 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l22 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {narrow and long, so the diode node sits near ea_out over load and corner} 860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -440 0 0 {name=M4 w=0.8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l25 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l26 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {equal to M3; 34 dB with the pair at 6 uA each} 860 -450 0 0 0.2 0.2 {}
T {soft start} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l30 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l31 sig_type=std_logic lab=ss_top}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {opens the reference path in shutdown, so VREF carries no current} 1260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -440 0 0 {name=RS1 w=0.5e-6 l=270u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l33 sig_type=std_logic lab=ss_top}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l34 sig_type=std_logic lab=ss_mid}
T {1.5 Mohm in two halves} 1260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -280 0 0 {name=RS2 w=0.5e-6 l=270u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l35 sig_type=std_logic lab=ss_mid}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l36 sig_type=std_logic lab=vref_ss}
T {second half} 1260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -120 0 0 {name=CS1 w=80u l=80u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l37 sig_type=std_logic lab=vref_ss}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {about 10 pF, 15 us with RS1 and RS2} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 40 0 0 {name=MS2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l39 sig_type=std_logic lab=vref_ss}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l40 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l41 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {holds vref_ss at SENSE in shutdown, so a restart ramps from the output there} 1260 30 0 0 0.2 0.2 {}
