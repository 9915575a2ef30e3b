v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VDDL}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=en_hv}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=en_hv_b}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=ea_out}
C {devices/opin.sym} -400 -490 0 0 {name=p8 lab=gate}
T {level shifter} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gate sees VDDL only, so short L is safe} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MP1 w=0.5u l=300u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {load gated by VDDL: 50 nA running, and it grows when VDDL is lost} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -280 0 0 {name=CP1 w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l10 sig_type=std_logic lab=shift}
T {about 14 fF: shift follows a rising VDD, so power-up lands in shutdown} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPK w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l12 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {keeper, on in shutdown only} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNK w=0.5u l=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -20 40 0 0 {name=l16 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {weak pull-down: a floating EN falls to shutdown, under 0.5 uA from the EN driver} 60 30 0 0 0.2 0.2 {}
T {enable buffers} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MI1P w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l19 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l20 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {small gate load on the weak shift node} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -440 0 0 {name=MI1N w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l23 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l24 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {L 0.6 um for a full-rail gate; trips near VDD/2} 460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MI2P w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l27 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l28 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {drives 60 fF of wire and the block gates} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MI2N w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l31 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l32 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {half the PMOS width for equal edges} 460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 40 0 0 {name=MI3P w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 380 40 0 0 {name=l36 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 10 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 40 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {drives 60 fF of wire and the pull-up gates} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MI3N w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l39 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 380 200 0 0 {name=l40 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {half the PMOS width for equal edges} 460 190 0 0 0.2 0.2 {}
T {shutdown pull-ups} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPEA w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l43 sig_type=std_logic lab=ea_out}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l44 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {holds ea_out at VDD in shutdown; the amplifier is off by then} 860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -440 0 0 {name=MPG w=8u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l48 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {10 pF up in well under 1 us} 860 -450 0 0 0.2 0.2 {}
