* flat core with the nets of an extracted lna_core
.subckt lna_core in e1 c1 c2 out vcc vcc1 vcc2 vss iref1 iref2 en
xq1 xstage1_mid b1 e1 vss npn13G2 Nx=10
xq2 c1 cas1 xstage1_mid vss npn13G2 Nx=6
xq3 xstage2_mid b3 xstage2_e3 vss npn13G2 Nx=8
xq4 c2 cas2 xstage2_mid vss npn13G2 Nx=8
xr1 c1 vcc1 vss rppd w=1u l=0.79u
xr2 vcc2 c2 vss rppd w=2u l=0.83u
xr3 xstage2_e3 vss vss rppd w=5u l=0.715u
xr4 xfeed_in_flt b1 vss rppd w=0.5u l=15u
xm1 xfeed_in_fb xfeed_in_enb vss vss sg13_hv_nmos w=1u l=0.5u
xr5 xfeed_out_flt b3 vss rppd w=0.5u l=9u
xr6 vcc cas1 vss rppd w=0.5u l=15u
.ends lna_core
