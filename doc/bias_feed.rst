Bias feed
=========

Each amplifier stage takes its collector current from its own instance of
``bias_feed`` (``spice/bias_feed.spice``). The feed is a replica mirror closed
by an emitter follower, and it reaches the RF base through an RC filter and a
ballast resistor. It contains only kit devices: npn13G2, rppd and cap_cmim.

Circuit
-------

The reference current enters the follower base node ``fb`` through a 1 kohm
rppd, and ``fb`` carries the compensation capacitor Cc to ground. The
replica, eight npn13G2 units of Nx=1 in parallel, draws the reference from
``fb`` through a stack of four diode-connected npn13G2 Nx=10, so ``fb`` settles
where the replica conducts the whole reference. The follower drives ``fe`` from
``fb``. Its collector is fed from ``vcc`` through an hv PMOS switch and
27 kohm, and a 43 kohm bleed from ``fe`` to ground sets its idle current near
20 uA. A ninth unit shares the replica's base and emitter and senses its
current for the wake-up (Power-down and wake-up below), so Re and the replica
base rppd are 8/9 of the values that eight units would take.

The follower feeds two branches. The replica base ``rep`` is fed through
N*(Rf+Rb), and the RF base ``rf`` is fed through Rf to the filter node ``flt``
(Cf to ground) and then through the ballast Rb. The replica therefore carries
1/N of the RF base current through N times the resistance, and both bases see
the same drop as beta moves with temperature and process.

The emitter areas give a ratio of 1.25 at the input (ten emitters against
eight) and 1 at the output. The rest of N comes from the difference in Vbe
across the replica emitter rppd Re. The input feed's reference IREF1 is
proportional to absolute temperature and inversely proportional to the rppd
sheet resistance, so the voltage on Re is proportional to kT/q at every
corner, as the difference in Vbe is, and the ratio holds. The output feed's
reference IREF2 follows another law, given in Output feed and its reference
below.

Each replica unit and each RF device draws its own area factor in the kit's
mismatch libraries, so the eight units average the replica's share of the
stage current's mismatch. Four units are drawn on each side of the RF device,
in its row and orientation, and the input stage's RF device is two Nx=5 halves
side by side in the middle. The Mismatch document gives the spread that
remains.

Cc makes ``fb`` the dominant pole of the loop ``fb`` to ``fe`` to ``rep`` and
back through the replica collector. The second pole is at ``rep``, where the
N*(Rf+Rb) rppd meets its own substrate capacitance (the kit model puts
about 45 fF at the ``rep`` end for the input feed) and the replica input.
Cf lies outside the loop.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``iref``
     - input
     - reference current, 50 uA at 27 C and typical sheet resistance (IREF1 PTAT, IREF2 15 % PTAT and 85 % constant)
   * - ``rf``
     - output
     - base feed of the RF device
   * - ``vcc``
     - supply
     - 2.5 V +-10 %
   * - ``vss``
     - ground
     - ground and substrate (ngspice takes a net named gnd as its global ground, so the port is vss)
   * - ``clamp``
     - input
     - high in power-down: clamps ``fb`` and resets the hand-over latch
   * - ``bias``
     - input
     - charge bias from the control block, an NMOS gate voltage, low when idle
   * - ``off``, ``on``
     - input
     - the stage's off signal and its complement, which switch the follower's collector
   * - ``busy``
     - output
     - high from power-down until the replica reaches its hand-over threshold

The inner nets ``fb``, ``fe``, ``rep``, ``remit``, ``rcol``, ``fcol``, ``flt``
and ``ready`` keep these names, because the amplifier's testbenches probe them.

.. list-table:: Instance parameters
   :header-rows: 1

   * - Parameter
     - Input stage (default)
     - Output stage
     - Function
   * - ``n``
     - 48
     - 54
     - mirror ratio, scales the replica base rppd to n*(2 kohm + rb)
   * - ``rb``
     - 8 kohm
     - 5 kohm
     - ballast Rb
   * - ``rdeg``
     - 2020 ohm
     - 5400 ohm
     - replica emitter rppd Re
   * - ``cc``
     - 45 pF
     - 24 pF
     - compensation capacitance on ``fb``, in six equal cap_cmim units
   * - ``rc``
     - 27 kohm
     - 24 kohm
     - follower collector rppd
   * - ``sense``
     - 1.6
     - 2.3
     - gain of the ninth unit's mirror into the hand-over comparator, which sets the threshold
   * - ``lead``
     - 1 um
     - 1.5 um
     - length of the PMOS that leads ``rep`` while the charge path runs

