v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -90 60 -90 60 90 -60 90 -60 -90 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
L 4 -60 -70 -80 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
T {VDD} -55 -76 0 0 0.15 0.15 {}
L 4 -60 -50 -80 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
T {VSS} -55 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ea_out dir=inout}
T {ea_out} -55 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ib_buf dir=inout}
T {ib_buf} -55 -16 0 0 0.15 0.15 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ib_lim dir=in}
T {ib_lim} -55 4 0 0 0.15 0.15 {}
L 4 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=isense dir=in}
T {isense} -55 24 0 0 0.15 0.15 {}
L 4 -60 50 -80 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=en_hv dir=in}
T {en_hv} -55 44 0 0 0.15 0.15 {}
L 4 -60 70 -80 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=en_hv_b dir=in}
T {en_hv_b} -55 64 0 0 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=gate dir=out}
T {gate} 55 -76 0 1 0.15 0.15 {}
