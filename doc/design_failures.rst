Design failures
===============

Each failure below was met while the amplifier was built and drawn. Up to the section on
mismatch at the fast cold corner every figure comes from the schematic, at tt unless a corner
is named, and the sections after it name their runs and say whether a figure comes from the
schematic or the extracted layout. The amplifier's figures come from
``signoff sim signoff/raslna28.toml BENCH --corner CORNER`` with the rf or tran testbench, the
blocks' figures from ``python3 tools/blockrun.py`` with the block testbench named in the
section, and the tuning figures from runs with an ideal bias that are not kept in the project.

Ground net aliased to the board
-------------------------------

The first run of the rf testbench gave an S11 of +7 dB and a K below zero. ngspice takes a net
named ``gnd`` as its global ground, even inside a subcircuit, so every device on the core's
``gnd`` port was tied to the board ground while the RF ports were referred to the chip ground
across the 1 nH bond wire. The ground net of every block is now named ``vss``.

Tone skipped by the time step
-----------------------------

The first transient read a gain of minus infinity. The 28 GHz tone starts late in a
microsecond-long run, and with no breakpoint at its start the solver stepped over it at 5 ns.
The reference's PWL waveform now carries a point at the tone's start, so the step size restarts
small there and follows the tone.

Gain cut at the noisy end
-------------------------

In the tuning runs, with both collector tanks at the coils' Q of 12, the amplifier gave 30 to
34 dB. Tuning
the passives alone took the gain down through a 22 fF interstage capacitor, which left the
second stage unmatched and its noise at 11 % of the output noise. Q3 now has 40 ohm of emitter
degeneration, and rppd loads across both coils set the bandwidth, so the first stage keeps its
gain. In the tuning runs with an ideal bias the worst noise figure over the band went from
2.96 dB to 2.73 dB.

Edwards-Sinsky mu on the boundary
---------------------------------

Below the band the AC-coupled output is nearly lossless, and mu equals 1/\|S22\| there. At
0.1 GHz it read 1.000007 at ff_hot, a pass by seven digits of Touchstone. A 2 kohm rppd from
``out`` to ground gives the output pad a DC level and enough loss to lift mu to 1.05 at every
corner, for 0.1 dB of gain.

Cascode base too low
--------------------

With equal divider resistors the cascode base sat about 0.1 V low, which left Q1 with 1.265 V
at ff_hot against the 1.25 V floor of the cascode window. The Nx=1 diodes of the stack run at
a small fraction of Q2's current density, and the cascode base current drops about 30 mV across
the divider. A 4:3 divider raised the tap and weighted the diodes less, and put Q1 between
1.34 and 1.40 V at the high supply (``benches/blocks/cascode_bias.sp``).

Cascode device above 1.5 V at a crossing
----------------------------------------

The 4:3 divider failed at a crossing that the five corners leave out. With slow HBTs at 125 C
and the 2.75 V supply, the base current of Q2 (12.2 uA) drops the divider output by 0.12 V
through its 10 kohm source resistance, so Q2 reached 1.529 V and Q1 fell to 1.219 V in
``python3 tools/blockrun.py benches/blocks/cascode_bias.sp --corner ss_hot_high`` (schematic).
With slow HBTs and fast passives at the same temperature and supply Q2 reached 1.500 V. A 3:2
divider of the same total resistance (two and three segments of 15.4 um) raises the tap, and
the same runs give 1.486 V and 1.457 V for Q2 and 1.262 V for Q1. At the locked corners the
largest Vce in the block testbench is now 1.438 V (Q3 at ff_cold).

Bias feed loop ringing
----------------------

The first feed, with 20 pF of compensation and a 5 kohm filter resistor, overshot by 13.6 % at
tt and 34 % at ff_cold after a 10 % reference step. The second pole sits at the replica's base,
where the N(Rf + Rb) rppd meets its own substrate capacitance, and the loop gain follows the
replica's beta, which is near 3000 at ff_cold. Rf is now 2 kohm, Cf 10 pF and Cc 40 pF (input)
and 24 pF (output), which gives at least 67 degrees of phase margin at every corner
(``benches/blocks/bias_feed_loop.sp``) and a worst overshoot of 4.7 % at ff_cold
(``benches/blocks/bias_feed.sp``).

Feed follower headroom
----------------------

With a 22 kohm collector rppd the follower saw 1.509 V at ff_hot, where its emitter sits lowest.
27 kohm brings it to 1.41 V there and leaves 0.51 V at ss_hot (``benches/blocks/bias_feed.sp``).

Feed stage current spread
-------------------------

The replica's emitter rppd at 0.5 um width was 14 % contact resistance, which follows neither
the sheet's corner nor its temperature coefficient. At 2 um width the contacts are 3 % of it.
The remaining spread of about 6 % at the cold and hot corners comes from the RF device's own
emitter resistance and self-heating, which the replica does not share.

Kit mismatch libraries in a block run
-------------------------------------

