matched 6 dB resistive pad between noiseless 50 ohm ports
* T-pad for a voltage ratio of 2: series arms 50/3 ohm, shunt arm 200/3 ohm
vsource source 0 dc 0 ac 1
rsource source in 50 noisy=0
rin in mid {50/3}
rshunt mid 0 {200/3}
rout mid out {50/3}
rload out 0 50 noisy=0

.control
noise v(out) vsource lin 5 26e9 30e9 1
setplot noise1
set filetype=ascii
write pad_noise.raw
.endc
.end
