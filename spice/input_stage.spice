.subckt input_stage b1 e1 c1 cas vss
* ten emitters: Zopt near 95+j115 ohm at 2.4 mA, the closest to 50 ohm
XQ1a mid b1 e1 vss npn13G2 Nx=5 ; half of Q1, drawn on one side of the input feed replica
XQ1b mid b1 e1 vss npn13G2 Nx=5 ; half of Q1, drawn on the other side, so that the area draws of the halves average
* six emitters keep the cascode node light
XQ2 c1 cas mid vss npn13G2 Nx=6
XWmid mid vss cparasitic c=3f
.ends input_stage
