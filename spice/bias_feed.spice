.subckt bias_feed iref rf vcc vss n=48 rb=8k rdeg=2135 cc=45p rc=27k

* rppd drawn length for a resistance R at width w with b bends, typical sheet:
* l = ((R - 70e-6/w)*(w + 12e-9)/260 - (1.081*(w + 6e-9) + 0.18e-6)*b)/(b + 1)
* the model widens the drawn width by 12 nm in all. Each length below writes this out with the
* terms that follow, because LVS reads a size only as plain arithmetic on parameters.
.param wr=0.5u
.param rcont={70e-6/wr}
.param sq={(wr + 12e-9)/260}
.param bend={1.081*(wr + 6e-9) + 0.18e-6}

* reference entry, which keeps fb an inner net that benches can probe
XRI iref fb vss rppd w={wr} l={(1e3 - rcont)*sq}

* follower
XQF fcol fb fe vss npn13G2 Nx=1
XRC vcc fcol vss rppd w={wr} l={(rc - rcont)*sq}
XRL fe vss vss rppd w={wr} l={((43e3 - rcont)*sq - bend)/2} b=1

* replica: eight units, whose area draws average, drawn beside the RF device
XQR1 rcol rep remit vss npn13G2 Nx=1
XQR2 rcol rep remit vss npn13G2 Nx=1
XQR3 rcol rep remit vss npn13G2 Nx=1
XQR4 rcol rep remit vss npn13G2 Nx=1
XQR5 rcol rep remit vss npn13G2 Nx=1
XQR6 rcol rep remit vss npn13G2 Nx=1
XQR7 rcol rep remit vss npn13G2 Nx=1
XQR8 rcol rep remit vss npn13G2 Nx=1
XRD fb rcol vss rppd w={wr} l={(10e3 - rcont)*sq}
* 2 um wide, so that the contacts are a small part of it
XRE remit vss vss rppd w=2u l={(rdeg - 70e-6/2e-6)*(2e-6 + 12e-9)/260}
XRN fe rep vss rppd w={wr} l={((n*(2e3 + rb) - rcont)*sq - 9*bend)/10} b=9

* compensation, six square units below the 8 pF cell limit at 1.5 fF/um2
XCC1 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}
XCC2 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}
XCC3 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}
XCC4 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}
XCC5 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}
XCC6 fb vss cap_cmim w={sqrt(cc/6/1.5e-3)} l={sqrt(cc/6/1.5e-3)}

* filter and ballast
XRF fe flt vss rppd w={wr} l={(2e3 - rcont)*sq}
XCF1 flt vss cap_cmim w={sqrt(5e-12/1.5e-3)} l={sqrt(5e-12/1.5e-3)}
XCF2 flt vss cap_cmim w={sqrt(5e-12/1.5e-3)} l={sqrt(5e-12/1.5e-3)}
XRB flt rf vss rppd w={wr} l={(rb - rcont)*sq}
.ends bias_feed
