* reference generator of the testbenches, fed from the chip's own supply and ground
* Each law is drawn from the diode of an hv PMOS mirror on vcc, so no pin is pushed above the
* supply. 800u/10u keeps each mirror within 0.3 % of its law at the pins at every corner, the
* least headroom being IREF2's 0.29 V at ss_cold.
.subckt references_stepped iref1 iref2 vcc vss scale step
.param law1={50u*((temper+273.15)/300.15)*(260/rsh_rppd)}
.param law2={50u*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd)}

* generator, scaled by v(scale)
* it draws nothing once its diode's gate falls to ground, as at the start of a ramp
bgen1 gate1 vss i=law1*v(scale, vss)*tanh(v(gate1, vss)/50m)
bgen2 gate2 vss i=law2*v(scale, vss)*tanh(v(gate2, vss)/50m)

* mirrors
xdiode1 gate1 gate1 vcc vcc sg13_hv_pmos w=800u l=10u ng=80
xout1 iref1 gate1 vcc vcc sg13_hv_pmos w=800u l=10u ng=80
xdiode2 gate2 gate2 vcc vcc sg13_hv_pmos w=800u l=10u ng=80
xout2 iref2 gate2 vcc vcc sg13_hv_pmos w=800u l=10u ng=80

* step of v(step) times the law straight into each pin
* The mirror's gate turns a 10 ns step into a 180 ns rise at tt, so the step bypasses it, and it
* fades out within about 0.1 V of the supply like the mirror.
bstep1 vcc iref1 i=law1*v(step, vss)*tanh(max(v(vcc, iref1), 0)/50m)
bstep2 vcc iref2 i=law2*v(step, vss)*tanh(max(v(vcc, iref2), 0)/50m)

* pin and bond pad
cpin1 iref1 vss 50f
cpin2 iref2 vss 50f
.ends references_stepped

.subckt references_scaled iref1 iref2 vcc vss scale
xstepped iref1 iref2 vcc vss scale vss references_stepped
.ends references_scaled

.subckt references iref1 iref2 vcc vss
vunit unit vss 1
xstepped iref1 iref2 vcc vss unit vss references_stepped
.ends references
