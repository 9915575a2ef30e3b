port VDD inout
port VSS inout
port VDDL inout
port EN in
port en_hv out
port en_hv_b out
port ea_out out
port gate out

group {level shifter}
device MN1    nmos  {shift EN VSS VSS} {w=2u l=0.5u ng=1} {gate sees VDDL only, so short L is safe}
device MP1    pmos  {shift VDDL VDD VDD} {w=0.5u l=300u ng=1} {load gated by VDDL: 50 nA running, and it grows when VDDL is lost}
device CP1    cmim  {VDD shift} {w=3u l=3u} {about 14 fF: shift follows a rising VDD, so power-up lands in shutdown}
device MPK    pmos  {shift run VDD VDD} {w=0.5u l=20u ng=1} {keeper, on in shutdown only}
device MNK    nmos  {EN VDDL VSS VSS} {w=0.5u l=100u ng=1} {weak pull-down: a floating EN falls to shutdown, under 0.5 uA from the EN driver}

group {enable buffers}
device MI1P   pmos  {run shift VDD VDD} {w=0.5u l=0.5u ng=1} {small gate load on the weak shift node}
device MI1N   nmos  {run shift VSS VSS} {w=1u l=0.6u ng=1} {L 0.6 um for a full-rail gate; trips near VDD/2}
device MI2P   pmos  {en_hv_b run VDD VDD} {w=4u l=0.5u ng=1} {drives 60 fF of wire and the block gates}
device MI2N   nmos  {en_hv_b run VSS VSS} {w=2u l=0.6u ng=1} {half the PMOS width for equal edges}
device MI3P   pmos  {en_hv en_hv_b VDD VDD} {w=4u l=0.5u ng=1} {drives 60 fF of wire and the pull-up gates}
device MI3N   nmos  {en_hv en_hv_b VSS VSS} {w=2u l=0.6u ng=1} {half the PMOS width for equal edges}

group {shutdown pull-ups}
device MPEA   pmos  {ea_out en_hv VDD VDD} {w=1u l=0.5u ng=1} {holds ea_out at VDD in shutdown; the amplifier is off by then}
device MPG    pmos  {gate en_hv VDD VDD} {w=8u l=0.5u ng=2} {10 pF up in well under 1 us}
