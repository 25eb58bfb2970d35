.subckt bias_feed iref rf vcc vss n=48 rb=8k rdeg=2135 cc=40p

* rppd drawn length for a resistance at 0.5 um width with b bends, typical sheet
* the model widens the drawn width by 12 nm in all
.param wr=0.5u
.func lr(r, b) = {lw(r, wr, b)}
.func lw(r, w, b) = {((r - 70e-6/w)*(w + 12e-9)/260 - (1.081*(w + 6e-9) + 0.18e-6)*b)/(b + 1)}
* square mim side, typical area capacitance
.func side(c) = {sqrt(c/1.5e-3)}

* reference entry, which keeps fb an inner net that benches can probe
XRI iref fb vss rppd w={wr} l={lr(1k, 0)}

* follower
XQF fcol fb fe vss npn13G2 Nx=1
XRC vcc fcol vss rppd w={wr} l={lr(27k, 0)}
XRL fe vss vss rppd w={wr} l={lr(43k, 1)} b=1

* replica, drawn beside the RF device
XQR1 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR2 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR3 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR4 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR5 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR6 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR7 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XQR8 rcol rep remit vss npn13G2 Nx=1 ; one of eight units, whose area draws average
XRD fb rcol vss rppd w={wr} l={lr(10k, 0)}
XRE remit vss vss rppd w=2u l={lw(rdeg, 2u, 0)} ; 2 um wide, so that the contacts are a small part of it
XRN fe rep vss rppd w={wr} l={lr(n*(2k + rb), 9)} b=9

* compensation, six units below the 8 pF cell limit
XCC1 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}
XCC2 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}
XCC3 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}
XCC4 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}
XCC5 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}
XCC6 fb vss cap_cmim w={side(cc/6)} l={side(cc/6)}

* filter and ballast
XRF fe flt vss rppd w={wr} l={lr(2k, 0)}
XCF1 flt vss cap_cmim w={side(5p)} l={side(5p)}
XCF2 flt vss cap_cmim w={side(5p)} l={side(5p)}
XRB flt rf vss rppd w={wr} l={lr(rb, 0)}

* wire loads
XWB fb vss cparasitic c=3f
XWE fe vss cparasitic c=5f
XWF flt vss cparasitic c=3f
XWR rf vss cparasitic c=2f

.ends bias_feed