The block runner cannot swap in the kit's mismatch libraries, because ngspice keeps the first
definition of a kit subcircuit and ignores a second. The mismatch spread of the feed's stage
current (6.5 % sigma at the input stage) was therefore taken with a runner kept outside the
project. The
amplifier's own mismatch rows run under signoff, which loads the mismatch libraries itself, and
the transient testbench now prints both stage currents, so ``signoff sim ... tran --samples 30``
gives their spread.

Input match over mismatch at the fast cold corner
-------------------------------------------------

Thirty fixed-seed samples put S11 at -7.72 dB at ff_cold with the recentred passives, against
the -8 dB row, and the input stage current had a sigma of 11.7 % (``signoff sim
signoff/raslna28.toml rf --corner ff_cold --samples 30`` and the same with ``tran``, schematic
with wire loads). The kit gives every npn13G2 instance one area draw of 10 % sigma whatever its
size, and the stage current follows the draws of the replica and of Q1 with almost no
degeneration, because beta near 3000 leaves (Rf + Rb)/beta at a few ohms. Eight Nx=1 replica
units in parallel brought S11 to -8.53 dB and the sigma to 8.2 %. Q1's own draw also moves its
junction capacitances, so Q1 was split into two Nx=5 halves, which gave -10.00 dB and 6.2 %.
The first two steps ran on netlist copies that are not kept in the project. With the eight
units the replica's own emitter resistance no longer drops the same voltage as Q1's, and the
input stage fell to 2.23 mA at tt and 1.91 mA at ff_cold, so rdeg went to 2135 ohm (input)
and 4060 ohm (output).

Replica Vce during a slow supply ramp
-------------------------------------

With the references present from the start, the feed replica sits above 1.5 V from zero
supply until the supply passes about 1.1 V. A 100 ns ramp gives a peak of 1.60 V for under
0.26 us, and a 10 us ramp a peak of 1.69 V for 4 to 5 us (``python3 tools/blockrun.py
benches/blocks/bias_feed_ramp.sp --corner ss_cold`` and ``--corner ff_cold``, schematic). The
reference's ideal current source in the testbench drives the follower base above the supply
while the follower is still off. The vce_max row reads settled values, so the peak is stated
with the supply ramp and the order of supply and references in the operating conditions. A
design fix is open. A reference that tracked the supply still gave 1.57 V in a run that is
not kept in the project.

Supply and cascode base shorts in the first layout
--------------------------------------------------

The first extraction of ``layout/lna_core.py`` joined vcc to vss, where the right Metal4
supply riser crossed the via stack at the end of the ground bus, and joined cas1 to stack1,
where the pins of the cascode divider's bent rppd were taken in the wrong order. Both were
found by ``signoff extract signoff/lna_core.toml`` and mended by moving the bus end inboard and
by sorting the pins of bent rppds from left to right. The same run read Rf as 4.12 um long
instead of 3.66 um, because at the kit's 0.18 um spacing the salicide block of the long rppd
beside it covered Rf's contact head. The matched rppds now stand 0.4 um apart under one pSD
and one EXTBlock rectangle.

Feed probes lost on the extracted core
--------------------------------------

Once the rows ran on the extracted core, the tran testbench stopped with "no such vector as
fe_in" (``signoff sim signoff/raslna28.toml tran --corner tt``). signoff does not rewrite the
probes of a control block whose path runs through the lna wrapper, and the flat extracted
core names the net ``xfeed_in_fe``. The testbench now probes the flat names of the two feed
nets and of the stage devices. Once Q1 was drawn as two halves, the same run failed with "no
writable vector found", because LVS merges parallel devices and the halves come out of the
extraction as X67 and X68. The input stage's current is now read at Q2, whose collector
carries it.

Coil in series with its bypass strap
------------------------------------

The first layout landed Lc1 and Lc2 next to their stages and reached the 5 pF bypasses over
46 um of 2 um TopMetal1, about 37 pH each by Grover's formula. In ``make straps`` (extracted)
the vcc1 strap alone raised S21 by 1.6 to 1.8 dB, because it resonates with Cb1 near 11.6 GHz
and adds about 31 pH to Lc1 in the band. Each coil now lands on its bypass capacitor's top
plate, and only Rload's current crosses the strap, which halved the rise of S21 with every
estimated strap in place.

Strap run with a loop of inductors
----------------------------------

The first strap run (``build/venv/bin/python3 -u tools/straps.py --corner tt``) ran for more
than 12 CPU minutes on its zero case. The ground straps close a loop through both ground
risers, so with zero inductance the DC operating point is singular, and ngspice fell back to a
transient operating point without an error. Each strap now has 1 mohm in series, and the run
fails on a singular matrix or a transient operating point in the log.

Reference line beside the input base
------------------------------------

After Cin grew to 3 pF in the redrawn core, the iref1 line on Metal3 ran 1.3 um under Cin's
bottom plate and added 1.05 fF between iref1 and b1 (``signoff extract
signoff/lna_core.toml``, extracted). The reference lines and the feed supply were moved below
the filter arrays and flt's TopMetal1 3 um further from Cin, which brought b1 from 31.97 fF to
30.91 fF. Most of the rise over the first layout's 21.2 fF is Cin's larger plate.

Parallel units merged by extraction
-----------------------------------