Output feed and its reference
-----------------------------

The output feed biases Q3, which has 51 ohm of emitter degeneration (Re3). The
replica's Re then carries N times Re3's drop on top of the difference in Vbe
of the 54:1 current density:

IREF2 * Re = VT * ln(IQ3 / IREF2) + IQ3 * Re3 + offsets

With a PTAT reference every term is PTAT and IQ3 stays at N times IREF2. That
gave Q3 1.78 mA at ss_cold and 3.19 mA at ss_hot, and the cold corners
compressed 5 dB earlier than the hot ones (Amplifier document, Compression).
IREF2 is therefore 15 % PTAT and 85 % constant over temperature:

IREF2 = 50 uA * (0.15 * T / 300.15 K + 0.85) * 260 ohm / rsh_rppd

The drop on Re is then nearly constant over temperature, while the Vbe
difference (about 104 mV at 27 C) stays PTAT, so IQ3 * Re3 falls as the
temperature rises. Re is 5400 ohm: 54 times Re3 (2754 ohm) plus 2646 ohm for
the difference in Vbe and the offsets, which sets Q3 at 2.95 mA at tt in the
whole amplifier with the references at their law. Q3 then falls by about 11 %
from -40 to 125 C at each process corner (2.83 mA at ss_cold, 2.51 mA at
ss_hot), and follows 1/rsh_rppd from corner to corner (``signoff run
signoff/raslna28.toml``, tran, extracted). The PTAT share sets the slope: on a copy of
the extracted core (not kept), 25 % left Q3 3 % lower at ss_cold and 5 %
higher at ss_hot, and 30 % made it nearly flat. The mirror ratio IQ3/IREF2 is
no longer a constant, and it runs from 49.8 at ff_hot to 61.0 at ff_cold in
the block testbench.

Sizes
-----Sizes
-----

Every rppd is 0.5 um wide except Re, and every length is computed in the
subcircuit from the typical sheet resistance (260 ohm/sq) and the width
as the model widens it.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size (input / output)
     - Reason
   * - XQF follower
     - npn13G2 Nx=1
     - about 22 uA including the RF base current
   * - XQR1 to XQR8, replica
     - 8 x npn13G2 Nx=1
     - eight independent area draws average, and the current density ratio to
       the RF device is 38 (input) and 54 (output)
   * - XRI
     - 1 kohm, l=1.69 um
     - separates the port from ``fb``
   * - XRC, follower collector
     - 27 / 20 kohm, l=52.9 / 39.1 um (``rc``)
     - keeps the followers at 1.39 V or less at ff_hot and 0.50 V or more at
       ss_hot in the block testbench, the output one at 0.61 V or more
   * - XRL, bleed
     - 43 kohm, l=41.8 um, b=1
     - follower idle current near 20 uA
   * - XQD1 to XQD4, replica collector
     - 4 x npn13G2 Nx=10, diode-connected
     - keeps the idle replica a Vbe below ``fb`` during every start, and out of
       saturation at 125 C
   * - XRE, Re
     - 1898 / 4800 ohm (8/9 of ``rdeg``), w=2 um, l=14.42 / 36.87 um
     - the 2 um width cuts the contact share of Re to under 2 %, because the
       contacts have neither the sheet spread nor the body temperature
       coefficient that the reference compensates
   * - XRN, replica base
     - 427 / 336 kohm, l=83.3 / 65.5 um per segment, b=9
     - 8/9 of N*(Rf+Rb), because the base feeds nine units
   * - XRF, Rf
     - 2 kohm, l=3.66 um
     - filter arm, kept small because the time constant at ``rep`` grows with
       the square of N*(Rf+Rb)
   * - XCF1, XCF2, Cf
     - 2 x 5 pF, 57.7 um square
     - filter pole at 8 MHz with Rf alone and 5 MHz with the follower output
       resistance, which gives more than 68 dB at 26 GHz
   * - XRB, Rb
     - 8 / 5 kohm, l=15.5 / 9.57 um
     - noise limit at the input, interstage loading at the output
   * - XCC1 to XCC6, Cc
     - 6 x 7.5 pF, 70.7 um square / 6 x 4 pF, 51.6 um square
     - overshoot at ff_cold, each unit below the 8 pF cell limit

