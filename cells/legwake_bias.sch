v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=en_hv}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=en_hv_b}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=ib_ea}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=ib_pg}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=ib_buf}
T {beta multiplier, 1:4 with rppd degeneration} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP1 w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {matches MP2 and the ib_ea mirror} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MP2 w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS diode of the core} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=MN1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit NMOS diode, long for the ib_buf mirror} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN2 w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {four units of MN1} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 10 0 1 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 0 70 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {sets 3 uA, about 30 kohm} 60 30 0 0 0.2 0.2 {}
T {start-up} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MPS w=0.5u l=200u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l19 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l20 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.2 uA once running} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -440 0 0 {name=MNK w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l23 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {holds start low once nbias is up} 460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MNS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l28 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {kicks current into MN1 from the PMOS diode} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MNSD w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l31 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l32 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {clears start in shutdown} 460 -130 0 0 0.2 0.2 {}
T {shutdown clamps} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPEN w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l36 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {PMOS gates to VDD} 860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -440 0 0 {name=MNEN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l39 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l40 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {NMOS gates to VSS} 860 -450 0 0 0.2 0.2 {}
T {outputs} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MPEA w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l43 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {3 uA, same as MP1} 1260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=MPPG w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l47 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1 uA, one finger of MP1} 1260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -280 0 0 {name=MNBUF w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l51 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {3 uA sink, same as MN1} 1260 -290 0 0 0.2 0.2 {}