The extracted netlist holds each feed's eight parallel replica units as one npn13G2 of nx=8,
which the kit's mismatch library draws once, like a single unit, while the schematic draws
each unit. Mismatch runs on the extracted core are therefore pessimistic for the replica. The
project's mismatch rows are judged on the extracted core as it comes, and they hold (the
Mismatch document).

Feed loop overshoot on the extracted core
-----------------------------------------

On the extracted core the input feed overshot by 7.43 % after the 10 % reference step at
ff_cold, against 5.24 % on the schematic, and by 9.15 % in the worst of thirty mismatch samples
there (``signoff sim signoff/raslna28.toml tran --corner ff_cold --samples 30``, extracted),
against the 10 % row. The eight replica units and the wiring tree that joins their bases add
capacitance at ``rep``, where the loop's second pole sits behind the 480 kohm of N(Rf + Rb). On
a copy of the extracted netlist with only the input feed's Cc scaled, 40, 44, 45 and 48 pF
gave 7.43, 5.46, 5.04 and 3.90 % at ff_cold. Cc of the input feed is now 45 pF in six 7.5 pF
units, below the kit's 8 pF cell limit, and the drawn core gives 5.04 %.

Tone read low by the solver's damping
-------------------------------------

The first model fit at ss_hot (``signoff sim signoff/raslna28.toml model --corner ss_hot``,
extracted) read a small-signal tone gain of 13.04 dB, 0.45 dB under the 13.49 dB of S21 at
28 GHz from the same run's s-parameters. The transient let the solver choose its steps (1.1 to
2.5 ps in the tone window) under Gear integration, whose damping lowers a 28 GHz tone at such
steps. The tran testbench read its gain 0.2 to 0.45 dB low at every corner for the same reason.
The tran testbench now integrates by the trapezoidal rule, which brings its gain to within
0.1 dB of S21 (15.32 against 15.33 dB at tt) and leaves its other figures unchanged, and the
model's tone runs start from the operating point and hold the step to 0.125 ps.

Compression overstated at coarse steps
--------------------------------------

With the bias taken from the operating point and the step held fixed, the compression of a
-20 dBm tone at ss_hot (extracted) came out as 1.57 dB with 0.25 ps steps, 1.50 dB with
0.125 ps and 1.46 dB with 0.0625 ps under Gear integration, and 1.47 dB with 0.125 ps under the
trapezoidal rule. The model's tone runs use the trapezoidal rule at 0.125 ps, within about
0.02 dB of the finest run, at 25,600 steps a level.

Tone levels on separate amplifier copies
----------------------------------------

The first model bench played its three tone levels into three copies of the amplifier in one
deck. Under mismatch each copy is its own sample, so the gain ratio between the -40 dBm copy
and the others carried the copies' spread, and ten samples at ss_hot gave input P1dB from
-23.13 to -20.90 dBm with a sigma of 0.73 dB (``signoff sim signoff/raslna28.toml model
--corner ss_hot --samples 10``, extracted), though the stage currents varied by 3 % at most.
The levels now run one after another on one amplifier, through alterparam and reset, which
keep the sample, and the same ten samples span -21.92 to -21.33 dBm with a sigma of 0.22 dB.

Schematic transient stopped at its first step
---------------------------------------------

On the schematic at ss_hot the tone runs stopped at their first step with "Timestep too small"
in the output feed's follower (``signoff sim signoff/raslna28.toml model --corner ss_hot
--schematic``). The first Newton pass of the operating point from zero sent the follower's
thermal node to NaN, gmin stepping then found the right operating point, and the transient
still failed. ``noopiter``, which goes straight to gmin stepping, cured it until the output
feed ran at 54 times its reference, when the same failure came back. The tone decks now set
``noopiter`` and ``rshunt=1e12`` (1 Tohm from every node to ground), with which both versions
of the schematic run. The extracted core never showed the fault.

Compression headroom at ss_hot
------------------------------

On the extracted core with the output feed at 44 times its reference, the model's input P1dB at
ss_hot was -21.49 dBm, 0.49 dB above the -22 dBm limit (``signoff sim signoff/raslna28.toml
model --corner ss_hot``, extracted and model). A tone held for 700 ns at ss_hot lost another
0.10 dB of gain as the bias followed it, which moves a held tone's 1 dB point 0.4 to 0.5 dB
lower, to about -22 dBm. The output stage compresses first. At -20 dBm the current in Q3's
40 ohm degeneration swings 3.5 mA peak against 2.9 mA of bias (a probe on the schematic at
ss_hot), so the stage's current sets the point. On copies of the schematic at ss_hot, with the
earlier measurement method, 60 ohm of degeneration gave 0.8 dB more P1dB for 1.9 dB of gain,
and a 70 fF Cis gave 0.8 dB for 0.9 dB of S21. The current at 54 times the reference gave
1.3 dB with 0.4 dB more gain, for 1.1 mW at tt (schematic). The output feed now copies 54 times
its reference, and the same run gives a P1dB of -20.41 dBm at ss_hot (extracted and model).

Output follower saturated at 54 times
-------------------------------------

