bias feed loop gain by current injection at the follower base
.include spice/bias_feed.spice
.include benches/references.spice

vcc vcc 0 {vdd}
vcin cin 0 1.3
vcout cout 0 1.3

* references
xreferences irefin irefout vcc 0 references

* switches in their on state and the charge paths unbiased, as once the feeds have handed over
vclamp clamp 0 0
vbias bias 0 0
voff off 0 0
von on 0 {vdd}

* input stage
xin irefin rfin vcc 0 clamp bias off on busy_in bias_feed
xqina cin rfin ein 0 npn13G2 Nx=5
xqinb cin rfin ein 0 npn13G2 Nx=5
lein ein ecoil 40p
rein ecoil 0 0.6

* output stage, with the degeneration and the feed sizes of lna_core
xout irefout rfout vcc 0 clamp bias off on busy_out bias_feed n=54 rb=5k rdeg=5400 cc=24p rc=20k sense=2.5
xqout cout rfout eout 0 npn13G2 Nx=8
xreout eout 0 0 rppd w=5u l=0.715u

* test currents into fb
* The replica collector is a near-ideal current source, so the ratio of its
* current to the rest of the injected current is the loop gain itself.
iin 0 xin.fb dc 0 ac 1
iout 0 xout.fb dc 0 ac 1

.control
op
let replica_in = @q.xin.xqr1.qnpn13g2[ic] + @q.xin.xqr2.qnpn13g2[ic] + @q.xin.xqr3.qnpn13g2[ic] + @q.xin.xqr4.qnpn13g2[ic]
let replica_in = replica_in + @q.xin.xqr5.qnpn13g2[ic] + @q.xin.xqr6.qnpn13g2[ic] + @q.xin.xqr7.qnpn13g2[ic] + @q.xin.xqr8.qnpn13g2[ic]
let replica_out = @q.xout.xqr1.qnpn13g2[ic] + @q.xout.xqr2.qnpn13g2[ic] + @q.xout.xqr3.qnpn13g2[ic] + @q.xout.xqr4.qnpn13g2[ic]
let replica_out = replica_out + @q.xout.xqr5.qnpn13g2[ic] + @q.xout.xqr6.qnpn13g2[ic] + @q.xout.xqr7.qnpn13g2[ic] + @q.xout.xqr8.qnpn13g2[ic]
let rdin = (v(xin.fb) - v(xin.rcol))/replica_in
let rdout = (v(xout.fb) - v(xout.rcol))/replica_out

ac dec 40 10k 1g
let returned_in = (v(xin.fb) - v(xin.rcol))/op1.rdin
let returned_out = (v(xout.fb) - v(xout.rcol))/op1.rdout
let loop_in = returned_in/(1 - returned_in)
let loop_out = returned_out/(1 - returned_out)
let gain_in = db(loop_in)
let gain_out = db(loop_out)
let phase_in = 180*cph(loop_in)/pi
let phase_out = 180*cph(loop_out)/pi
meas ac fu_in when gain_in=0
meas ac phase_fu_in find phase_in when gain_in=0
meas ac fu_out when gain_out=0
meas ac phase_fu_out find phase_out when gain_out=0
meas ac gain_100k_in find gain_in at=100k
meas ac gain_100k_out find gain_out at=100k

let fu_in_mhz = fu_in/1e6
let fu_out_mhz = fu_out/1e6
let pm_in = 180 + phase_fu_in
let pm_out = 180 + phase_fu_out
echo "loop_100k_in_db = $&gain_100k_in"
echo "fu_in_mhz = $&fu_in_mhz"
echo "pm_in_deg = $&pm_in"
echo "loop_100k_out_db = $&gain_100k_out"
echo "fu_out_mhz = $&fu_out_mhz"
echo "pm_out_deg = $&pm_out"
.endc
.end
