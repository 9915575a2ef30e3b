v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias core, 1:4 with rppd degeneration} -120 -900 0 0 0.3 0.3 {}
T {start-up} 560 -900 0 0 0.3 0.3 {}
T {shutdown clamps} 1120 -900 0 0 0.3 0.3 {}
T {outputs} 1520 -900 0 0 0.3 0.3 {}
T {ib_lim: VREF forced across rppd} 2340 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -500 0 0 {name=p3 lab=en_hv}
C {devices/ipin.sym} -500 -440 0 0 {name=p4 lab=en_hv_b}
C {devices/ipin.sym} 2280 -150 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} 1660 -640 0 0 {name=p6 lab=ib_ea}
C {devices/opin.sym} 1920 -640 0 0 {name=p7 lab=ib_pg}
C {devices/opin.sym} 1660 -340 0 0 {name=p8 lab=ib_buf}
C {devices/opin.sym} 3460 -600 0 0 {name=p9 lab=ib_lim}
N -500 -800 3500 -800 {}
N -500 400 3500 400 {}
N -20 -380 2150 -380 {}
C {devices/lab_wire.sym} 1900 -380 0 0 {name=l1 sig_type=std_logic lab=nbias}
N 260 -600 1800 -600 {}
C {devices/lab_wire.sym} 1000 -600 0 0 {name=l2 sig_type=std_logic lab=pbias}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 1 {name=MP1 w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 -730 -20 -800 {}
N -20 -700 -40 -700 {}
N -40 -700 -40 -760 {}
N -40 -760 -20 -760 {}
N -20 -670 -20 -310 {}
T {matches MP2 and
the ib_ea mirror} -290 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -700 0 0 {name=MP2 w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 -730 260 -800 {}
N 260 -700 280 -700 {}
N 280 -700 280 -760 {}
N 280 -760 260 -760 {}
N 20 -700 220 -700 {}
N 120 -700 120 -640 {}
N 120 -640 260 -640 {}
N 260 -670 260 -310 {}
T {PMOS diode
of the core} 300 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 1 {name=MN1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -20 -250 -20 400 {}
N -20 -280 -40 -280 {}
N -40 -280 -40 -220 {}
N -40 -220 -20 -220 {}
T {unit NMOS diode,
long for the
ib_buf mirror} -290 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -280 0 0 {name=MN2 w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -280 220 -280 {}
N 120 -280 120 -380 {}
N 260 -280 300 -280 {}
N 300 -280 300 400 {}
N 260 -250 260 -150 {}
C {devices/lab_wire.sym} 260 -200 3 0 {name=l3 sig_type=std_logic lab=degen}
T {four units
of MN1} 320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 260 -90 260 400 {}
T {sets 3 uA,
about 30 kohm} 320 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=MPS w=0.5u l=200u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 820 -730 820 -800 {}
N 820 -700 860 -700 {}
N 860 -700 860 -800 {}
N 820 -670 820 -310 {}
T {weak pull-up, 0.2 uA when running
and in shutdown. Its gate and source
never switch, because a long channel
switched at an edge pumped start
0.9 V below ground} 880 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 2 0 {name=CS w=8.2e-6 l=8.2e-6 model=cap_cmim spiceprefix=X m=1}
N 900 -370 900 -340 {}
N 900 -430 900 -800 {}
T {100 fF takes the charge
of MNSD's edge} 920 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=MNK w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -280 780 -380 {}
N 820 -250 820 400 {}
N 820 -280 840 -280 {}
N 840 -280 840 -220 {}
N 840 -220 820 -220 {}
N 820 -340 960 -340 {}
C {devices/lab_wire.sym} 900 -340 0 0 {name=l7 sig_type=std_logic lab=start}
T {holds start low
once nbias is up} 660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -480 0 1 {name=MNS w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -510 580 -600 {}
N 580 -450 580 -380 {}
N 620 -480 640 -480 {}
N 640 -480 640 -420 {}
N 640 -420 820 -420 {}
N 580 -480 560 -480 {}
N 560 -480 560 400 {}
T {kicks current into
MN1 from the
PMOS diode} 380 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -280 0 1 {name=MNSD w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l8 sig_type=std_logic lab=en_hv_b}
N 960 -340 960 -310 {}
N 960 -250 960 400 {}
N 960 -280 940 -280 {}
N 940 -280 940 -220 {}
N 940 -220 960 -220 {}
T {clears start
in shutdown} 980 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -700 0 0 {name=MPEN w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -700 0 0 {name=l9 sig_type=std_logic lab=en_hv}
N 1180 -730 1180 -800 {}
N 1180 -700 1200 -700 {}
N 1200 -700 1200 -760 {}
N 1200 -760 1180 -760 {}
N 1180 -670 1180 -600 {}
T {PMOS gates
to VDD} 1220 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -280 0 0 {name=MNEN w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l10 sig_type=std_logic lab=en_hv_b}
N 1180 -310 1180 -380 {}
N 1180 -250 1180 400 {}
N 1180 -280 1200 -280 {}
N 1200 -280 1200 -220 {}
N 1200 -220 1180 -220 {}
T {NMOS gates
to VSS} 1220 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -700 0 0 {name=MPEA w=6u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 -700 1540 -600 {}
N 1580 -730 1580 -800 {}
N 1580 -700 1600 -700 {}
N 1600 -700 1600 -760 {}
N 1600 -760 1580 -760 {}
N 1580 -670 1580 -640 {}
N 1580 -640 1660 -640 {}
T {3 uA,
same as MP1} 1620 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -700 0 0 {name=MPPG w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 -700 1800 -600 {}
N 1840 -730 1840 -800 {}
N 1840 -700 1860 -700 {}
N 1860 -700 1860 -760 {}
N 1860 -760 1840 -760 {}
N 1840 -670 1840 -640 {}
N 1840 -640 1920 -640 {}
T {1 uA, one
finger of MP1} 1880 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -280 0 0 {name=MNBUF w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1540 -280 1540 -380 {}
N 1580 -310 1580 -340 {}
N 1580 -340 1660 -340 {}
N 1580 -250 1580 400 {}
N 1580 -280 1600 -280 {}
N 1600 -280 1600 -220 {}
N 1600 -220 1580 -220 {}
T {3 uA sink,
same as MN1} 1620 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 1 {name=MLC w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2380 -730 2380 -800 {}
N 2380 -700 2360 -700 {}
N 2360 -700 2360 -760 {}
N 2360 -760 2380 -760 {}
N 2380 -670 2380 -180 {}
C {devices/lab_wire.sym} 2380 -400 3 0 {name=l11 sig_type=std_logic lab=ld}
T {mirror load} 2220 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -700 0 0 {name=MLD w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 -730 2680 -800 {}
N 2680 -700 2700 -700 {}
N 2700 -700 2700 -760 {}
N 2700 -760 2680 -760 {}
N 2420 -700 2640 -700 {}
N 2530 -700 2530 -640 {}
N 2530 -640 2380 -640 {}
N 2680 -670 2680 -180 {}
C {devices/lab_wire.sym} 2680 -300 3 0 {name=l12 sig_type=std_logic lab=lo}
T {equal to MLC} 2720 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -150 0 0 {name=MLA w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 -150 2340 -150 {}
N 2380 -120 2380 30 {}
N 2380 -150 2420 -150 {}
N 2420 -150 2420 400 {}
T {VREF on the
diode side} 2220 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -150 0 1 {name=MLB w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2680 -120 2680 -80 {}
N 2680 -80 2380 -80 {}
C {devices/lab_wire.sym} 2530 -80 0 0 {name=l13 sig_type=std_logic lab=lt}
N 2680 -150 2660 -150 {}
N 2660 -150 2660 400 {}
N 2720 -150 2740 -150 {}
N 2740 -150 2740 -60 {}
N 2740 -60 3100 -60 {}
C {devices/lab_wire.sym} 2880 -60 0 0 {name=l14 sig_type=std_logic lab=rlim}
T {resistor top on the
output side, so the
loop is negative} 2480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 60 0 0 {name=MLT w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2150 -380 2150 60 {}
N 2150 60 2340 60 {}
N 2380 90 2380 400 {}
N 2380 60 2400 60 {}
N 2400 60 2400 120 {}
N 2400 120 2380 120 {}
T {tail, 1.5 uA,
half of MN1} 2440 70 0 0 0.2 0.2 {}
N 2680 -450 3060 -450 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -330 0 0 {name=MLS w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -330 0 0 {name=l15 sig_type=std_logic lab=en_hv_b}
N 2820 -360 2820 -450 {}
N 2820 -300 2820 400 {}
N 2820 -330 2840 -330 {}
N 2840 -330 2840 -270 {}
N 2840 -270 2820 -270 {}
T {holds the follower
off in shutdown} 2720 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 -330 0 0 {name=CL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 2920 -360 2920 -450 {}
N 2920 -300 2920 400 {}
T {0.15 pF dominant pole, small
so that ib_lim is up with ib_ea
at a restart} 2880 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -150 0 0 {name=MLF w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3060 -450 3060 -150 {}
N 3100 -670 3100 -180 {}
C {devices/lab_wire.sym} 3100 -400 3 0 {name=l16 sig_type=std_logic lab=lp}
N 3100 -120 3100 -30 {}
N 3100 -150 3140 -150 {}
N 3140 -150 3140 400 {}
T {follower onto
the resistor} 3160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 0 0 0 {name=RL1 w=0.5e-6 l=202e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 30 3100 90 {}
C {devices/lab_wire.sym} 3100 60 3 0 {name=l17 sig_type=std_logic lab=rmid}
T {210 kohm in two halves, 5.8 uA.
rppd for its small corner
spread and +170 ppm/K} 3160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 120 0 0 {name=RL2 w=0.5e-6 l=202e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 150 3100 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -700 0 1 {name=MLP w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3100 -730 3100 -800 {}
N 3100 -700 3080 -700 {}
N 3080 -700 3080 -760 {}
N 3080 -760 3100 -760 {}
N 3140 -700 3340 -700 {}
N 3240 -700 3240 -640 {}
N 3240 -640 3100 -640 {}
T {diode, 6 uA} 3150 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -700 0 0 {name=MLO w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 -730 3380 -800 {}
N 3380 -700 3400 -700 {}
N 3400 -700 3400 -760 {}
N 3400 -760 3380 -760 {}
N 3380 -670 3380 -600 {}
N 3380 -600 3460 -600 {}
T {3 uA out,
half of MLP} 3420 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -700 0 0 {name=MLE w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -700 0 0 {name=l18 sig_type=std_logic lab=en_hv}
N 2980 -730 2980 -800 {}
N 2980 -700 3000 -700 {}
N 3000 -700 3000 -760 {}
N 3000 -760 2980 -760 {}
N 2980 -670 2980 -600 {}
N 2980 -600 3100 -600 {}
T {mirror off
in shutdown} 2860 -660 0 0 0.2 0.2 {}