With the output feed at 54 times its reference, its follower fell to a Vce of 0.22 V at ss_hot,
with its base-collector junction forward-biased by 0.44 V (``signoff sim signoff/raslna28.toml
tran --corner ss_hot``, extracted, read from ``settle.raw``). The larger Re lifts ``fe`` by
0.17 V over the block testbench, and the follower's 27 kohm collector rppd drops 1.03 V with
Q3's larger base current. The bias feed now takes the collector rppd as a parameter, and the
output feed's is 20 kohm, which gives 0.49 V at ss_hot and 1.33 V at most (ff_cold).

Strap run singular at ss_hot
----------------------------

``make straps`` stopped at ss_hot, because the log of ``benches/straps.sp`` held "singular
matrix: check node xlna.xcore.xfeed_in_flt" and the script refuses such a run. The straps were
not the cause. ngspice's first Newton pass for the operating point starts every npn13G2 at its
junction's critical voltage, where the self-heated model dissipates enough to lift each thermal
node by 245 to 293 K in the first iterate at ss_hot. The next iterates swung those nodes by
thousands of kelvin of either sign, and the node voltages followed to about 1e5 V (a copy of the
extracted core with a Verilog-A probe printing each thermal node and the feed's nets at every
iteration). At the last iterate's voltages XRF and XRB together conduct 6.4e-15 S at
``xfeed_in_flt`` against 5.6e-4 S at zero bias (a unit deck of the two rppd at ss_hot). The
filter MIMs give that node no other DC path, so its row of the matrix was empty. With
``selft=0`` on every npn13G2 the same pass converges and the log is clean, and any one device
left self-heated brings the NaN notice back. The pass diverges at tt and ff_hot as well, where
it ends in gmin stepping without a singular matrix, and converges at ss_cold and ff_cold.

Gmin stepping then found the right operating point. A transient with a 100 ns supply ramp,
settled for 4 us, agrees with it within 1.2 uV on each of the 306 nets with a DC path and within
0.2 mK on the thermal nodes (ss_hot, extracted core with the estimated straps). The strap deck
now sets ``noopiter``, which goes straight to gmin stepping and gives the same operating point,
and every corner passes. The script still refuses a singular matrix, a failed stepping and a
transient operating point, and a net without a DC path is still reported as singular under
``noopiter``. The thermal limiter's NaN notice stays in every log. It comes from an early gmin
step, whose NaN the limiter replaces by zero, so the script does not refuse it. The rf testbench
and the model's small-signal deck showed the same singular matrix at ss_hot, from the same pass.
Given ``noopiter``, they run without it and give the same S-parameters within 1e-7, so both now
set it too.

Model's 1 dB point counted from small signal
--------------------------------------------

The first fit of c5 set the model's gain at the 1 dB point 1 dB below its small-signal gain,
while the sweep counts the 1 dB point from the gain at -40 dBm, where a cubic as strong as the
cold corners' has already lost 0.03 dB. With an intercept of -16.5 dBm and a 1 dB point of
-25.15 dBm, as at ss_cold, the compiled model's sweep put its 1 dB point at -24.94 dBm
(``modelbench.model_sweep`` on the band-pass fitted at tt, model). c5 is now sized against the
model's gain at -40 dBm, and the fit's tests compare the two points in the sweep's own terms.

Two-tone check above the level read
-----------------------------------

The model bench first checked the products' slope from -50 to -45 dBm. With the output stage's
degeneration left out (the planted fault ``degeneration_left_out``) the products rose only 2.84
and 2.93 dB a dB there at ss_hot, so the bench failed and printed no figure, where the fault
must move the model's P1dB (``signoff sim signoff/raslna28.toml model --corner ss_hot`` on a
patched copy, extracted). From -55 to -50 dBm they rose 3.01 dB a dB. The check now runs from
-55 dBm, below the level read, and the same run gives a model P1dB of -25.69 dBm, which the
row ``ip1db_model`` refuses.

Compression at the cold corners
-------------------------------

With a PTAT IREF2 the model's input P1dB was -25.15 dBm at ss_cold, -25.21 dBm at ff_cold and
-22.84 dBm at tt, against -20.41 dBm at ss_hot (``signoff sim signoff/raslna28.toml model
--corner CORNER``, extracted and model). Q3 carried 1.78 mA at ss_cold and 3.19 mA at ss_hot,
while the gain was higher at the cold corners. IREF2 is now 15 % PTAT and 85 % constant over
temperature, the output feed's Re is 5400 ohm and Q3's degeneration 51 ohm, so Q3 runs 2.38 to
3.29 mA over the corners and the worst input P1dB is -21.31 dBm at ss_cold. With the output
stage held at its earlier 2.62 mA at tt, the degeneration and PTAT share that kept S21 at ss_hot
near 11.5 dB left the worst corner near -22 dBm, so the stage now runs 2.79 mA at tt
(Amplifier document, Compression).

Fault without a figure after the new output stage
-------------------------------------------------

