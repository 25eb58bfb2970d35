noise parameters of the input device at 28 GHz against its emitter count
* the emitter is fed by an ideal current source and held at AC ground, so every size runs at
* exactly the input stage's 2.4 mA

.param emitters=10
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock1 p1 b 1u
cblock2 p2 c 1u
lfeed1 b 0 1u
lfeed2 c cc 1u
vcollector cc 0 1.3
xq c b e 0 npn13G2 Nx={emitters}
iemitter e minus 2.4m
vminus minus 0 -3
cemitter e 0 1u

.control
foreach emitters 4 6 8 10
  alterparam emitters = $emitters
  reset
  sp lin 3 26e9 30e9 1
  let nfmin_db = real(NFmin[1])
  let zopt = 50*(1 + SOpt[1])/(1 - SOpt[1])
  let ropt = real(zopt)
  let xopt = imag(zopt)
  let rn = real(Rn[1])
  let h21 = -2*S_2_1[1]/((1 - S_1_1[1])*(1 + S_2_2[1]) + S_1_2[1]*S_2_1[1])
  let ft_ghz = abs(h21)*28
  echo "nx$emitters nfmin_db = $&nfmin_db ropt = $&ropt xopt = $&xopt rn = $&rn ft_ghz = $&ft_ghz"
  destroy all
end
.endc
.end
