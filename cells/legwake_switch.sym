v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
L 4 -60 -30 -80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -55 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {VSS} -55 -16 0 0 0.15 0.15 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDDL dir=inout}
T {VDDL} -55 4 0 0 0.15 0.15 {}
L 4 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=EN dir=in}
T {EN} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=en_hv dir=out}
T {en_hv} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=en_hv_b dir=out}
T {en_hv_b} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=ea_out dir=out}
T {ea_out} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=gate dir=out}
T {gate} 55 24 0 1 0.15 0.15 {}