With Q3's degeneration at 51 ohm and the output feed's Re at 5400 ohm, the planted fault
``degeneration_left_out`` left the model bench without a figure once more. Its products at
ss_hot rose 2.71 and 3.01 dB a dB from -55 to -50 dBm, so the slope check refused the run and
the row ``ip1db_model`` had no value to fail (``signoff run signoff/raslna28.toml``, extracted).
The shorted degeneration leaves a stage whose fifth order is strong against its third, and a
copy of the two-tone deck on the fault's netlist gave 3.03 and 3.02 dB a dB from -60 to
-55 dBm. The bench now runs a third level at -60 dBm and reads the intercept at the first
level, going down, whose products rise 3 dB a dB to the next one. The amplifier as built still
reads at -50 dBm, and a run with no such pair still fails.

References that took part of their own current
-----------------------------------------------

Every testbench drove IREF1 and IREF2 as an ideal current behind 1 Mohm, which draws V/1 Mohm
from the current meant for the feed. With the pins at 1.47 to 1.96 V that was 1.5 to 2 uA, or
3 to 5 % of each law, and it could lift a pin above a slowly rising supply. The references
now come from an hv PMOS mirror on the chip's supply in every testbench, which delivers its
law within 0.3 % at the pins at every corner and never drives a pin above VCC. At tt the input
stage current went from 2.30 to 2.49 mA, the output stage from 2.79 to 2.95 mA and the DC power
from 13.16 to 14.02 mW, and at ff_cold the input stage went from 2.05 to 2.34 mA
(``signoff sim signoff/raslna28.toml tran``, extracted). The first try fed each law's step
through the mirror's diode, whose gate slowed a 10 ns step to a 180 ns rise, so the step now
reaches the pin beside the mirror.

Noise parts under one name
--------------------------

With the reference mirrors in the rf testbench the noise raw file held two vectors named
``..._flicker`` for every hv PMOS, because the kit's PSP model names two noise parts alike, and
the raw reader refused the whole file. A repeated name is now kept out of the table and
refused only when a figure reads it. A device's total stays unique, so the per-device sums
are unchanged.

Reference mirror ringing under the trapezoidal rule
---------------------------------------------------

Once the power-down circuit was in the core, the reference block testbench read 4.7 uA of a
50 uA law at tt (``python3 tools/blockrun.py benches/blocks/references.sp``, schematic). The
generator drew its law from the mirror's diode, but the trapezoidal rule left the mirror's
large gate ringing, so the last point caught the mirror mid-swing. The testbench now
integrates with gear and averages the last 200 ns, and reads 49.998 uA.

Saves forgotten at reset
------------------------

The first full run of ``tran_pd`` wrote 1092 vectors in each of its ramp runs, 570 MB for the
10 us ramp, against 41 in the wake-up run. ngspice drops the save list at ``reset``, so every
run after the first saved every node. The testbench now names its saves again after each
reset.

Chatter at the output feed's hand-over during a slow ramp
---------------------------------------------------------

In ``tran_pd`` at tt on the schematic, the power-up with a 10 us ramp and en tied high stops
with a time step too small at 5.9 to 6.7 us, with VCC between 1.5 and 1.7 V, in a feed follower
or in an npn13G2 of the control block (``signoff sim signoff/raslna28.toml tran_pd --corner tt
--schematic``). With gmin at 1e-15, or with bounded behavioural references in place of the
mirrors, the run goes through but takes 18,000 to 26,000 steps between 6.5 and 7 us, where the
output feed's follower collector swings between 0.73 and 1.5 V while VCC rises from 1.63 to
1.75 V. The hand-over chatters while the supply is too low to complete it. The run stays failed
until the hand-over holds its state through a slow ramp, and the testbench takes no option that
would hide the chatter.

Power-down path
---------------

The entries below were met while the power-down path was built. Every figure
comes from the schematic, from ``python3 tools/blockrun.py
benches/blocks/power_down.sp --corner CORNER`` or from copies of it that save
more nodes (not kept), unless a run is named.

Follower collector left open
----------------------------

The first cut left the follower's collector open while the charge path ran,
so that it conducted only as a base-emitter diode. With the collector open the
base current went through the collector junction into the substrate, the
follower's Vbe rose to 0.93 V against 0.75 V in operation, and about 50 uA of
the charge was lost. At the hand-over ``fe`` stepped up by the difference,
the input stage reached 7 mA and the wake-up took 1.51 us at tt. The
collector is now tied to ``fb`` by a transmission gate until the hand-over,
so the follower is a diode-connected transistor, and the step is gone.

Header ahead of the cascode base
--------------------------------

With the header's gate pulled down through an hv NMOS of w=0.3u l=2u, the
header reached full conduction 20 ns after the hand-over, while the cascode
base was held a diode above the grounded collector by the base-collector
junction of Q2. Q2 and Q4 reached 1.511 V at tt. The pull-down is now
l=5u, so the collector rises over some 50 ns behind the cascode base, and
Q2 peaks at 1.235 V.

Replica base behind the charge
------------------------------

