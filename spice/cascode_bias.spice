.subckt cascode_bias vcc vss cas1 cas2

* input stage cascode base
xrupper1 vcc cas1 vss rppd w=0.5u l=15.4u b=1
xrlower1 cas1 stack1 vss rppd w=0.5u l=15.4u b=2
xqupper1 stack1 stack1 middle1 vss npn13G2 Nx=1
xqlower1 middle1 middle1 vss vss npn13G2 Nx=1
xcbase1a cas1 vss cap_cmim w=16u l=16u
xcbase1b cas1 vss cap_cmim w=16u l=16u
xcbase1c cas1 vss cap_cmim w=16u l=16u
xcbase1d cas1 vss cap_cmim w=16u l=16u

* output stage cascode base
xrupper2 vcc cas2 vss rppd w=0.5u l=15.4u b=1
xrlower2 cas2 stack2 vss rppd w=0.5u l=15.4u b=2
xqupper2 stack2 stack2 middle2 vss npn13G2 Nx=1
xqlower2 middle2 middle2 vss vss npn13G2 Nx=1
xcbase2a cas2 vss cap_cmim w=16u l=16u
xcbase2b cas2 vss cap_cmim w=16u l=16u
xcbase2c cas2 vss cap_cmim w=16u l=16u
xcbase2d cas2 vss cap_cmim w=16u l=16u
.ends cascode_bias
