series 50 ohm resistor between 50 ohm ports
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 p2 50
.csparam Rbase=50
.control
sp lin 50 0.1e9 84e9 0
wrs2p rf.s2p
.endc
.end
