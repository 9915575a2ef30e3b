port VDD inout
port VSS inout
port VREF in
port SENSE in
port ib_ea in
port en_hv in
port en_hv_b in
port ea_out out
port vref_ss out

group {tail mirror}
device MT0    nmos  {ib_ea ib_ea VSS VSS} {w=2u l=2u ng=1} {diode for the 3 uA from the bias}
device MT1    nmos  {tail ib_ea VSS VSS} {w=8u l=2u ng=4} {tail 12 uA, four units of MT0}
device MT2    nmos  {ib_ea en_hv_b VSS VSS} {w=1u l=1u ng=1} {holds the tail off in shutdown}

group {input pair}
device M1     nmos  {diode SENSE tail VSS} {w=10u l=0.5u ng=2} {SENSE on the diode side, because the pass stage inverts}
device M2     nmos  {ea_out vref_ss tail VSS} {w=10u l=0.5u ng=2} {equal to M1, interleaved with it}

group {mirror load}
device M3     pmos  {diode diode VDD VDD} {w=0.8u l=1u ng=1} {narrow and long, so the diode node sits near ea_out over load and corner}
device M4     pmos  {ea_out diode VDD VDD} {w=0.8u l=1u ng=1} {equal to M3; 34 dB with the pair at 6 uA each}

group {soft start}
device MS1    nmos  {VREF en_hv ss_top VSS} {w=1u l=1u ng=1} {opens the reference path in shutdown, so VREF carries no current}
device RS1    rhigh {ss_top ss_mid} {w=0.5e-6 l=270u} {1.5 Mohm in two halves}
device RS2    rhigh {ss_mid vref_ss} {w=0.5e-6 l=270u} {second half}
device CS1    cmim  {vref_ss VSS} {w=80u l=80u} {about 10 pF, 15 us with RS1 and RS2}
device MS2    nmos  {vref_ss en_hv_b SENSE VSS} {w=1u l=1u ng=1} {holds vref_ss at SENSE in shutdown, so a restart ramps from the output there}