Re was raised by the Vbe that the eight units' lower current density takes
off the replica. The input feed's Re was then set so that the input stage
runs 2.31 mA at tt in the whole amplifier, under the specification's
2.4 mA budget, with each reference at its law from the testbench generator
(``signoff sim signoff/raslna28.toml tran --corner tt``, extracted). The
output feed's Re is sized in Output feed and its reference above. Cc was sized for ff_cold, where the replica beta is near
3000. The replica input resistance is then
far above N*(Rf+Rb), so the loop gain is highest and the pole at ``rep`` is
lowest. The input feed's Cc is set on the extracted core, because the drawn
replica units and the wiring that joins their bases add capacitance at ``rep``
and lower the second pole (Design failures, Feed loop overshoot on the
extracted core).

Results
-------

Every figure below comes from the schematic (spice/bias_feed.spice, with
no extracted parasitics), unless a run of the extracted amplifier is named.
Each was made by ``python3 tools/blockrun.py DECK --corner CORNER`` for the
deck named in the table heading. The testbenches
drive the input feed's ``iref`` with 50uA*((temper+273.15)/300.15)*(260/rsh_rppd)
and the output feed's with 50uA*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd),
each in parallel with 1 Mohm and 50 fF. The RF devices are two npn13G2 Nx=5 with 40 pH and
0.6 ohm to ground (input) and an npn13G2 Nx=8 with Q3's 51 ohm rppd to ground (output), and
the output feed has the sizes of ``lna_core``. Both collectors are held at 1.3 V by ideal
sources in place of the cascode.

``benches/blocks/bias_feed.sp`` ramps VCC from 0 to vdd in 100 ns with the
references present from the start. All values are taken at 2.49 us. The
references then step up by 10 % at 2.5 us and return at 4 us. Overshoot is
100*(peak-final)/(final-initial) on ``fe``, and the worse of the step and its
return is given. Settling is the last time that the stage current is outside
1 % of its settled value. The feed current counts both references and both
followers. One run of the deck takes about 0.1 s and 320 time points.

.. list-table:: Block testbench, benches/blocks/bias_feed.sp
   :header-rows: 1

   * - Corner
     - IREF1 / IREF2 (uA)
     - Ic in (mA)
     - Ic in vs 48*IREF1 (%)
     - Ic out (mA)
     - Ic out / IREF2
     - Feed current (uA)
     - Largest Vce (V)
     - Overshoot in / out (%)
     - Settling in / out (us)
   * - tt
     - 50.00 / 50.00
     - 2.425
     - +1.04
     - 2.798
     - 56.0
     - 149.7
     - 1.299
     - 0.11 / 0.00
     - 0.64 / 0.63
   * - ss_hot
     - 60.30 / 47.68
     - 2.825
     - -2.38
     - 2.392
     - 50.2
     - 166.2
     - 1.298
     - 0.01 / 0.00
     - 0.77 / 0.90
   * - ss_cold
     - 35.31 / 43.93
     - 1.597
     - -5.80
     - 2.676
     - 60.9
     - 126.3
     - 1.299
     - 0.01 / 0.00
     - 0.82 / 0.85
   * - ff_cold
     - 43.15 / 53.70
     - 2.070
     - -0.05
     - 3.276
     - 61.0
     - 148.8
     - 1.316
     - 2.84 / 0.00
     - 0.63 / 0.50
   * - ff_hot
     - 73.69 / 58.28
     - 3.720
     - +5.17
     - 2.902
     - 49.8
     - 181.8
     - 1.389
     - 0.83 / 0.00
     - 0.49 / 0.36

The largest settled Vce comes from the input RF device at three corners,
set by the testbench collector sources less the emitter's drop. At ff_cold
and ff_hot it comes from the follower. The output stage settles last at
ss_hot, where its loop bandwidth is lowest. The
input stage settles last at ss_cold, because its
Cc must first charge from the smallest reference before the replica
conducts, so its current rises to the settled value from below and without
overshoot. The time constant of the follower and filter, (Rf+1/gm)*Cf, is
below 50 ns.

The output feed does not overshoot at any corner. Its Re of 5400 ohm lowers the
replica's transconductance and with it the loop gain, so its phase margin is
above 78 degrees everywhere (table below). The earlier testbench, with the
output device's emitter on ground and an Re of 2350 ohm, gave 7.66 % at
ff_cold. In the amplifier the output feed does not overshoot either, and the
input feed's 5.01 % at ff_cold is the largest (the ``fe_in`` and ``fe_out``
lines in the run log of ``signoff sim signoff/raslna28.toml tran --corner
ff_cold``, extracted).

``benches/blocks/bias_feed_loop.sp`` injects an AC current into ``fb``. The
replica collector is a near-ideal current source, so the ratio of the
current that it returns (taken across its collector rppd) to the rest of the
injected current is the loop gain.

