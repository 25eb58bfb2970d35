.subckt control en vcc vss

* an open en reads low, at under 1 uA when driven high
XMpull en vcc vss vss sg13_hv_nmos w=0.3u l=100u ng=1
.ends control
