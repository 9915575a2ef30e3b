v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -400 -610 0 0 {name=p4 lab=VOUT}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=isense}
T {pass device} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP1 w=4000u l=0.5u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {0.38 uA off at fast_hot, 20 mA at 1.0 V gate drive at slow and 125 C} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MS w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {sense finger, one 2 um finger of MP1's 20 um ones: 1/2000 of the pass current} 60 -450 0 0 0.2 0.2 {}
T {bleed} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 -600 0 0 {name=RB1 w=1e-6 l=176u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {about 240 kohm, 5 uA at 1.2 V} 460 -610 0 0 0.2 0.2 {}
