* flat extraction of lna_core, devices renumbered
.subckt lna_core in e1 c1 c2 out vcc vcc1 vcc2 gnd iref1 iref2
xq1 c1 in e1 gnd npn13G2 Nx=4
xq2 c2 c1 gnd gnd npn13G2 Nx=2
xc3 c2 out cap_cmim w=10u l=10u
xr4 in xfeed_in_n1 gnd rppd w=1u
+ l=5u
xq5 xfeed_in_n1 xfeed_in_n1 gnd gnd npn13G2 Nx=1
xc6 xfeed_in_n1 gnd cap_cmim w=5u l=5u
xr7 xfeed_in_xmir_m gnd gnd rppd w=1u l=1u
xr8 vcc1 iref1 gnd rppd w=1u l=2u
xr9 out xfeed_out_n1 gnd rppd w=1u l=5u
xc10 xfeed_out_n1 gnd cap_cmim w=5u l=5u
xr11 vcc2 iref2 gnd rppd w=1u l=2u
c12 xfeed_in_n1 gnd 1.2f
c13 xfeed_out_n1 c2 0.4f
c14 xfeed_in_xmir_m xfeed_in_n1 0.1f
.ends lna_core
