noise parameters of the input device at 28 GHz against its emitter count
* the emitter is fed by an ideal current source and held at AC ground, so every size runs at
* exactly the input stage's 2.4 mA

.param emitters=10 rsource=50 lsource=1p

* source pull: a noiseless resistor and an ideal coil, so the added input noise is the device's alone
vsource source 0 dc 0 ac 1
rsource source mid {rsource} noisy=0
lsource mid p1 {lsource}
cblock1 p1 b 1u
lfeed1 b 0 1u
xq c b e 0 npn13G2 Nx={emitters}
iemitter e minus 2.4m
vminus minus 0 -3
cemitter e 0 1u
cblock2 c out 1u
lfeed2 c cc 1u
vcollector cc 0 1.3
rload out 0 50 noisy=0

* current gain with the collector shorted for AC, for fT
ibase 0 bt dc 0 ac 1
lfeedt bt 0 1u
xqt ct bt et 0 npn13G2 Nx={emitters}
iemittert et minust 2.4m
vminust minust 0 -3
cemittert et 0 1u
vshort ct 0 1.3

.control
foreach emitters 4 6 8 10
  alterparam emitters = $emitters
  foreach r 50 100 200
    foreach x 40 120 240
      let coil = $x/(2*3.14159265358979*28e9)
      alterparam rsource = $r
      alterparam lsource = $&coil
      reset
      noise v(out) vsource lin 1 28e9 28e9 1
      setplot noise1
      let vin = inoise_spectrum
      echo "point nx=$emitters r=$r x=$x vin=$&vin"
      destroy all
    end
  end
  reset
  ac lin 1 28e9 28e9
  let ft_ghz = 28*abs(i(vshort))
  echo "ft nx=$emitters ghz=$&ft_ghz"
  destroy all
end
.endc
.end