At a charge rate of about 3 V/us ``rep`` lagged ``fe`` by 0.1 V through the
replica base rppd, so the replica answered late. ``fb`` ran 40 to 80 mV past
its final value before the hand-over, the replica then carried 115 to 130 %
of its current, and the loop took 400 to 500 ns to pull it back. A fraction
of the charge current now flows into ``rep`` until the hand-over. A capacitor
from ``fb`` mirrored into ``rep`` was tried first, but its subthreshold mirror
kept injecting nanoamperes for microseconds after the charge, which moved the
stage current by several percent, and the wake-up grew to 1.51 us at tt.

Hand-over threshold against the reference
-----------------------------------------

The first charge bias was the supply less a gate voltage across an rppd.
Worked by hand, its ratio to IREF1 runs from about 0.7 at ss_hot to 1.4 at
ff_cold. The hand-over fell at 48 % of the final current at ss_hot, and the
input stage took 1.46 us to settle from there. The bias is now a Delta-Vbe
over an rppd, whose ratio to IREF1 stays within about 10 % (17.7 uA at
ss_cold, 26.2 uA at ss_hot and 29.9 uA at ff_hot). The cell first stacked an
NMOS diode under the mirror's diode, which left its wide unit saturated at
2.25 V and ss_cold with 7.7 uA, and two npn13G2 diodes for the cascode's gate
stopped the transient at ss_hot. The cascode's gate now comes from two
NMOS diodes and the mirror is four times wider.

Entry with the input stage first
--------------------------------

With both headers opened at once, ``c1`` fell by 2.5 V in 5 ns and pulled
the base of Q3 down through the 92 fF interstage capacitor. Q3 turned off
while the output header still held ``c2`` up, and Q3 reached 1.506 V at
ff_hot. The input stage now follows the output stage by about 10 ns at
entry. The feed clamp then came before the input stage's off signal, so
the input follower saw the supply across it with ``fe`` falling (1.648 V at
tt), and the clamp now follows the input stage.

Latch set at power-up
---------------------

With ``en`` tied high and the 100 ns supply ramp, the hand-over latch came
up set before the charge bias held ``cmp`` low, because the supply's edge and
the sense mirror's leakage lifted ``cmp``. The stage turned on with the feed
at ground, and the input follower reached 2.50 V. Capacitors on ``cmp`` and
``busy`` and a leak on ``cmp`` now bring the latch up busy. A latch held
against the threshold's copy then left ``cmp`` halfway when the replica
settled from below, and ``fb`` wandered by 25 mV at tt. The threshold now lets
go of ``cmp`` once the latch is set.

Transients that stopped
-----------------------

ngspice stopped several runs with "Timestep too small" and went on to the
next command, so the first version of the testbench printed a peak Vce from
a 10 us ramp cut at 7.2 us (0.976 V at tt, where the stage had not come on).
The testbench now fails a run whose transient ends short. The stops came at
a regenerative flip of the hand-over latch with a strong latch device, at the
Delta-Vbe cell saturated at 1.2 V of a slow ramp, and in the rf testbench's
operating point with the leak's gates on ``busy``, where the leak's inner
nodes floated. The latch is now moderate and lets go of its threshold, the
leak's gates are on ``vcc``, and the testbench runs with a gmin of 1e-13.

Noise file with repeated names
------------------------------

With the first hv MOS in the core, ``raslna28.rfpost`` refused the rf
testbench's noise file (``signoff sim signoff/raslna28.toml rf --corner tt
--schematic``), because the kit's PSP model names two noise sources of every
MOS ``_flicker``, and the raw file reader rejects repeated names. A copy of
the file with the second name renamed gave the rf figures quoted for the
power-down path. The reader must accept the kit's repeated names before the
rf row can run on this core.

Operating point of the rf testbench
-----------------------------------

The rf testbench, which starts from an operating point with ``en`` high, no
longer converges at ss_hot and ff_cold with the power-down path: gmin and
source stepping fail, and ngspice names a follower or a unit of the
Delta-Vbe cell (a copy of ``benches/rf.sp`` run by ``tools/blockrun.py`` on
the schematic). It converges at tt, ss_cold and ff_hot, and the amplifier
before the power-down path converges at ss_hot. Taking out the follower's
switches, the latch, the diode stack or the charge path's switch alone did
not help at ss_hot. Taking out the lead's switch XMCJ did, at ss_hot, ff_cold
and ss_cold, but taking out the lead whole failed at ss_hot again, and a
nodeset of every ``ready`` high and ``busy`` low did not help, so no single
part is to blame and the stepping's path through the latches and the charge
path decides. At tt the operating point also failed while the power-up
leak's gates were on ``busy``, which left the leak's inner nodes without a DC
path with the latch set, and the gates are now on ``vcc``. Without the lead
the wake-up grew to 1.13 us at tt and 1.50 us at ss_cold. The ss_hot and
ff_cold operating points are open.

Wake-up beyond 1 us at ss_hot
-----------------------------

The wake-up target of 1 us is missed by the input stage at ss_hot (1.34 us),
and ss_cold meets it by 0.11 us (0.89 us). Three attempts were made.

1. A charge path of 80 uA that stopped on the ninth unit's current, with the
   follower's collector open: 1.51 us at tt.
