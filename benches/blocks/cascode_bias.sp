cascode base bias, block testbench
.include spice/cascode_bias.spice

* the trapezoidal rule stalls in the stack diodes during the ss_hot ramp
.option method=gear

.param ptat = '(temper + 273.15) / 300.15'

* supply ramp
vcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})
vblock vcc vccblock 0
* the dividers' top switches on
xbias vccblock 0 cas1 cas2 0 0 cascode_bias

* input stage cascode
vbase2 cas1 base2 0
xq2 vcc base2 c1 0 npn13G2 Nx=6
xq1 c1 b1 e1 0 npn13G2 Nx=10
bemitter1 e1 0 i = 2.4m * ptat * min(max(v(vcc) / vdd, 0), 1)

* the replica sets the base of Q1 so that its emitter sits near ground
xreplica1 r1 r1 0 0 npn13G2 Nx=10
breplica1 0 r1 i = 2.4m * ptat * min(max(v(vcc) / vdd, 0), 1)
ebase1 b1 0 r1 0 1

* output stage cascode
vbase4 cas2 base4 0
xq4 vcc base4 c3 0 npn13G2 Nx=8
xq3 c3 b3 e3 0 npn13G2 Nx=8
bemitter3 e3 0 i = 2.7m * ptat * min(max(v(vcc) / vdd, 0), 1)
xreplica3 r3 r3 0 0 npn13G2 Nx=8
breplica3 0 r3 i = 2.7m * ptat * min(max(v(vcc) / vdd, 0), 1)
ebase3 b3 0 r3 0 1

* impedance probes
iprobe1 0 cas1 dc 0 ac 0
iprobe2 0 cas2 dc 0 ac 0

.control
save v(vcc) v(cas1) v(cas2) v(c1) v(e1) v(c3) v(e3) i(vblock) i(vbase2) i(vbase4)
+ v(xbias.stack1) v(xbias.middle1) v(xbias.stack2) v(xbias.middle2)
tran 1n 1u

* idle point at the end of the ramp
let last = length(time) - 1
let out_cas1 = v(cas1)[last]
let out_cas2 = v(cas2)[last]
let vce_q1 = v(c1)[last] - v(e1)[last]
let vce_q2 = v(vcc)[last] - v(c1)[last]
let vce_q3 = v(c3)[last] - v(e3)[last]
let vce_q4 = v(vcc)[last] - v(c3)[last]
let vce_upper1 = v(xbias.stack1)[last] - v(xbias.middle1)[last]
let vce_lower1 = v(xbias.middle1)[last]
let vce_upper2 = v(xbias.stack2)[last] - v(xbias.middle2)[last]
let vce_lower2 = v(xbias.middle2)[last]
let ib_q2 = i(vbase2)[last]
let ib_q4 = i(vbase4)[last]
let idd = i(vblock)[last]
echo "cas1 = $&out_cas1"
echo "cas2 = $&out_cas2"
echo "vce_q1 = $&vce_q1"
echo "vce_q2 = $&vce_q2"
echo "vce_q3 = $&vce_q3"
echo "vce_q4 = $&vce_q4"
echo "vce_upper1 = $&vce_upper1"
echo "vce_lower1 = $&vce_lower1"
echo "vce_upper2 = $&vce_upper2"
echo "vce_lower2 = $&vce_lower2"
echo "ib_q2 = $&ib_q2"
echo "ib_q4 = $&ib_q4"
echo "idd = $&idd"

* source resistance at 1 kHz and base impedance at 28 GHz, one probe at a time
alter @iprobe1[acmag] = 1
ac lin 1 1e3 1e3
let r_cas1 = mag(v(cas1))
echo "r_cas1 = $&r_cas1"
ac lin 1 28e9 28e9
let z_cas1 = mag(v(cas1))
echo "z_cas1 = $&z_cas1"
alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 1
ac lin 1 1e3 1e3
let r_cas2 = mag(v(cas2))
echo "r_cas2 = $&r_cas2"
ac lin 1 28e9 28e9
let z_cas2 = mag(v(cas2))
echo "z_cas2 = $&z_cas2"
.endc
.end
