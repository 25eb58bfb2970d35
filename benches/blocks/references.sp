reference generator: delivered currents against their laws at the amplifier's pins
.include spice/lna_core.spice
.include spice/lna.spice
.include benches/references.spice

vsupply board 0 pwl(0 0 100n {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* amplifier fed through sense sources
xreferences src1 src2 vcc chip references
vsense1 src1 iref1 0
vsense2 src2 iref2 0
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rsource rfin chip 50
rload rfout chip 50

* laws as voltages, for the comparison
blaw1 law1 0 v={50u*((temper+273.15)/300.15)*(260/rsh_rppd)}
blaw2 law2 0 v={50u*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd)}

* compliance: a second generator on a steady supply into a pin held 0.5, 0.25, 0.15, 0.05 and
* 0 V below it, each level read at its end
vsteady steady 0 {vdd}
xcompliance swept idle steady 0 references
vswept swept 0 pwl(0 {vdd - 0.5} 1u {vdd - 0.5} 1.02u {vdd - 0.25} 2u {vdd - 0.25} 2.02u {vdd - 0.15}
+ 3u {vdd - 0.15} 3.02u {vdd - 0.05} 4u {vdd - 0.05} 4.02u {vdd})
vidle idle 0 1

* gear, because the trapezoidal rule left the mirror's large gate ringing
.option method=gear

.control
save v(vcc) v(iref1) v(iref2) v(chip) i(vsense1) i(vsense2) v(law1) v(law2)
save v(steady) v(swept) i(vswept)
tran 20n 5u 0 20n

* settled readings, averaged over the last 200 ns
let pin1 = v(iref1) - v(chip)
let pin2 = v(iref2) - v(chip)
let headroom1 = v(vcc) - v(iref1)
let headroom2 = v(vcc) - v(iref2)
meas tran pin1_v avg pin1 from=4.8u to=5u
meas tran pin2_v avg pin2 from=4.8u to=5u
meas tran headroom1_v avg headroom1 from=4.8u to=5u
meas tran headroom2_v avg headroom2 from=4.8u to=5u
meas tran iref1 avg i(vsense1) from=4.8u to=5u
meas tran iref2 avg i(vsense2) from=4.8u to=5u
meas tran law1 avg v(law1) from=4.8u to=5u
meas tran law2 avg v(law2) from=4.8u to=5u
let iref1_ua = 1e6*iref1
let iref2_ua = 1e6*iref2
let law1_ua = 1e6*law1
let law2_ua = 1e6*law2
let iref1_error_pct = 100*(iref1_ua/law1_ua - 1)
let iref2_error_pct = 100*(iref2_ua/law2_ua - 1)
echo "pin1_v = $&pin1_v"
echo "headroom1_v = $&headroom1_v"
echo "iref1_ua = $&iref1_ua"
echo "law1_ua = $&law1_ua"
echo "iref1_error_pct = $&iref1_error_pct"
echo "pin2_v = $&pin2_v"
echo "headroom2_v = $&headroom2_v"
echo "iref2_ua = $&iref2_ua"
echo "law2_ua = $&law2_ua"
echo "iref2_error_pct = $&iref2_error_pct"

* the compliance curve of IREF1 against its headroom
let headroom = v(steady) - v(swept)
let ratio = i(vswept)/v(law1)
meas tran at_500mv find ratio at=0.99u
meas tran at_250mv find ratio at=1.99u
meas tran at_150mv find ratio at=2.99u
meas tran at_50mv find ratio at=3.99u
meas tran at_supply find ratio at=4.99u
let compliance_500mv_pct = 100*(at_500mv - 1)
let compliance_250mv_pct = 100*(at_250mv - 1)
let compliance_150mv_pct = 100*(at_150mv - 1)
let compliance_50mv_pct = 100*(at_50mv - 1)
let compliance_0mv_pct = 100*at_supply
echo "compliance_500mv_pct = $&compliance_500mv_pct"
echo "compliance_250mv_pct = $&compliance_250mv_pct"
echo "compliance_150mv_pct = $&compliance_150mv_pct"
echo "compliance_50mv_pct = $&compliance_50mv_pct"
echo "at_supply_pct_of_law = $&compliance_0mv_pct"
.endc
.end
