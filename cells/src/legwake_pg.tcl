port VDD inout
port VSS inout
port VDDL inout
port VREF inout
port vref_ss in
port SENSE in
port en_hv in
port en_hv_b in
port ib_pg inout
port PG out

group {bias mirror}
device MN0    nmos  {ib_pg ib_pg VSS VSS} {w=4u l=4u ng=4} {bias diode, 1 uA in four 1 um fingers}
device MN1    nmos  {ib_pg en_hv_b VSS VSS} {w=1u l=1u ng=1} {holds the mirror off in shutdown}

group {SENSE against the tap}
device MA1    nmos  {da1 SENSE ta VSS} {w=8u l=4u ng=1} {input pair, 32 um2 each for offset}
device MA2    nmos  {oa1 tap ta VSS} {w=8u l=4u ng=1}
device MA3    pmos  {da1 da1 VDD VDD} {w=2u l=8u ng=1} {long load mirror, low gm against offset}
device MA4    pmos  {oa1 da1 VDD VDD} {w=2u l=8u ng=1}
device MA5    nmos  {ta ib_pg VSS VSS} {w=2u l=4u ng=2} {tail 0.5 uA}
device MA6    pmos  {oa2 oa1 VDD VDD} {w=2u l=8u ng=1} {copy of the load, 0.25 uA at balance}
device MA7    nmos  {oa2 ib_pg VSS VSS} {w=1u l=4u ng=1} {sink 0.25 uA}
device MA8    nmos  {oa1 en_hv_b VSS VSS} {w=1u l=1u ng=1} {reads as not good in shutdown and at release}

group {vref_ss against the rising tap}
device MB1    nmos  {db1 vref_ss tb VSS} {w=4u l=2u ng=1} {soft-start comparator, 0.25 uA tail}
device MB2    nmos  {ob1 tap_hi tb VSS} {w=4u l=2u ng=1}
device MB3    pmos  {db1 db1 VDD VDD} {w=1u l=8u ng=1}
device MB4    pmos  {ob1 db1 VDD VDD} {w=1u l=8u ng=1}
device MB5    nmos  {tb ib_pg VSS VSS} {w=1u l=4u ng=1}
device MB6    pmos  {ob2 ob1 VDD VDD} {w=2u l=8u ng=1} {twice the load, 0.25 uA at balance}
device MB7    nmos  {ob2 ib_pg VSS VSS} {w=1u l=4u ng=1}
device MB8    nmos  {ob1 en_hv_b VSS VSS} {w=1u l=1u ng=1}

group {switched divider on VREF}
device MD1    nmos  {VREF en_hv dtop VSS} {w=2u l=1u ng=1} {series switch, opens the divider in shutdown}
device R1     rhigh {dtop tap_hi} {w=0.5e-6 l=51u} {8 % above the rising tap}
device R2     rhigh {tap_hi tap_lo} {w=0.5e-6 l=39u} {7 % between the taps}
device R3     rhigh {tap_lo d1} {w=0.5e-6 l=132.25u} {85 % below, 2 Mohm in all for 1 uA at fast_hot}
device R4     rhigh {d1 d2} {w=0.5e-6 l=132.25u}
device R5     rhigh {d2 d3} {w=0.5e-6 l=132.25u}
device R6     rhigh {d3 VSS} {w=0.5e-6 l=132.25u}

group {hysteresis taps}
device MT1    nmos  {tap_hi good_b tap VSS} {w=1u l=1u ng=1} {rising tap while PG is low}
device MT2    nmos  {tap_lo good tap VSS} {w=1u l=1u ng=1} {falling tap while PG is high}

group {good when both comparators agree}
device ML1    pmos  {n1 en_hv_b VDD VDD} {w=2u l=0.5u ng=1} {three-input NOR}
device ML2    pmos  {n2 ob2 n1 VDD} {w=2u l=0.5u ng=1}
device ML3    pmos  {good oa2 n2 VDD} {w=2u l=0.5u ng=1}
device ML4    nmos  {good oa2 VSS VSS} {w=1u l=0.6u ng=1} {L 0.6 um: HV NMOS gates rated for the full rail}
device ML5    nmos  {good ob2 VSS VSS} {w=1u l=0.6u ng=1}
device ML6    nmos  {good en_hv_b VSS VSS} {w=1u l=0.6u ng=1}
device ML7    pmos  {good_b good VDD VDD} {w=2u l=0.5u ng=1}
device ML8    nmos  {good_b good VSS VSS} {w=1u l=0.6u ng=1}
device ML9    pmos  {PG good_b VDDL VDDL} {w=4u l=0.5u ng=1} {output inverter on VDDL}
device ML10   nmos  {PG good_b VSS VSS} {w=2u l=0.6u ng=1}
