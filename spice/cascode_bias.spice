.subckt cascode_bias vcc vss cas1 cas2 off1 off2

* input stage cascode base, cut at the top in power-down
xmcut1 top1 off1 vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4
xrupper1 top1 cas1 vss rppd w=0.5u l=15.4u b=1
xrlower1 cas1 stack1 vss rppd w=0.5u l=15.4u b=2
xqupper1 stack1 stack1 middle1 vss npn13G2 Nx=1
xqlower1 middle1 middle1 vss vss npn13G2 Nx=1
xcbase1a cas1 vss cap_cmim w=16u l=16u
xcbase1b cas1 vss cap_cmim w=16u l=16u
xcbase1c cas1 vss cap_cmim w=16u l=16u
xcbase1d cas1 vss cap_cmim w=16u l=16u

* output stage cascode base
xmcut2 top2 off2 vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4
xrupper2 top2 cas2 vss rppd w=0.5u l=15.4u b=1
xrlower2 cas2 stack2 vss rppd w=0.5u l=15.4u b=2
xqupper2 stack2 stack2 middle2 vss npn13G2 Nx=1
xqlower2 middle2 middle2 vss vss npn13G2 Nx=1
xcbase2a cas2 vss cap_cmim w=16u l=16u
xcbase2b cas2 vss cap_cmim w=16u l=16u
xcbase2c cas2 vss cap_cmim w=16u l=16u
xcbase2d cas2 vss cap_cmim w=16u l=16u
.ends cascode_bias