.. list-table:: Loop gain, benches/blocks/bias_feed_loop.sp
   :header-rows: 1

   * - Corner
     - Unity gain in (MHz)
     - Phase margin in (deg)
     - Unity gain out (MHz)
     - Phase margin out (deg)
   * - tt
     - 0.94
     - 74.6
     - 0.96
     - 80.2
   * - ss_hot
     - 0.57
     - 82.1
     - 0.65
     - 83.3
   * - ss_cold
     - 0.79
     - 75.9
     - 0.82
     - 81.2
   * - ff_cold
     - 1.33
     - 69.8
     - 1.29
     - 78.6
   * - ff_hot
     - 1.12
     - 72.2
     - 1.12
     - 78.5

``benches/blocks/bias_feed_noise.sp`` holds each RF device through a 1 H choke
and shorts ``rf`` for AC through a sensed 1 uF capacitor, so the output is
the short-circuit noise current that the feed drives into the base. The Rb
column is 4kT/Rb for the ballast at its corner value. The last column is the
input feed's 28 GHz noise as a fraction of the 50 ohm source noise at 290 K,
with the current turned into a series voltage by abs(Zs)^2 for
Zs = 56+j65 ohm. The share of the amplifier's output noise is that
fraction divided by the amplifier's noise factor. The filter column is
v(flt)/v(fe) at 26 GHz and is the same for both feeds within 0.001 dB.

.. list-table:: Noise current into the RF base (pA/sqrt(Hz)), benches/blocks/bias_feed_noise.sp
   :header-rows: 1

   * - Corner
     - In, 1 MHz
     - In, 28 GHz
     - In, Rb alone
     - Out, 1 MHz
     - Out, 28 GHz
     - Out, Rb alone
     - Filter at 26 GHz (dB)
     - In vs source noise (%)
   * - tt
     - 8.78
     - 1.447
     - 1.439
     - 9.85
     - 1.823
     - 1.821
     - -70.3
     - 1.92
   * - ss_hot
     - 8.79
     - 1.576
     - 1.567
     - 10.03
     - 1.987
     - 1.985
     - -72.0
     - 2.28
   * - ss_cold
     - 6.61
     - 1.223
     - 1.216
     - 7.93
     - 1.540
     - 1.538
     - -71.8
     - 1.38
   * - ff_cold
     - 8.11
     - 1.348
     - 1.341
     - 9.38
     - 1.697
     - 1.695
     - -68.5
     - 1.67
   * - ff_hot
     - 11.30
     - 1.738
     - 1.730
     - 11.92
     - 2.191
     - 2.189
     - -68.6
     - 2.78

At 28 GHz Rb gives 98.8 % (input, ss_cold) to 99.8 % of the feed's noise
power. At 1 MHz the follower, mirror and reference noise is not filtered yet
and the feed's noise current is 5.1 to 6.5 times that of Rb.

Mismatch
--------

The spread of the stage currents over the kit's mismatch is taken from the
amplifier's own testbenches, which signoff runs with the kit's mismatch
libraries, and is given in the Mismatch document. ``tools/blockrun.py``
cannot swap in those libraries, because ngspice keeps the first definition
of a kit subcircuit.

Limits of the design
--------------------

The input feed's ratio moves by about 11 % from the slow to the fast
corners. Three terms escape the reference's compensation because they do not scale with the rppd
sheet:

* the emitter resistance of the RF device (vbic_re runs from 0.73 to 1.27),
* the self-heating of the RF device, several kelvin above that of the
  replica,
* the current lost to the 1 Mohm of the reference, a larger share of the
  smaller reference at -40 C.

The phase margin is lowest at ff_cold rather than at 125 C. The loop gain
follows the replica beta, which is near 3000 at ff_cold, and this outweighs
the slower follower at 125 C. Sizing Cc for the overshoot at ff_cold leaves
72 to 83 degrees at 125 C.

The output feed's Re lifts ``fe`` by its drop, and the follower carries Q3's
base current at up to 61 times its reference. With the 27 kohm collector rppd
of the input feed, and the earlier Re of 4570 ohm and PTAT reference, the
follower's Vce fell to 0.22 V at ss_hot, with the base-collector junction
forward-biased by 0.44 V. The output feed therefore sets ``rc`` to 20 kohm.
In the amplifier ``fe`` now sits at 0.95 V at ss_hot and 1.07 V at ss_cold,
and the follower sees 0.65 V at ss_hot and 0.62 V at ss_cold (0.01 V and
0.22 V on the base-collector junction) and 1.39 V at most, at ff_hot
(``signoff sim signoff/raslna28.toml tran --corner CORNER``, extracted, read
from ``settle.raw``).

