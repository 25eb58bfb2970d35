.subckt control en vcc vss clamp bias busy1 busy2 off1 off2 on1 on2 head1 head2

* an open en reads low, at under 1 uA when driven high
XMP1 en vcc p1 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP2 p1 vcc p2 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP3 p2 vcc p3 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP4 p3 vcc p4 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP5 p4 vcc p5 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP6 p5 vcc p6 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP7 p6 vcc p7 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP8 p7 vcc p8 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP9 p8 vcc p9 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP10 p9 vcc p10 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP11 p10 vcc p11 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMP12 p11 vcc vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* input buffer
XMBN1 enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMBP1 enb en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMBN2 enp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMBP2 enp enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* feed clamps, released with en once the charge bias runs, and applied once the input stage, the
* last, is off
* The feeds look for their references as soon as the clamp lets go, against a copy of the charge
* bias, so the clamp holds until that copy can hold a pin with no reference low.
XMCP1 cl1 enp vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMCP3 cl1 arm vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMCP2 clamp on1 cl1 vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMCN1 clamp enp cl2 vss sg13_hv_nmos w=2u l=0.45u ng=1
XMCN3 cl2 arm vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMCN2 clamp on1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* charge bias up, about a tenth of its current against the weak pull-up
XMGU armb vss vcc vcc sg13_hv_pmos w=0.3u l=10u ng=1
XMGD armb bias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMGN arm armb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMGP arm armb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* charge bias while en is high, Delta-Vbe over an rppd like IREF1, so that the hand-over threshold
* follows the reference over temperature and sheet resistance
* the cell keeps running once the feeds are ready, so that none of its npn13G2 sits at zero
* current, where the kit's model can stall the solver
XMSS vp enb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMSA na pg vp vcc sg13_hv_pmos w=16u l=2u ng=2
XMSB pg pg vp vcc sg13_hv_pmos w=16u l=2u ng=2
* the wide unit's collector sits a gate voltage below two more, so that it keeps out of saturation
* at the low supply and under 1.5 V at the high one
XMSN pg casc nc vss sg13_hv_nmos w=4u l=2u ng=1
XMSK casc pg vp vcc sg13_hv_pmos w=4u l=2u ng=1
XMK1 casc casc mid vss sg13_hv_nmos w=4u l=2u ng=1
XMK2 mid mid vss vss sg13_hv_nmos w=4u l=2u ng=1
XQSA na na vss vss npn13G2 Nx=1
XQSB nc na ne vss npn13G2 Nx=8
XRS ne vss vss rppd w=1u l={(2690 - 70)*(1e-6 + 12e-9)/260}
* start-up leak, 2 % of the cell current
XMST1 pg enp st vss sg13_hv_nmos w=0.3u l=10u ng=1
XMST2 st enp vss vss sg13_hv_nmos w=0.3u l=10u ng=1
* start-up kick until the bias is up, because the feeds now wait for it and the leak alone took
* 90 ns at tt and 155 ns at ss_hot
XMSU pg armb su vss sg13_hv_nmos w=1u l=2u ng=1
XMSV su enp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMSC bias pg vp vcc sg13_hv_pmos w=16u l=2u ng=2
XMSD bias bias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMSO bias enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* input stage: on once en is high, its feed is no longer busy and the output stage is on
* at entry, the input stage follows the output stage, because the fall of c1 pulls the base of Q3
* down through the interstage capacitor and would leave Q4 holding the supply with Q3 off
XMAP1 a1 enb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMAP2 a2 busy1 a1 vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMAP5 on1 off2 a2 vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMAN1 on1 enb vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XMAN2 on1 busy1 vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XMAN5 on1 off2 vss vss sg13_hv_nmos w=0.3u l=4u ng=1
* about 10 ns against the weak pull-downs
XCA1 on1 vss cap_cmim w=11.5u l=11.5u
XMAN3 off1 on1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMAP3 off1 on1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
* the header opens at once but closes over tens of ns, behind the cascode base. At 5 um the
* extracted core's header closed in 13 ns at ff_cold and left Q2 at 1.66 V
XMAN4 head1 on1 vss vss sg13_hv_nmos w=0.3u l=15u ng=1
XMAP4 head1 on1 vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1

* output stage
XMDP1 d1 enb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMDP2 on2 busy2 d1 vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMDN1 on2 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMDN2 on2 busy2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMDN3 off2 on2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMDP3 off2 on2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMDN4 head2 on2 vss vss sg13_hv_nmos w=0.3u l=15u ng=1
XMDP4 head2 on2 vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1
.ends control
