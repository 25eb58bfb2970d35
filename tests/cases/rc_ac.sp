rc low-pass written as a complex ascii raw
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=ascii
ac lin 3 1e6 1e9
write rc_ac.raw v(b) i(v1)
.endc
.end