``benches/blocks/bias_feed_startup.sp`` raises the references with the
supply instead. Cc then charges from the reference current alone and the
stage current settles to 1 % in 3.01 us (input) and 1.82 us (output) at
ss_cold and in 1.86 us and 1.41 us at tt. Until ``fb`` has charged, the
follower carries almost no current with the full supply across it.

Supply ramp
-----------

``benches/blocks/bias_feed_ramp.sp`` ramps VCC and the collectors held by the
testbench from 0 V, first in 100 ns and then in 10 us (the parameter
``t_ramp``), with the references present from the start as in the block
testbench above. It was run at the cold corners, where the Vbe stack on
``fb`` is highest, with ``python3 tools/blockrun.py
benches/blocks/bias_feed_ramp.sp --corner CORNER`` (schematic).

.. list-table:: Replica Vce during the supply ramp, benches/blocks/bias_feed_ramp.sp
   :header-rows: 1

   * - Corner
     - Ramp
     - Peak in / out (V)
     - Input above 1.5 V until (us)
     - Supply then (V)
     - Settled in / out (V)
   * - ss_cold
     - 100 ns
     - 1.583 / 1.632
     - 0.28
     - 2.25
     - 1.275 / 1.193
   * - ss_cold
     - 10 us
     - 1.686 / 1.692
     - 5.08
     - 1.14
     - 1.275 / 1.193
   * - ff_cold
     - 100 ns
     - 1.575 / 1.631
     - 0.19
     - 2.75
     - 1.238 / 1.155
   * - ff_cold
     - 10 us
     - 1.692 / 1.698
     - 4.00
     - 1.10
     - 1.238 / 1.155

The slower ramp does not lower the peak. The replica's Vce is above 1.5 V
from the start of the run, because the reference, present at zero supply,
lifts ``fb`` and the idle replica's collector while the loop cannot close yet.
The state ends once the supply passes about 1.1 V. With the 100 ns ramp that
is within 0.3 us, just after the ramp, and with the 10 us ramp it lasts 4 to
5 us and peaks near 1.70 V. The output replica peaks 0.02 V higher with the
100 ns ramp than with a PTAT IREF2 (1.632 V against 1.609 V at ss_cold),
because its reference at -40 C is larger and its Re longer, and it stays
above 1.5 V until 0.17 us at ss_cold (a copy of the testbench that measures
it, not kept). The ``vce_max`` row reads settled values only,
so the datasheet must state the supply ramp, the order of supply and
references, and this peak.

The figures of this section came from the feed before the power-down path,
with a 10 kohm collector rppd in place of the diode stack and references
ideal behind 1 Mohm. The amplifier's own supply ramps, with the diode stack
and the power-down path, are in Power-down and wake-up below.

Power-down and wake-up
----------------------

The amplifier is powered down by its input ``en``. The control block
(``spice/control.spice``) turns ``en`` into the feeds' clamp and charge bias
and into each stage's off signal, which opens the stage's supply header, cuts
its cascode divider at the top (Cascode base bias document) and switches the
follower's collector. Every switch is a thick-oxide MOS of the kit, and every
switch that belongs to a feed lies in ``bias_feed``, so the feed's noise share
counts it.

With the stage on, the follower's collector is fed from ``vcc`` through XMF
and XRC as before, the clamp, the charge path and the lead are off, and the
feed's only new current is the ninth unit's, one eighth of the reference.
The control block's charge bias keeps running while ``en`` is high, so that
no npn13G2 of its Delta-Vbe cell sits at zero current with the amplifier on,
where the kit's HBT model can stall the solver, and XMQW takes each feed's
copy of it off once the feed is ready.

In power-down XMRC holds the reference pin at ground, where the reference
flows, and the clamp XMC holds ``fb`` at ground. The pin sits at IREF times
XMRC's on-resistance, 21 mV at tt. The transmission gate XMFN and XMFP ties
the follower's collector to ``fb`` and XMF is open, so every device of the
feed sits at ground. The hand-over latch is reset, so ``busy`` is high.

Until the feed is ready, the reference does not reach ``fb``. The PMOS XMRR,
whose gate is ``busy``, is open, and the reference flows instead into the
NMOS diode XMDD. XMCB copies 0.6 of it and XMCD and XMCO multiply that by
twelve, so the charge path is a multiple of the feed's own reference. A
reference that is late or absent therefore drives no charge and starts no
hand-over, and the feed waits with its stage switched off until the
reference flows. The sequence then runs as with a reference that was there
from the start.

