feed share on ngspice's own noise output
.include tests/cases/feed_hier.spice

vs s 0 dc 0 ac 1
rs s b 50 noisy=0
vb bb 0 0.85
lb bb in 10n
cb b in 10p
vcc vcc 0 1.2
lc1 vcc c1 10n
lc2 vcc c2 10n
rl out 0 50 noisy=0
xlna in c1 c2 out vcc 0 lna

.subckt lna in c1 c2 out vcc gnd
xcore in gnd c1 c2 out vcc vcc vcc gnd ir1 ir2 lna_core
rir1 ir1 gnd 10k noisy=0
rir2 ir2 gnd 10k noisy=0
.ends lna

.control
noise v(out) vs lin 5 26e9 30e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
