* flat netlist in the extractor's form, for the strap splitting tests
.subckt lna_core in c1 out vcc vss
X0 cas1 vss cap_cmim l=16u w=16u
X1 vcc cas1 vss rppd l=15.4u w=0.5u b=1
Xstage1_XQ2 c1 cas1 xstage1_mid vss npn13g2 nx=6
X2 cas1 vss cap_cmim l=16u w=16u
X3 xstage2_e3 vss vss rppd l=0.52u w=5u b=0
Xstage2_XQ3 out in xstage2_e3 vss npn13g2 nx=8
X4 in c1 cap_cmim l=11.9u w=11.9u
Cw0 cas1 vss 1.4e-14
Cw1 xstage2_e3 vss 2.4e-15
.ends lna_core