2. The follower tied as a diode, a lead current into ``rep``, the Delta-Vbe
   charge bias and per-feed thresholds: 0.62 us at tt, 1.18 us at ss_cold
   and 1.40 us at ss_hot.
3. A sweep of the charge current (about 145 and 290 uA at tt), the lead
   (l of 1, 2 and 4 um) and the threshold (sense 2.2 and 2.8) at tt, ss_cold
   and ss_hot: no setting stayed under 1 us at all three. The best worst case
   was 1.22 us, with 290 uA, l=1u and sense 2.2, the setting kept. The later
   changes to the hand-over latch and the charge bias's switch moved it to
   0.89 us at ss_cold and 1.34 us at ss_hot. The outcome moved by hundreds of
   nanoseconds between neighbouring settings.

The limit is the feed loop. The input device has no emitter degeneration,
while the replica has Re, so 2 % of the stage current is 0.5 mV at ``fe``,
about 0.4 % of the replica's current. After any hand-over the loop closes the
rest with its own time constant, 170 ns at tt and 280 ns at ss_hot from the
loop's unity gain (Bias feed document, Results), and 2 % takes two to four of
them unless
the hand-over lands within about 1 mV of the final ``fe``. No current
threshold lands that close over the corners. Meeting 1 us needs a faster
loop, which Cc sets for the overshoot row at ff_cold, or a wake-up target
read on the output stage and the gain, which settle earlier.

Header closing ahead of the cascode base on the extracted core
--------------------------------------------------------------

The block testbench on the schematic held every npn13G2 at 1.42 V or less through the 100 ns
supply ramp with en tied high. On the extracted core (``signoff sim signoff/raslna28.toml tran_pd
--corner CORNER``) the header of vcc1 closed in 13 ns at ff_cold, c1 rose from 0.2 to 2.7 V
while Q2's emitter was still at 1.0 V, and Q2 reached 1.664 V. At ff_hot the output feed's
follower reached 1.663 V after its hand-over, because fb dips 90 mV below its final value and
the follower, at half its current, lets its collector rise towards the supply. The header
drivers' pull-downs are now 15 um long (5 um before), which gave 1.495 V at ff_cold, and the
output feed's collector rppd is 24 kohm (20 kohm before, 1.538 V and then 22 kohm, 1.501 V, at
ff_hot), which gives 1.463 V at ff_hot with the stage currents at ss_hot unchanged. The slower
header costs the wake-up about 120 ns at ss_cold, which now reads 1010 ns.

Operating point of the rf testbench on the extracted core
---------------------------------------------------------

