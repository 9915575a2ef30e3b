v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=ea_out}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=ib_buf}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=en_hv}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=gate}
T {current source} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MB0 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the 3 uA that the bias sinks} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MB1 w=20u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {30 uA, ten units of MB0} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MB2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {turns the source off in shutdown} 60 -290 0 0 0.2 0.2 {}
T {follower} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MF1 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l16 sig_type=std_logic lab=gate}
T {body on source, so the level shift holds with gate voltage} 460 -610 0 0 0.2 0.2 {}