At wake-up the clamp lets go once the control block's charge bias runs, and
the charge path drives 200 to 410 uA into ``fb`` through XMCS. The follower
conducts as a diode with its collector on ``fb``, so it never carries the
supply, and the replica's collector stays a Vbe of the diode stack below
``fb``. The stage's header and follower switch stay open, so the RF devices
see no collector voltage while their bases come up.

The ninth unit XQR9 carries one eighth of the replica's current. Its
collector current flows through the PMOS diode XMQA and the NMOS XMQB, whose
gate on ``fb`` holds XQR9's collector a gate voltage below ``fb``. XMQC
mirrors it with the gain ``sense`` into ``cmp``, against XMQT, a copy of the
charge bias. When the ninth unit's current passes the copy, ``cmp`` rises,
``busy`` falls and ``ready`` rises. XMCS then cuts the charge path, XMDS
takes the diode off the pin, XMRR passes the reference through XRI into
``fb``, XMQW takes XMQT off ``cmp`` and the latch XMQL holds the state until
the clamp resets it. The hand-over is a ratio of two currents, so it needs no voltage
across the replica's collector, which carries picoamperes at -40 C and tens
of microamperes at 125 C. The control block makes its charge bias as a
Delta-Vbe over an rppd, which follows IREF1's law, so the threshold follows
the input feed's reference over temperature and sheet resistance. The output
feed's reference is 85 % constant, and its ``sense`` is set for its own law.

While the charge path runs, ``rep`` lags ``fe`` through XRN by its
capacitance times the charge rate, about 0.1 V at the full rate. The replica
then answered late, and ``fb`` ran past its final value before the hand-over
(Design failures, Replica base behind the charge). XMCI copies a fixed
fraction of the charge current into ``rep`` through XMCJ, which ``ready``
opens, and so leads ``rep`` by about the lag.

The latch powers up busy. XCQ1 holds ``cmp`` at ground and XCQ2 holds
``busy`` at the supply while it rises, and the leak XMQK1 to XMQK3 holds
``cmp`` low until the charge bias is up, so a supply ramp with ``en`` tied
high runs the same sequence as a wake-up.

The control block holds the clamp until its charge bias runs (``arm``,
from XMGU to XMGP), because XMQT needs that bias to hold ``cmp`` low. While
the supply rises, a reference generator's own mirror can pass a current
into the pin before its gate settles, and with the clamp released that
current would charge ``fb`` and set the latch with no threshold against it.
The clamp holds the pin instead. The Delta-Vbe cell alone took 90 ns at tt
and 155 ns at ss_hot to start from its leak, so XMSU and XMSV pull its
mirror gate down until ``arm`` rises, and the bias is up within 15 ns of
``en``.

The control block opens both headers at once when ``en`` falls, and the
input stage follows the output stage by about 10 ns (a weak pull-down against
XCA1), because the fall of ``c1`` pulls the base of Q3 down through the
interstage capacitor. The clamp follows the input stage. At wake-up the
stage's off signal falls when its feed's ``busy`` falls and ``en`` is high,
and the input stage waits for the output stage. The header's gate then falls
through a weak NMOS, so the header closes over some 50 ns and the cascode
base, charged from the divider, stays ahead of the collector.

.. list-table:: Power-down devices of each feed (input / output where they differ)
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - XQR9
     - npn13G2 Nx=1
     - ninth unit, senses the replica's current
   * - XQD1 to XQD4
     - npn13G2 Nx=10, diode-connected
     - replica collector stack
   * - XMF
     - hv PMOS w=10u l=0.45u
     - follower collector switch
   * - XMFN, XMFP
     - hv NMOS w=2u l=0.45u, hv PMOS w=4u l=0.45u
     - tie the follower's collector to ``fb`` until the hand-over
   * - XMC
     - hv NMOS w=4u l=0.45u
     - clamp of ``fb``
   * - XMRC
     - hv NMOS w=4u l=0.45u
     - clamp of the reference pin, which takes the reference in power-down
   * - XMRR
     - hv PMOS w=20u l=0.45u ng=2
     - passes the reference to XRI and ``fb`` once ready
   * - XMDD, XMDS
     - hv NMOS w=1u l=2u, hv NMOS w=2u l=0.45u
     - diode that takes the reference until ready, and its switch
   * - XMCB, XMCW
     - hv NMOS w=0.6u l=2u, hv NMOS w=1u l=0.45u
     - copy of the reference's diode and its switch, off once ready
   * - XMCD, XMCO
     - hv PMOS w=20u (ng=2) and w=240u (ng=24), l=1u
     - charge mirror, gain 12
   * - XMCS
     - hv PMOS w=4u l=0.45u
     - charge path switch, off once ready
   * - XMCI, XMCJ
     - hv PMOS w=0.3u l=1u / 1.5u, and w=0.3u l=0.45u
     - lead into ``rep`` and its switch
   * - XMQA, XMQB
     - hv PMOS w=2u l=1u, hv NMOS w=2u l=1u
     - ninth unit's collector diode and its cascode on ``fb``
   * - XMQC
     - hv PMOS w=3.2u / 4.6u, l=1u
     - mirror into the comparator (``sense``)
   * - XMQT, XMQW
     - hv NMOS w=1u l=2u, hv NMOS w=1u l=0.45u
     - threshold, a copy of the charge bias, and its switch
   * - XMQR
     - hv NMOS w=2u l=0.45u
     - latch reset by the clamp
   * - XMQL
     - hv PMOS w=0.5u l=2u
     - latch
   * - XMQK1 to XMQK3
     - hv NMOS w=0.3u l=10u, in series
     - power-up leak on ``cmp``
   * - XCQ1, XCQ2
     - cap_cmim 6 um square
     - power-up state of the latch
   * - XMIN1, XMIP1, XMIN2, XMIP2
     - hv NMOS w=1u, hv PMOS w=2u, l=0.45u
     - inverters to ``busy`` and ``ready``

