.include input_stage.spice
.include output_stage.spice
.include bias_feed.spice
.include cascode_bias.spice
.include control.spice

.subckt lna_core in e1 c1 c2 out vcc vcc1 vcc2 vss iref1 iref2 en

xcontrol en vcc vss clamp bias busy_in busy_out off1 off2 on1 on2 head1 head2 control

* input stage
* 3 pF leaves under 2 ohm at 28 GHz for Lg to absorb
XCin in b1 cap_cmim w=45.1u l=45.1u
xfeed_in iref1 b1 vcc vss clamp bias off1 on1 busy_in bias_feed
xstage1 b1 e1 c1 cas1 vss input_stage

* interstage
* 270 ohm spreads the first stage over the band
XRload1 c1 vcc1 vss rppd w=1u l=0.79u
* 92 fF taps the first tank lightly, so the first stage keeps its gain
XCis c1 b3 cap_cmim w=7.8u l=7.8u
* rdeg is 54 times the 51 ohm of Q3 plus 2646 ohm for the replica's Delta-Vbe at 54:1. IREF2 is
* 85 % constant over temperature while the Delta-Vbe part stays PTAT, so Q3's current falls by
* about 11 % from -40 to 125 C, where a PTAT reference would almost double it
* the drop on rdeg lifts the follower's emitter, so its collector rppd stays near 20 kohm to keep
* it out of saturation at ss_hot. 24 kohm holds its Vce under 1.5 V at ff_hot while fb dips
* below its final value after the hand-over, with the follower at half its current
xfeed_out iref2 b3 vcc vss clamp bias off2 on2 busy_out bias_feed n=54 rb=5k rdeg=5400 cc=24p rc=24k sense=2.3 lead=1.5u

* output stage and series arm of the output match
xstage2 b3 c2 cas2 vss output_stage
* 140 ohm in parallel with Lc2 sets the output level for the compression point
XRload2 c2 vcc2 vss rppd w=2u l=0.83u
XCout c2 out cap_cmim w=8.9u l=8.9u
* 2 kohm to ground gives the output pad a DC level and some loss below the band, where mu would otherwise sit at 1
XRout out vss vss rppd w=0.5u l=3.65u

xcascode vcc vss cas1 cas2 off1 off2 cascode_bias

* coil bypasses, fed from the pad through headers of about 10 ohm each so that the two returns
* share no impedance
XMhead1 vcc1 head1 vcc vcc sg13_hv_pmos w=700u l=0.45u ng=70
XMhead2 vcc2 head2 vcc vcc sg13_hv_pmos w=700u l=0.45u ng=70
* with a header open, the stage's collectors go to ground
XMdrain1 vcc1 off1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMdrain2 vcc2 off2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XCb1a vcc1 vss cap_cmim w=58u l=58u
XCb2a vcc2 vss cap_cmim w=58u l=58u

* pad decoupling, 20 pF damped near sqrt(1 nH / 20 pF) against the bond wire
XRdamp vcc damp vss rppd w=30u l=0.54u
XCda damp vss cap_cmim w=58u l=58u
XCdb damp vss cap_cmim w=58u l=58u
XCdc damp vss cap_cmim w=58u l=58u
XCdd damp vss cap_cmim w=58u l=58u
.ends lna_core
