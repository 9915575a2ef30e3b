v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=vref_ss}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=SENSE}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=en_hv}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=en_hv_b}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=ib_pg}
C {devices/opin.sym} -400 -430 0 0 {name=p10 lab=PG}
T {bias mirror} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN0 w=4u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 1 uA in four 1 um fingers} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN1 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {holds the mirror off in shutdown, small so that its release edge barely kicks ib_pg} 60 -450 0 0 0.2 0.2 {}
T {SENSE against the tap} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=MA1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 32 um2 each for offset} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -440 0 0 {name=MA2 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l13 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l14 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l15 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MA3 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l17 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l18 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {long load mirror, low gm against offset} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=MA4 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l21 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l22 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MA5 w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 1 {name=l25 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 380 40 0 0 {name=l26 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 420 70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail 0.5 uA} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MA6 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l29 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {copy of the load, 0.25 uA at balance} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MA7 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l33 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 380 360 0 0 {name=l34 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 420 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {sink 0.25 uA} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MA8 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l37 sig_type=std_logic lab=oa1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l38 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reads as not good in shutdown and at release, small for a small kick on oa1 at release} 460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 0 {name=MA9 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 650 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 680 0 0 {name=l138 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 710 0 1 {name=l139 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 420 680 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {follower from en_hv_b, holds oa2 up at the shutdown edge, where MA8 swings the gate of MA6 (19 fF to its drain in saturation) and would pull oa2 below ground} 460 670 0 0 0.2 0.2 {}
T {vref_ss against the rising tap} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=MB1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l41 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l42 sig_type=std_logic lab=vref_ss}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l43 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {soft-start comparator, 0.25 uA tail} 860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -440 0 0 {name=MB2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l45 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l46 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l47 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MB3 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l49 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l50 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MB4 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l53 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l54 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MB5 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 1 {name=l57 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 780 40 0 0 {name=l58 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 820 70 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 40 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MB6 w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l61 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l62 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {twice the load, 0.25 uA at balance} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MB7 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l65 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 780 360 0 0 {name=l66 sig_type=std_logic lab=ib_pg}
C {devices/lab_pin.sym} 820 390 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MB8 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l69 sig_type=std_logic lab=ob1}
C {devices/lab_pin.sym} 780 520 0 0 {name=l70 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 820 550 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=MB9 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 680 0 0 {name=l142 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 820 710 0 1 {name=l143 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 820 680 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {switched divider on VREF} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MD1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l74 sig_type=std_logic lab=en_hv}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l75 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {series switch, opens the divider in shutdown} 1260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -440 0 0 {name=R1 w=0.5e-6 l=51u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l77 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l78 sig_type=std_logic lab=tap_hi}
T {8 % above the rising tap} 1260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -280 0 0 {name=R2 w=0.5e-6 l=39u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l79 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l80 sig_type=std_logic lab=tap_lo}
T {7 % between the taps} 1260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -120 0 0 {name=R3 w=0.5e-6 l=132.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l81 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l82 sig_type=std_logic lab=d1}
T {85 % below, 2 Mohm in all for 1 uA at fast_hot} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 40 0 0 {name=R4 w=0.5e-6 l=132.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l83 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l84 sig_type=std_logic lab=d2}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R5 w=0.5e-6 l=132.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l85 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l86 sig_type=std_logic lab=d3}
C {sg13g2_pr/rhigh.sym} 1200 360 0 0 {name=R6 w=0.5e-6 l=132.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l87 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {hysteresis taps} 1600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -600 0 0 {name=MT1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l89 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l90 sig_type=std_logic lab=good_b}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l91 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {rising tap while PG is low} 1660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -440 0 0 {name=MT2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l93 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l94 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l95 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {falling tap while PG is high} 1660 -450 0 0 0.2 0.2 {}
T {good when both comparators agree} 2000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=ML1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l97 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l98 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {three-input NOR} 2060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -440 0 0 {name=ML2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l101 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l102 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l103 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -280 0 0 {name=ML3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l105 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l106 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l107 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=ML4 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l109 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l110 sig_type=std_logic lab=oa2}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {L 0.6 um: HV NMOS gates rated for the full rail} 2060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 40 0 0 {name=ML5 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l113 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l114 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=ML6 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l117 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l118 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 360 0 0 {name=ML7 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l121 sig_type=std_logic lab=good_b}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l122 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=ML8 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l125 sig_type=std_logic lab=good_b}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l126 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=ML9 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l129 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l130 sig_type=std_logic lab=good_b}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l131 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l132 sig_type=std_logic lab=VDDL}
T {output inverter on VDDL} 2460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -440 0 0 {name=ML10 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l133 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l134 sig_type=std_logic lab=good_b}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 -280 0 0 {name=CN2 w=3.6e-6 l=3.6e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2400 -310 0 1 {name=l201 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {20 fF holds the NOR stack's middle node
below VDD while the supply ramps; left
alone it floated 0.1 V above VDD} 2460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -120 0 0 {name=MLN w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l203 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l204 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {n2 to VSS in shutdown: with all three PMOS off
it has no DC path, and the operating point
failed at slow_cold} 2460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MAT w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 1 {name=l207 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 380 840 0 0 {name=l208 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 420 870 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 840 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {tail held in shutdown: no DC path} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 840 0 0 {name=MBT w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 1 {name=l211 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 780 840 0 0 {name=l212 sig_type=std_logic lab=en_hv_b}
C {devices/lab_pin.sym} 820 870 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 840 0 1 {name=l214 sig_type=std_logic lab=VSS}
