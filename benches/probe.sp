probe
xdut in e1 c1 c2 out vcc 0 ir1 ir2 lna_core
vcc vcc 0 {vdd}
vin in 0 0.85
ve e1 0 0
.control
op
print v(c1) i(vcc)
echo "probe = 1"
.endc
.end
