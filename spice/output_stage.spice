.subckt output_stage b3 c2 cas vss
XQ3 mid b3 e3 vss npn13G2 Nx=8
* 40 ohm of degeneration sets the gain near 13 dB and lifts the compression point
XRe3 e3 vss vss rppd w=5u l=0.52u
XQ4 c2 cas mid vss npn13G2 Nx=8
.ends output_stage
