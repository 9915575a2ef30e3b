port VDD inout
port VSS inout
port ea_out in
port ib_buf inout
port en_hv in
port gate out

group {current source}
device MB0    pmos  {ib_buf ib_buf VDD VDD} {w=2u l=1u ng=1} {diode for the 3 uA that the bias sinks}
device MB1    pmos  {gate ib_buf VDD VDD} {w=20u l=1u ng=10} {30 uA, ten units of MB0}
device MB2    pmos  {ib_buf en_hv VDD VDD} {w=1u l=1u ng=1} {turns the source off in shutdown}

group {follower}
device MF1    pmos  {VSS ea_out gate gate} {w=20u l=0.5u ng=4} {body on source, so the level shift holds with gate voltage}
