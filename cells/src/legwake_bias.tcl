port VDD inout
port VSS inout
port en_hv in
port en_hv_b in
port ib_ea out
port ib_pg out
port ib_buf out

group {beta multiplier, 1:4 with rppd degeneration}
device MP1    pmos  {nbias pbias VDD VDD} {w=6u l=2u ng=3} {matches MP2 and the ib_ea mirror}
device MP2    pmos  {pbias pbias VDD VDD} {w=6u l=2u ng=3} {PMOS diode of the core}
device MN1    nmos  {nbias nbias VSS VSS} {w=8u l=4u ng=1} {unit NMOS diode, long for the ib_buf mirror}
device MN2    nmos  {pbias nbias degen VSS} {w=32u l=4u ng=4} {four units of MN1}
device R1     rppd  {degen VSS} {w=0.5e-6 l=60e-6} {sets 3 uA, about 30 kohm}

group {start-up}
device MPS    pmos  {start en_hv_b VDD VDD} {w=0.5u l=200u ng=1} {weak pull-up, 0.2 uA once running}
device MNK    nmos  {start nbias VSS VSS} {w=2u l=1u ng=1} {holds start low once nbias is up}
device MNS    nmos  {pbias start nbias VSS} {w=1u l=1u ng=1} {kicks current into MN1 from the PMOS diode}
device MNSD   nmos  {start en_hv_b VSS VSS} {w=1u l=1u ng=1} {clears start in shutdown}

group {shutdown clamps}
device MPEN   pmos  {pbias en_hv VDD VDD} {w=1u l=1u ng=1} {PMOS gates to VDD}
device MNEN   nmos  {nbias en_hv_b VSS VSS} {w=1u l=1u ng=1} {NMOS gates to VSS}

group {outputs}
device MPEA   pmos  {ib_ea pbias VDD VDD} {w=6u l=2u ng=3} {3 uA, same as MP1}
device MPPG   pmos  {ib_pg pbias VDD VDD} {w=2u l=2u ng=1} {1 uA, one finger of MP1}
device MNBUF  nmos  {ib_buf nbias VSS VSS} {w=8u l=4u ng=1} {3 uA sink, same as MN1}