With the power-down path drawn, the rf testbench found no operating point at ff_cold on the
extracted core: gmin stepping, source stepping and the transient operating point all failed.
A transient operating point with a ramped supply (``optran``) did not finish in 10 minutes.
The stacked switches that are off while the amplifier is on (the en pull-down chain, the
latches' power-up leaks) leave nodes with no DC path but the junctions' leakage. 1 Tohm from
every node to ground (``rshunt``), as the tone decks already had, gives them one, and the
operating point converges at every corner with S21 at ff_cold 15.91 dB. The rf testbench, the
model's small-signal deck and the strap deck now set it.

Model bench time with the extracted switches
--------------------------------------------

The extracted core lists every MOS finger as a device, 301 in all, 142 of them in the two
headers. A 28 GHz tone at 0.125 ps steps took 153 s a level at tt, against about 8 s before the
power-down path, which would have put the model bench near half an hour a corner. The model
bench now merges the fingers that share all four nets and their length into one device of as
many fingers (106 devices), which gives 45 s a level and the tone's output within 0.01 dB of the
unmerged netlist's (``raslna28/fingers.py``, tested in ``tests/test_fingers.py``).

Cascode headroom at the 1 dB point
----------------------------------

The first run of the row ``vce_compression`` read 1.532 V at tt and 1.636 V at ff_cold, both on
Q2 and not on Q4 as the hand estimate had it (``signoff sim signoff/raslna28.toml model --corner
CORNER``, extracted core of the layout before the power-down devices, with the ideal references
of that time). Q2's collector swings by +0.35 and -0.32 V at the -21 dBm tone, while Q1 carries
1.42 V with little swing at ff_cold. Q1 and Q2 share the supply, so about 0.13 V more must
drop ahead of vcc1 at 2.75 V. At ss_cold Q2 already sits at 1.12 V with its trough 0.12 V
into forward base-collector bias, and any drop there costs compression. Three attempts were
run on copies of the extracted netlist with the tone deck of the model bench at -21 dBm:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Largest Vce at the 1 dB tone
     - Input P1dB of the transistors
   * - 1
     - 150 ohm rppd ahead of vcc1 and 55 ohm ahead of vcc2, both dividers lowered (17.1 and
       13.7 um, 18.17 and 12.63 um)
     - 1.418 V at ff_cold (Q1), 1.218 V at ss_hot, 1.395 V at ff_hot
     - -21.45 dBm at ff_cold and -21.21 dBm at ss_hot, 0.28 and 0.25 dB lower
   * - 2
     - the output stage's part of attempt 1 alone
     - Q3 1.391 V and Q4 1.346 V at ff_cold, Q2 still 1.635 V
     - 0.04 dB lower at ff_cold, 0.03 dB at ss_cold
   * - 3
     - 75 ohm rppd ahead of vcc1 with the output stage's part of attempt 1
     - 1.491 V at ff_cold (Q2), 1.281 V at ss_cold
     - -21.51 dBm at ss_cold, 0.17 dB lower

A drop in series with the stage current is largest where the current is, at the hot corners,
while the room is needed at the high supply alone, and the cold corners set the compression
point. Attempt 1 held the row at every corner it ran but took 0.28 dB of input P1dB, which the
ten-sample row at ss_cold cannot spare. The route left is a smaller swing at c1, from a lower
Rload1 that S21 at ss_hot must pay for, or a split of the supply that follows VCC rather than
the stage current. The row stays open on ``signoff/pending`` with its best figure.

Reference late or absent at power-up
------------------------------------

With the supply ramped in 100 ns, ``en`` tied high and both references switched on 1 us later,
or never, the extracted core reached 2.12 V collector to emitter on the output feed's follower
at ff_hot, 1.73 V at ff_cold, 1.65 V at tt and 1.64 V at ss_hot (``signoff sim
signoff/raslna28.toml tran_late --corner CORNER``, the row ``vce_late_references``). Each feed
handed over on its ninth replica unit against a copy of the charge bias, and the charge path
alone drove the replica past that copy. The headers closed and the cascode bases were
released with no reference behind them, ``fb`` fell, and the supply divided across devices
that carried under 1 uA.

1. A latch per feed that held the reference off ``fb`` and watched the pin against a copy of
   the charge bias, with the charge path and the hand-over waiting for it. On the schematic it
   held 1.42 V at every corner and woke in 761 ns at tt, 957 ns at ss_cold and 1225 ns at
   ss_hot. Its thirteen hv MOS and two MIMs a feed found no room beside the input feed, whose
   neighbour is the output feed's rppd column, so it was not drawn. Its flips also stalled
   ngspice at 20 ns and at 5 ns steps.
2. The reference as the charge path's bias. Until the feed is ready the reference flows into
   an NMOS diode, and the charge mirror takes 0.6 of it times twelve, so with no reference
   there is no charge and no hand-over. Run first with the reference pin at one Vgs, about
   0.9 V, the pin then had to climb to its final level from the generator's own current at
   the hand-over, and ``fb`` gave up about 20 mV charging the generator's output capacitance,
   which slowed the input stage's settling by about 110 ns at ff_cold. A diode of w=1u l=2u
   holds the pin near its final level. A stack of two diodes lifted it too far and the charge
   paths did not finish at the slow corners.
3. Attempt 2 with the hand-over thresholds at ``sense`` 1.6 and 2.3 (from 2.2 and 3.2) and
   the mirror at 0.6 (from 0.5), kept. The thresholds between 1.25 and 1.8 moved the wake-up
   by under 40 ns.

The clamp now waits for the charge bias (``arm`` in ``control``), because a reference
generator's mirror passes current into its pin while the supply rises, and with the clamp
released that current charged ``fb`` before the hand-over threshold existed. The charge bias
took 90 ns at tt and 155 ns at ss_hot from its start-up leak, so a start-up kick holds its
mirror gate down until ``arm`` rises, within 15 ns. ``tran_pd`` and ``tran_late`` step at
2 ns at most, because ngspice stalled on the feeds' start at 20 ns and at 5 ns.

On the extracted core the largest Vce with the references late or absent is 1.419 V (ff_cold),
1.411 V (ff_hot), 1.229 V (ss_hot), 1.227 V (tt) and 1.192 V (ss_cold). The wake-up reads
779 ns at tt, 701 ns at ff_hot and 704 ns at ff_cold, and 1237 ns at ss_hot (1280 before) and
1174 ns at ss_cold (1010 before), where it stays missed. The power-down current, read at the end of the 10 us
ramp with en held low, rose to 0.197 uA at ss_hot and 0.386 uA at ff_hot (``signoff sim
signoff/raslna28.toml tran_pd --corner CORNER``, extracted). The shorter steps raise it, not
the circuit: the schematic of the core before this change reads 0.200 uA at ss_hot in that run
at 2 ns steps and 0.039 uA at 20 ns, against 0.201 uA for the present schematic at 2 ns.

Input stage over its budget
---------------------------

With both references delivered at their law by the testbench generator, the input stage drew
2.50 mA at tt against the specification's 2.4 mA budget (``signoff sim signoff/raslna28.toml
tran --corner tt``, extracted, the row ``ic_stage1_budget``). Its feed had been sized while
every testbench drove the references behind 1 Mohm, which took 3 to 5 % off each law, and the
undegenerated Q1 multiplies an error of its reference. On the schematic the stage drew 2.497,
2.411, 2.368 and 2.325 mA at tt with the input feed's rdeg at 2135, 2085, 2060 and 2035 ohm.
rdeg is now 2020 ohm, and the extracted core draws 2.31 mA at tt, 1.61 mA at ss_cold,
2.14 mA at ff_cold, 2.71 mA at ss_hot and 3.60 mA at ff_hot.
