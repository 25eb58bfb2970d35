.subckt bias_feed iref rf vcc vss clamp bias off on busy n=48 rb=8k rdeg=2020 cc=45p rc=27k sense=1.6 lead=1u

* rppd drawn length for a resistance R at width w with b bends, typical sheet:
* l = ((R - 70e-6/w)*(w + 12e-9)/260 - (1.081*(w + 6e-9) + 0.18e-6)*b)/(b + 1)
* the model widens the drawn width by 12 nm in all. Each length below writes this out with the
* terms that follow, because LVS reads a size only as plain arithmetic on parameters.
.param wr=0.5u
.param rcont={70e-6/wr}
.param sq={(wr + 12e-9)/260}
.param bend={1.081*(wr + 6e-9) + 0.18e-6}

* reference entry, which keeps fb an inner net that benches can probe
XRI rx fb vss rppd w={wr} l={(1e3 - rcont)*sq}

* the reference reaches fb once the feed is ready. Until then it biases the charge path, so that
* no charge flows, and no hand-over follows, while the reference is late or absent.
XMRR rx busy iref vcc sg13_hv_pmos w=80u l=0.45u ng=8
XMDD iref iref dds vss sg13_hv_nmos w=1u l=2u ng=1
XMDS dds busy vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* in power-down the pin is held down here, where the reference flows
XMRC iref clamp vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* follower
* until the feed hands over, its collector is tied to fb rather than to the supply, so that it
* conducts as a diode while fb is low. Left open, the collector let the base current into the
* substrate and lifted Vbe by 0.2 V, which fe gave back as a step at the hand-over.
XQF fcol fb fe vss npn13G2 Nx=1
XMF fsup off vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1
XMFN fcol off fb vss sg13_hv_nmos w=2u l=0.45u ng=1
XMFP fcol on fb vcc sg13_hv_pmos w=4u l=0.45u ng=1
XRC fsup fcol vss rppd w={wr} l={(rc - rcont)*sq}
XRL fe vss vss rppd w={wr} l={((43e3 - rcont)*sq - bend)/2} b=1

* replica: eight units, whose area draws average, drawn beside the RF device, and a ninth that
* senses the replica's current for the charge path
XQR1 rcol rep remit vss npn13G2 Nx=1
XQR2 rcol rep remit vss npn13G2 Nx=1
XQR3 rcol rep remit vss npn13G2 Nx=1
XQR4 rcol rep remit vss npn13G2 Nx=1
XQR5 rcol rep remit vss npn13G2 Nx=1
XQR6 rcol rep remit vss npn13G2 Nx=1
XQR7 rcol rep remit vss npn13G2 Nx=1
XQR8 rcol rep remit vss npn13G2 Nx=1
XQR9 qcol rep remit vss npn13G2 Nx=1

* the diode stack holds the idle replica's collector a Vbe below fb, where a resistor let it follow fb
XQD1 fb fb rcol vss npn13G2 Nx=10
XQD2 fb fb rcol vss npn13G2 Nx=10
XQD3 fb fb rcol vss npn13G2 Nx=10
XQD4 fb fb rcol vss npn13G2 Nx=10

* Re and the replica base rppd carry nine units, so both are 8/9 of their eight-unit values
* 2 um wide, so that the contacts are a small part of it
XRE remit vss vss rppd w=2u l={(rdeg*8/9 - 70e-6/2e-6)*(2e-6 + 12e-9)/260}
XRN fe rep vss rppd w={wr} l={((n*(2e3 + rb)*8/9 - rcont)*sq - 9*bend)/10} b=9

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

* power-down clamp, which also takes the reference
XMC fb clamp vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* charge path, half the reference times twelve, cut at fb and at its bias once the feed is ready
XMCB pchg iref cbs vss sg13_hv_nmos w=0.6u l=2u ng=1
XMCW cbs busy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMCD pchg pchg vcc vcc sg13_hv_pmos w=20u l=1u ng=2
XMCO chout pchg vcc vcc sg13_hv_pmos w=240u l=1u ng=24
XMCS fb ready chout vcc sg13_hv_pmos w=4u l=0.45u ng=1

* rep lags fe through the replica base rppd by 0.1 V at the full charge rate, which carried fb past
* its final value before the replica answered. A copy of the charge current, scaled to the
* capacitance at rep against Cc, leads rep by the same amount.
XMCI lead pchg vcc vcc sg13_hv_pmos w=0.3u l={lead} ng=1
XMCJ rep ready lead vcc sg13_hv_pmos w=0.3u l=0.45u ng=1

* hand-over on the ninth unit's current against a copy of the charge bias
* the NMOS holds the ninth unit's collector a gate voltage below fb
XMQA qtop qtop vcc vcc sg13_hv_pmos w=2u l=1u ng=1
XMQB qtop fb qcol vss sg13_hv_nmos w=2u l=1u ng=1
XMQC cmp qtop vcc vcc sg13_hv_pmos w={sense*2u} l=1u ng=1
XMQT cmp bias thr vss sg13_hv_nmos w=1u l=2u ng=1
* the threshold lets go of cmp once the latch is set, so that the replica's settling from below
* cannot pull it back
XMQW thr busy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMQR cmp clamp vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* the latch powers up busy: with en tied high the supply's edge and the sense mirror's leakage
* otherwise set it before the charge bias holds cmp low
XCQ1 cmp vss cap_cmim w=6u l=6u
XCQ2 busy vcc cap_cmim w=6u l=6u
XMQK1 cmp vcc leak1 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMQK2 leak1 vcc leak2 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMQK3 leak2 vcc vss vss sg13_hv_nmos w=0.3u l=10u ng=1
* weaker than the clamp reset
XMQL cmp busy vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1
XMIN1 busy cmp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIP1 busy cmp vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMIN2 ready busy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIP2 ready busy vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
.ends bias_feed
