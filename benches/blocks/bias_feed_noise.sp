bias feed noise current into the RF bases
.include spice/bias_feed.spice
.include benches/references.spice

vcc vcc 0 dc {vdd} ac 0
vcin cin 0 1.3
vcout cout 0 1.3
btemp kelvin 0 v = temper + 273.15

* references
xreferences irefin irefout vcc 0 references

* switches in their on state and the charge paths unbiased, as once the feeds have handed over
vclamp clamp 0 0
vbias bias 0 0
voff off 0 0
von on 0 {vdd}

* feeds with their RF devices held through chokes, each rf port shorted for AC
xin irefin rfin vcc 0 clamp bias off on busy_in bias_feed
lbin rfin bin 1
xqina cin bin ein 0 npn13G2 Nx=5
xqinb cin bin ein 0 npn13G2 Nx=5
lein ein ecoil 40p
rein ecoil 0 0.6
cshortin rfin shortin 1u
vshortin shortin 0 0
hsensein noisein 0 vshortin 1

xout irefout rfout vcc 0 clamp bias off on busy_out bias_feed n=54 rb=5k rdeg=5400 cc=24p rc=20k sense=2.5
lbout rfout bout 1
xqout cout bout eout 0 npn13G2 Nx=8
xreout eout 0 0 rppd w=5u l=0.715u
cshortout rfout shortout 1u
vshortout shortout 0 0
hsenseout noiseout 0 vshortout 1

* drive for the filter transfer
iin 0 xin.fb dc 0 ac 1
iout 0 xout.fb dc 0 ac 1

.control
op
let rbin = (v(xin.flt) - v(rfin))/i(lbin)
let rbout = (v(xout.flt) - v(rfout))/i(lbout)
let ballast_in = 1e12*sqrt(4*boltz*v(kelvin)/rbin)
let ballast_out = 1e12*sqrt(4*boltz*v(kelvin)/rbout)

noise v(noisein) vcc lin 2 1meg 28g
setplot noise1
let noise_1m = 1e12*onoise_spectrum[0]
let noise_28g = 1e12*onoise_spectrum[1]
let share = 100*(op1.ballast_in/noise_28g)^2
echo "noise_1m_in_pa = $&noise_1m"
echo "noise_28g_in_pa = $&noise_28g"
echo "rb_only_in_pa = $&op1.ballast_in"
echo "rb_share_28g_in_pct = $&share"

noise v(noiseout) vcc lin 2 1meg 28g
setplot noise3
let noise_1m = 1e12*onoise_spectrum[0]
let noise_28g = 1e12*onoise_spectrum[1]
let share = 100*(op1.ballast_out/noise_28g)^2
echo "noise_1m_out_pa = $&noise_1m"
echo "noise_28g_out_pa = $&noise_28g"
echo "rb_only_out_pa = $&op1.ballast_out"
echo "rb_share_28g_out_pct = $&share"

ac lin 1 26g 26g
let filter_in = db(v(xin.flt)/v(xin.fe))
let filter_out = db(v(xout.flt)/v(xout.fe))
echo "filter_26g_in_db = $&filter_in"
echo "filter_26g_out_db = $&filter_out"
.endc
.end
