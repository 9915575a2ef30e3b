port VDD inout
port VSS inout
port gate in
port VOUT out

group {pass device}
device MP1    pmos  {VOUT gate VDD VDD} {w=4000u l=0.5u ng=200} {0.38 uA off at fast_hot, 20 mA at 1.0 V gate drive at slow and 125 C}

group {bleed}
device RB1    rhigh {VOUT VSS} {w=1e-6 l=176u} {about 240 kohm, 5 uA at 1.2 V}