.. list-table:: Power-down devices outside the feeds
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - XMhead1, XMhead2 (lna_core)
     - hv PMOS w=700u l=0.45u ng=70
     - supply headers of ``vcc1`` and ``vcc2``, about 10 ohm at tt, in place of the 10 ohm rppds
   * - XMdrain1, XMdrain2 (lna_core)
     - hv NMOS w=2u l=0.45u
     - take ``vcc1`` and ``vcc2`` to ground with the header open
   * - xmcut1, xmcut2 (cascode_bias)
     - hv PMOS w=40u l=0.45u ng=4
     - divider cuts
   * - XMP1 to XMP12 (control)
     - hv NMOS w=0.3u l=10u in series, gates on ``vcc``
     - pull-down of ``en``, 0.85 uA at most with ``en`` high
   * - XMBN1 to XMBP2 (control)
     - hv NMOS w=1u, hv PMOS w=2u, l=0.45u
     - input buffer (``enb``, ``enp``)
   * - XMCP1 to XMCN3 (control)
     - hv PMOS w=4u, hv NMOS w=2u, l=0.45u
     - clamp, high unless ``enp`` and ``arm`` are high, and low while ``on1`` is high
   * - XMGU, XMGD (control)
     - hv PMOS w=0.3u l=10u, hv NMOS w=2u l=2u
     - ``armb``, low once the charge bias passes about a tenth of its current
   * - XMGN, XMGP (control)
     - hv NMOS w=1u, hv PMOS w=2u, l=0.45u
     - inverter to ``arm``
   * - XMSS (control)
     - hv PMOS w=4u l=0.45u
     - supply switch of the Delta-Vbe cell
   * - XMSA, XMSB, XMSC (control)
     - hv PMOS w=16u l=2u ng=2
     - the cell's mirror and its output
   * - XMSK (control)
     - hv PMOS w=4u l=2u
     - bias of the cascode's gate
   * - XMSN, XMK1, XMK2 (control)
     - hv NMOS w=4u l=2u
     - cascode of the wide unit and its gate bias
   * - XQSA, XQSB (control)
     - npn13G2 Nx=1 and Nx=8
     - Delta-Vbe pair
   * - XRS (control)
     - rppd w=1u l=10.2u, 2690 ohm
     - sets the charge bias, about 20 uA at tt
   * - XMST1, XMST2 (control)
     - hv NMOS w=0.3u l=10u
     - start-up leak
   * - XMSU, XMSV (control)
     - hv NMOS w=1u l=2u, hv NMOS w=1u l=0.45u
     - start-up kick, on while ``en`` is high and ``arm`` low
   * - XMSD, XMSO (control)
     - hv NMOS w=2u l=2u, hv NMOS w=1u l=0.45u
     - charge bias diode and its pull-down
   * - XMAP1, XMAP2, XMAP5, XMAN1, XMAN2, XMAN5 (control)
     - hv PMOS w=4u l=0.45u, hv NMOS w=0.3u l=4u
     - input stage on, NOR of ``enb``, ``busy1`` and ``off2``
   * - XCA1 (control)
     - cap_cmim 11.5 um square
     - input stage delay at entry
   * - XMDP1, XMDP2, XMDN1, XMDN2 (control)
     - hv PMOS w=4u, hv NMOS w=1u, l=0.45u
     - output stage on, NOR of ``enb`` and ``busy2``
   * - XMAN3, XMAP3, XMDN3, XMDP3 (control)
     - hv NMOS w=1u, hv PMOS w=2u, l=0.45u
     - off signals
   * - XMAN4, XMAP4, XMDN4, XMDP4 (control)
     - hv NMOS w=0.3u l=5u, hv PMOS w=10u l=0.45u
     - header gates, quick to open and slow to close

