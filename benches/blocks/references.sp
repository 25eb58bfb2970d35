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

* compliance: a second generator on a steady supply into a swept pin
vsteady steady 0 {vdd}
xcompliance swept idle steady 0 references
vswept swept 0 0
vidle idle 0 1

.control
save v(vcc) v(iref1) v(iref2) v(chip) i(vsense1) i(vsense2) v(law1) v(law2)
tran 20n 5u 0 50n
let last = length(time) - 1
let pin1_v = v(iref1)[last] - v(chip)[last]
let pin2_v = v(iref2)[last] - v(chip)[last]
let headroom1_v = v(vcc)[last] - v(iref1)[last]
let headroom2_v = v(vcc)[last] - v(iref2)[last]
let iref1_ua = 1e6*i(vsense1)[last]
let iref2_ua = 1e6*i(vsense2)[last]
let law1_ua = 1e6*v(law1)[last]
let law2_ua = 1e6*v(law2)[last]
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
destroy all

* the compliance curve of IREF1 against its headroom
save v(steady) v(swept) i(vswept) v(law1)
dc vswept 0 3 5m
let headroom = v(steady) - v(swept)
let ratio = i(vswept)/v(law1)
meas dc at_500mv find ratio when headroom=0.5
meas dc at_250mv find ratio when headroom=0.25
meas dc at_150mv find ratio when headroom=0.15
meas dc at_50mv find ratio when headroom=0.05
meas dc at_supply find ratio when headroom=0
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
