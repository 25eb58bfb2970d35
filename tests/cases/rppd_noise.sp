rppd thermal noise against its own resistance
* a small dc current sets the operating point, the noise is read far above the 1/f corner
ibias 0 a dc 1u ac 1
vsense a b dc 0
xr b 0 0 rppd w=1u l=10u
.control
set filetype=ascii
op
write rppd_op.raw v(b) i(vsense)
noise v(a) ibias dec 2 1e3 1e9 1
setplot noise1
write rppd_noise.raw
.endc
.end
