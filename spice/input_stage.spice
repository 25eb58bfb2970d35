.subckt input_stage b1 e1 c1 cas vss
* ten emitters: Zopt near 95+j115 ohm at 2.4 mA, the closest to 50 ohm
* two halves side by side, with four of the input feed's eight replica units on each side, so that
* the replica's centroid falls on Q1's
XQ1a mid b1 e1 vss npn13G2 Nx=5
XQ1b mid b1 e1 vss npn13G2 Nx=5
* six emitters keep the cascode node light
XQ2 c1 cas mid vss npn13G2 Nx=6
.ends input_stage
