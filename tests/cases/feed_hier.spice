* lna_core with two bias feeds, hierarchical
.param wfeed=1u

.subckt lna_core in e1 c1 c2 out vcc vcc1 vcc2 gnd iref1 iref2
xq1 c1 in e1 gnd npn13G2 Nx=4
xq2 c2 c1 gnd gnd npn13G2
+ Nx=2
xcout c2 out cap_cmim w=10u l=10u ; output coupling
* a kit resistor whose name starts like a feed, outside both feeds
xfeed_in2 vcc c1 gnd rppd w=2u l=4u
xfeed_in in vcc1 iref1 gnd bias_feed w = {wfeed}
xfeed_out out vcc2 iref2 gnd
+ bias_feed
xwire c1 c2 cparasitic c=2f
.ends lna_core

.subckt bias_feed rf vsup iref gnd params: w=1u
xrb rf n1 gnd rppd w={w} l=5u
xqm n1 n1 gnd gnd npn13G2 Nx=1
xdec n1 gnd cap_cmim w=5u l=5u
xw n1 gnd cparasitic c=2f
xmir n1 gnd mirror
* touches the feed's ports only
xrt vsup iref gnd rppd w=1u l=2u
.ends bias_feed

.subckt mirror a gnd
xre m gnd gnd rppd w=1u l=1u
xcm a m cparasitic c=1f
.ends mirror
