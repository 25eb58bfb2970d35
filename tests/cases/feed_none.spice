* lna_core without bias feeds
.subckt lna_core in e1 c1 c2 out vcc vcc1 vcc2 gnd iref1 iref2
xq1 c1 in e1 gnd npn13G2 Nx=4
xq2 c2 c1 gnd gnd npn13G2 Nx=2
xcout c2 out cap_cmim w=10u l=10u
xfeed_in2 vcc c1 gnd rppd w=2u l=4u
.ends lna_core
