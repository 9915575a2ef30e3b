v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {current source} 0 -520 0 0 0.3 0.3 {}
T {follower} 440 -80 0 0 0.3 0.3 {}
T {sense} 820 -520 0 0 0.3 0.3 {}
T {reference} 1240 -520 0 0 0.3 0.3 {}
T {integrator and clamp} 1860 -520 0 0 0.3 0.3 {}
T {load copy} 2400 -520 0 0 0.3 0.3 {}
T {fast charge} 2900 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 100 0 1 {name=p3 lab=ea_out}
C {devices/iopin.sym} -200 -240 0 1 {name=p4 lab=ib_buf}
C {devices/ipin.sym} 1280 150 0 0 {name=p5 lab=ib_lim}
C {devices/ipin.sym} 760 240 0 0 {name=p6 lab=isense}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=en_hv}
C {devices/ipin.sym} 1960 250 0 0 {name=p8 lab=en_hv_b}
C {devices/opin.sym} 620 0 0 0 {name=p9 lab=gate}
N -200 -400 3200 -400 {}
N -200 400 3200 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -300 0 0 {name=MB2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -330 80 -400 {}
N 80 -300 100 -300 {}
N 100 -300 100 -400 {}
N 80 -270 80 -240 {}
N -200 -300 40 -300 {}
T {off in shutdown, and small
so that its edge keeps
ib_buf below VDD} -180 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 1 {name=MB0 w=6u l=1u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -330 180 -400 {}
N 180 -300 160 -300 {}
N 160 -300 160 -400 {}
N 180 -270 180 -240 {}
N -200 -240 250 -240 {}
N 250 -240 250 -300 {}
T {diode for the 3 uA
that the bias sinks,
three 1 uA units} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MB1 w=10u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -300 280 -300 {}
N 320 -330 320 -400 {}
N 320 -300 340 -300 {}
N 340 -300 340 -400 {}
N 320 -270 320 0 {}
T {5 uA fixed part,
enough for the
loop at no load} 380 -250 0 0 0.2 0.2 {}
N 320 0 620 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MF1 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 70 520 0 {}
N 520 100 560 100 {}
N 560 100 560 0 {}
N 520 130 520 400 {}
N -200 100 480 100 {}
T {body on source, so the
level shift holds with
the gate voltage} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=CE w=8.2e-6 l=8.2e-6 model=cap_cmim spiceprefix=X m=1}
N 400 220 400 100 {}
N 400 280 400 400 {}
T {100 fF damps the ea_out
and gate section} 200 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 300 0 1 {name=MSD w=12u l=2u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 330 840 400 {}
N 840 300 820 300 {}
N 820 300 820 400 {}
N 840 270 840 240 {}
N 760 240 910 240 {}
N 910 240 910 300 {}
N 880 300 940 300 {}
T {sense diode, six 2 um by 2 um units;
large units for the limit's matching} 700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MSC w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 330 980 400 {}
N 980 300 1000 300 {}
N 1000 300 1000 400 {}
N 980 270 980 -270 {}
C {devices/lab_wire.sym} 980 0 3 0 {name=l10 sig_type=std_logic lab=sp}
T {one unit, 1/6 of
the sense current} 1010 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 1 {name=MSP w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 -330 980 -400 {}
N 980 -300 960 -300 {}
N 960 -300 960 -400 {}
N 980 -240 1050 -240 {}
N 1050 -240 1050 -300 {}
N 1020 -300 1080 -300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MSQ w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -330 1120 -400 {}
N 1120 -300 1140 -300 {}
N 1140 -300 1140 -400 {}
N 1120 -270 1120 0 {}
T {sense copy
onto cmp} 1140 -200 0 0 0.2 0.2 {}
N 1120 0 2180 0 {}
C {devices/lab_wire.sym} 1700 0 0 0 {name=l1 sig_type=std_logic lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MLD w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 330 1280 400 {}
N 1280 300 1300 300 {}
N 1300 300 1300 400 {}
N 1240 300 1240 210 {}
N 1280 270 1280 210 {}
N 1280 210 1280 150 {}
N 1240 210 1480 210 {}
T {diode for ib_lim} 1160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 0 {name=MLS w=4u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 330 1400 400 {}
N 1400 300 1420 300 {}
N 1420 300 1420 400 {}
N 1360 300 1360 210 {}
N 1400 270 1400 0 {}
T {two units, 6 uA against
the sense copy} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MLA w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 330 1520 400 {}
N 1520 300 1540 300 {}
N 1540 300 1540 400 {}
N 1480 300 1480 210 {}
N 1520 270 1520 -210 {}
C {devices/lab_wire.sym} 1520 -100 3 0 {name=l2 sig_type=std_logic lab=lsp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MLP w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -330 1520 -400 {}
N 1520 -300 1540 -300 {}
N 1540 -300 1540 -400 {}
N 1520 -210 1520 -270 {}
N 1480 -300 1480 -210 {}
N 1480 -210 1600 -210 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=MLQ w=20u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 -330 1640 -400 {}
N 1640 -300 1660 -300 {}
N 1660 -300 1660 -400 {}
N 1600 -300 1600 -210 {}
N 1640 -270 1640 -120 {}
N 1640 -120 2220 -120 {}
C {devices/lab_wire.sym} 1900 -120 0 0 {name=l3 sig_type=std_logic lab=cd}
T {30 uA for the clamp,
zero until ib_lim is up} 1680 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 100 0 0 {name=RZ w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1900 0 1900 70 {}
N 1900 130 1900 220 {}
C {devices/lab_wire.sym} 1900 170 0 0 {name=l4 sig_type=std_logic lab=cz}
T {22 kohm, its zero
above the crossing} 1720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 250 0 0 {name=CC w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
N 1900 280 1900 400 {}
T {1.35 pF, dominant pole:
the limit crosses near
1.6 MHz, a third of the
gate pole} 1720 300 0 0 0.2 0.2 {}
N 1900 170 2060 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 250 0 0 {name=MRS w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2060 170 2060 220 {}
N 2060 280 2060 400 {}
N 2060 250 2080 250 {}
N 2080 250 2080 400 {}
N 1960 250 2020 250 {}
T {clears CC in shutdown, on
the capacitor side so that
its edge barely moves cmp} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MCL w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 -120 2220 -30 {}
N 2220 0 2240 0 {}
N 2240 0 2240 400 {}
N 2220 30 2220 60 {}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l5 sig_type=std_logic lab=ea_out}
T {clamp: lifts ea_out once cmp
passes it by a threshold} 2260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 300 0 0 {name=MSA w=6u l=2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2440 330 2440 400 {}
N 2440 300 2460 300 {}
N 2460 300 2460 400 {}
N 2360 300 2400 300 {}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l6 sig_type=std_logic lab=isense}
T {half the sense
current, three units
of MSD} 2480 300 0 0 0.2 0.2 {}
N 2440 -270 2440 270 {}
C {devices/lab_wire.sym} 2440 100 3 0 {name=l7 sig_type=std_logic lab=copy}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -300 0 0 {name=MAP w=4u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2440 -330 2440 -400 {}
N 2440 -300 2460 -300 {}
N 2460 -300 2460 -400 {}
N 2400 -300 2400 -240 {}
N 2400 -240 2440 -240 {}
N 2440 -240 2560 -240 {}
N 2560 -240 2560 -150 {}
N 2560 -150 2600 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -300 0 0 {name=MAC w=16u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -330 2640 -400 {}
N 2640 -300 2660 -300 {}
N 2660 -300 2660 -400 {}
N 2560 -300 2600 -300 {}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l8 sig_type=std_logic lab=lsp}
T {ceiling near the 20 mA
share, eight units of MLP} 2680 -370 0 0 0.2 0.2 {}
N 2640 -270 2640 -180 {}
C {devices/lab_wire.sym} 2640 -210 3 0 {name=l11 sig_type=std_logic lab=ceiling}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -150 0 0 {name=MAQ w=20u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -150 2700 -150 {}
N 2700 -150 2700 -400 {}
N 2640 -120 2640 -80 {}
C {devices/lab_pin.sym} 2640 -80 0 1 {name=l9 sig_type=std_logic lab=gate}
T {five times MAP, 2.5 times
the sense current to the
follower, 25 uA at 20 mA} 2720 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -300 0 0 {name=MSR w=8u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2980 -330 2980 -400 {}
N 2980 -300 3000 -300 {}
N 3000 -300 3000 -400 {}
N 2900 -300 2940 -300 {}
C {devices/lab_pin.sym} 2900 -300 0 0 {name=l12 sig_type=std_logic lab=sp}
T {four units of MSQ,
2/3 of the sense current} 3020 -370 0 0 0.2 0.2 {}
N 2980 -270 2980 270 {}
C {devices/lab_wire.sym} 2980 -100 3 0 {name=l13 sig_type=std_logic lab=fast}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 300 0 0 {name=MLR w=24u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2980 330 2980 400 {}
N 2980 300 3000 300 {}
N 3000 300 3000 400 {}
N 2900 300 2940 300 {}
C {devices/lab_pin.sym} 2900 300 0 0 {name=l14 sig_type=std_logic lab=ib_lim}
T {twelve units of MLD: fast
rises only above 1.5 times
the limit, never at a
steady limiting point} 2860 440 0 0 0.2 0.2 {}
N 2980 0 3080 0 {}
N 3080 0 3120 0 {}
N 3120 0 3120 70 {}
N 3080 0 3080 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 100 0 0 {name=MDR w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3120 130 3120 180 {}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l15 sig_type=std_logic lab=cmp}
N 3120 100 3160 100 {}
N 3160 100 3160 400 {}
T {diode into cmp, so the
excess charges CC fast} 3140 -60 0 0 0.2 0.2 {}