``benches/blocks/power_down.sp`` runs the whole amplifier on the schematic
with the board supply and 1 nH bond wires at ``vcc`` and ground, and ``en``
driven through 1 kohm with 100 ps edges. Each reference falls to zero within
0.3 V of the pad supply, as a generator fed from it would, behind 1 Mohm and
50 fF. The first run ramps the supply in 100 ns with ``en`` low, raises ``en``
at 2 us and lowers it at 5 us. Three more runs ramp the supply in 100 ns with
``en`` tied to the supply through 1 kohm, and in 10 us with ``en`` tied high
and held low. The peak Vce is the largest over every npn13G2 and the whole of
each run, and a run whose transient stops short fails. Wake-up runs from
``en`` crossing half the supply until the collector currents of Q2 and Q4
stay within 2 % of their values before entry. Entry runs until both are below
1 % of those values. The supply current is read from 1.6 to 1.95 us, and the
charge path's current 1 us after ``en`` rises. A corner takes about 30 s.

.. list-table:: Power-down testbench, benches/blocks/power_down.sp (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VCC current in power-down (uA)
     - 0.003
     - 0.041
     - 0.002
     - 0.002
     - 0.265
   * - IREF1 / IREF2 pin in power-down (V)
     - 0.021 / 0.021
     - 0.043 / 0.034
     - 0.013 / 0.016
     - 0.012 / 0.015
     - 0.038 / 0.030
   * - Q2 / Q4 collector current (mA)
     - 2.307 / 2.789
     - 2.707 / 2.368
     - 1.554 / 2.591
     - 2.118 / 3.295
     - 3.697 / 2.913
   * - hand-over after en, input / output (ns)
     - 299 / 222
     - 534 / 381
     - 464 / 315
     - 276 / 168
     - 198 / 164
   * - wake-up, input / output (ns)
     - 700 / 755
     - 1281 / 1177
     - 1163 / 843
     - 466 / 593
     - 478 / 683
   * - entry, input / output (ns)
     - 26.6 / 9.5
     - 40.9 / 12.6
     - 52.5 / 10.0
     - 18.3 / 7.4
     - 24.6 / 9.5
   * - peak charge current, input / output (uA)
     - 332 / 330
     - 202 / 198
     - 253 / 271
     - 338 / 410
     - 411 / 379
   * - charge current 1 us after en (uA)
     - 1.7e-07
     - 3.7e-05
     - 2.4e-11
     - 1.2e-09
     - 0.00033
   * - en input current with en high (uA)
     - 0.456
     - 0.237
     - 0.382
     - 0.848
     - 0.478
   * - peak Vce, wake-up and entry (V)
     - 1.235
     - 1.227
     - 1.300
     - 1.421
     - 1.392
   * - peak Vce, 100 ns ramp, en tied high (V)
     - 1.234
     - 1.222
     - 1.299
     - 1.420
     - 1.385
   * - peak Vce, 10 us ramp, en tied high (V)
     - 1.232
     - 1.223
     - 1.196
     - 1.420
     - 1.385
   * - peak Vce, 10 us ramp, en low (V)
     - 0.200
     - 0.162
     - 0.279
     - 0.212
     - 0.114

No npn13G2 passes 1.5 V at any instant. The largest transient Vce comes
from the output replica while the charge path runs at ss_cold (1.300 V) and
from the input follower at entry at ff_hot (1.392 V). At ff_cold the largest
is Q1's settled 1.421 V. The rest are the settled values of the RF devices.
The wake-up misses 1 us for the input stage at ss_hot and ss_cold. The input
device carries no emitter degeneration, so its 2 % band is 0.5 mV at ``fe``,
a fifth of the replica's, and after the hand-over the feed loop takes two to
four of its time constants (170 ns at tt to 280 ns at ss_hot) to get there
(Design failures, Wake-up beyond 1 us at ss_hot, and Reference late or
absent at power-up). The testbench runs with a gmin of 1e-13, because with
the default the 10 us ramp with ``en`` tied high stopped at 1.2 V of supply
in the Delta-Vbe cell at ff_hot.
