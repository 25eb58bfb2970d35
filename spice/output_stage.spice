.subckt output_stage b3 c2 cas vss
XQ3 mid b3 e3 vss npn13G2 Nx=8
* 51 ohm of degeneration trades gain for the compression point about dB for dB
XRe3 e3 vss vss rppd w=5u l=0.715u
XQ4 c2 cas mid vss npn13G2 Nx=8
.ends output_stage
