raslna28 datasheet
==================

raslna28 is a 26 to 30 GHz low-noise amplifier, delivered as hard IP for the receive path of a
point-to-point backhaul transceiver on IHP SG13G2. It has two npn13G2 cascodes. The input stage
is inductively degenerated and sets the noise figure and the input match, and the output stage
drives 50 ohm through an L-section. Each stage takes its base bias from a replica mirror with a
beta-helper follower, which reaches the RF base through an RC filter and an rppd ballast, so
the bias path's noise is filtered far below the band. The drawn core (``lna_core``) contains
every device but the four coils, which are placed outside it.

.. code-block:: text

                                    VCC --Rs1-- vcc1 --Cb1          VCC --Rs2-- vcc2 --Cb2
                                                 |                               |
                                                Lc1                             Lc2
                                                 |                               |
   RFIN --Lg-- in --Cin--+-- Q1/Q2 cascode ----- c1 --Cis--+-- Q3/Q4 cascode -- c2 --Cout-- RFOUT
                         |        |                        |        |                  |
                        Rb1      e1                       Rb2      Re3               Rout
                         |        |                        |        |                  |
         IREF1 -- feed_in (Rf, Cf)  Le               feed_out (Rf, Cf) -- IREF2       GND
                                  |
                                 GND          cascode_bias: bases of Q2 and Q4
                                              pad decoupling: Cd with damping Rd at VCC

Figures in this document say where they come from. "Extracted" means the drawn core with
Magic's capacitance extraction and the lumped coils, "schematic" means ``spice/`` as written,
and "model" means the Verilog-A model with the parameters fitted at that corner. Unless a
figure names another run, it comes from one run of ``signoff run signoff/raslna28.toml``,
which simulates the extracted core at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input, DC-blocked by Cin. The reference plane is the outer end of Lg.
   * - RFOUT
     - output
     - 50 ohm RF output, DC-blocked by Cout and held at ground by Rout (2 kohm). The reference
       plane is the core's ``out`` port.
   * - VCC
     - supply
     - 2.5 V +-10 %
   * - GND
     - ground
     - RF ground and substrate (net ``vss`` in the netlists)
   * - IREF1
     - input
     - reference current of the input-stage feed
   * - IREF2
     - input
     - reference current of the output-stage feed
   * - EN
     - input
     - CMOS level in the VCC domain, high for on, low for power-down. Left open it reads low,
       through a chain of twelve long hv NMOS with their gates at VCC.

Neither pads nor bond wires are part of the IP, and the S-parameters below are referred to the
planes above. The testbenches place a 1 nH bond wire at the supply pad and another at the
ground pad, and refer both RF ports to the chip ground inside them. ``lna_core`` has the ports
``in e1 c1 c2 out vcc vcc1 vcc2 vss iref1 iref2 en``. Lg (382 pH) runs from RFIN to ``in``, Le
(112 pH) from ``e1`` to ground, Lc1 (541 pH) from ``vcc1`` to ``c1`` and Lc2 (478 pH) from
``vcc2`` to ``c2``. Each coil is modelled with a Q of 12 at 28 GHz.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VCC
     - 2.25
     - 2.5
     - 2.75
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - IREF1, IREF2 at 27 C and 260 ohm rppd sheet resistance
     -
     - 50
     -
     - uA
   * - IREF1, IREF2 against their laws below
     - -0.3
     -
     - 0.3
     - %
   * - Reference pin voltage, settled
     - 1.48
     -
     - VCC - 0.29
     - V
   * - EN high
     - VCC - 0.3
     -
     - VCC
     - V
   * - EN low
     - 0
     -
     - 0.3
     - V

Both reference currents are inversely proportional to the rppd sheet resistance, and they
follow different temperature laws:

.. list-table::
   :header-rows: 1

   * - Pin
     - Law
     - Made on chip by
   * - IREF1
     - 50 uA x (T / 300.15 K) x (260 ohm / rsh)
     - a Delta-Vbe/R generator
   * - IREF2
     - 50 uA x (0.15 T / 300.15 K + 0.85) x (260 ohm / rsh)
     - 7.5 uA at 27 C from a Delta-Vbe/R generator and 42.5 uA from a bandgap voltage across an
       rppd, summed at the pin

IREF1 must be PTAT, because the input feed's mirror ratio and the noise match rest on it.
IREF2 is mostly constant over temperature, so the output stage keeps its current at the cold
corners, where it sets the input compression point. The output feed's mirror carries a
Delta-Vbe term that stays PTAT, so Q3's current falls by about 11 % from -40 to 125 C under
this law, where a PTAT IREF2 would almost double it.

The testbenches draw each law from an hv PMOS mirror on the chip's own supply. Like an on-chip
generator it delivers nothing within about 0.1 V of VCC and never drives a pin above the
supply. Averaged over the last microsecond of the tran testbench's settling, it delivers each
law within 0.3 % at every corner (0.29 % low for IREF2 at ss_cold), and every figure in this
document was shown at that accuracy. The generator must hold its law with the pin as high as
VCC less 0.29 V: the pins settle between 1.48 V (IREF1 at ff_hot) and 1.96 V (IREF2 at
ss_cold, with VCC at 2.25 V) (``signoff sim signoff/raslna28.toml tran --corner CORNER``,
extracted). A generator that leaves saturation there, or whose law is further off, moves the
stage currents, and the input stage most, because Q1 has no emitter degeneration at DC. Supply,
references and EN may come up in any order, and the supply may rise in 100 ns or in 10 us
(Power-down and wake-up).

The corners are tt (2.5 V, 27 C), ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C), ff_cold
(2.75 V, -40 C) and ff_hot (2.75 V, 125 C). Slow corners take the kit's wcs resistors,
capacitors and HBTs, fast ones bcs.

Electrical characteristics
--------------------------

Min and max are taken over the five corners and typ is tt. The band is 26 to 30 GHz, and a
"worst" figure is the worst point of the band. The source names the bench of one sign-off run
(``signoff run signoff/raslna28.toml``): rf, tran and the model bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - S21, worst over the band
     - 11.64 (ss_hot)
     - 14.07
     - 15.59 (ff_cold)
     - dB
     - extracted, rf
   * - S21 at 28 GHz
     - 12.22 (ss_hot)
     - 14.63
     - 16.30 (ff_cold)
     - dB
     - extracted, rf
   * - Peak of S21
     - 27.5 (ss_hot)
     - 29.0
     - 30.3 (ff_cold)
     - GHz
     - extracted, rf
   * - S11, worst over the band
     - -14.06 (ff_hot)
     - -13.22
     - -10.82 (ss_hot)
     - dB
     - extracted, rf
   * - S22, worst over the band
     - -14.38 (ff_hot)
     - -12.55
     - -10.93 (ss_cold)
     - dB
     - extracted, rf
   * - S12, worst from 0.1 to 84 GHz
     - -90.1 (ff_cold)
     - -83.9
     - -77.7 (ss_hot)
     - dB
     - extracted, rf
   * - Noise figure, worst over the band
     - 1.61 (ff_cold)
     - 2.52
     - 4.02 (ss_hot)
     - dB
     - extracted, rf
   * - Noise figure at 28 GHz
     - 1.56 (ff_cold)
     - 2.40
     - 3.78 (ss_hot)
     - dB
     - extracted, rf
   * - Both feeds' share of the output noise at 28 GHz
     - 0.93 (ss_cold)
     - 1.22
     - 1.61 (ff_hot)
     - %
     - extracted, rf
   * - Gain of a -40 dBm tone at 28 GHz
     - 12.17 (ss_hot)
     - 14.65
     - 16.37 (ff_cold)
     - dB
     - extracted, tran
   * - Input 1 dB compression at 28 GHz
     - -21.04 (ss_cold)
     - -20.90
     - -20.61 (ff_hot)
     - dBm
     - extracted, model bench
   * - Input 1 dB compression at 28 GHz
     - -21.05 (ss_cold)
     - -20.90
     - -20.62 (ff_hot)
     - dBm
     - model
   * - Input third-order intercept at 28 GHz, two tones
     - -11.76 (ss_cold)
     - -11.45
     - -10.88 (ff_cold)
     - dBm
     - extracted, model bench
   * - Input third-order intercept at 28 GHz, two tones
     - -11.75 (ss_cold)
     - -11.44
     - -10.88 (ff_cold)
     - dBm
     - model
   * - DC power
     - 10.48 (ss_cold)
     - 13.80
     - 19.23 (ff_hot)
     - mW
     - extracted, tran
   * - Input stage current
     - 1.61 (ss_cold)
     - 2.31
     - 3.60 (ff_hot)
     - mA
     - extracted, tran
   * - Output stage current
     - 2.51 (ss_hot)
     - 2.95
     - 3.47 (ff_cold)
     - mA
     - extracted, tran
   * - Largest Vce of any npn13G2, settled
     - 1.131 (ss_cold)
     - 1.232
     - 1.420 (ff_cold)
     - V
     - extracted, tran

The compression and intercept rows come from the model bench, on the same extracted core: the
transistors' 1 dB point from its tone levels and their IIP3 from its two-tone run.
The noise figure is F = 1 + vin^2/(4 k 290 K 50 ohm), where vin is the input-referred noise
density of a ``.noise`` run whose source and load are noiseless, so it keeps its definition at
the hot and cold corners. The feed share sums the ``.noise`` contributions of every device with
a terminal on a net of either feed, over the output noise plus the source's own term at 290 K.
The input stage's current follows IREF1 and is PTAT, and the output stage's follows IREF2 and
falls a little with temperature, so the output stage compresses at nearly the same input level
at every corner. With the slow HBTs at 125 C and a 2.75 V supply, a combination that the
corners leave out, the largest Vce is 1.411 V.

The specification budgets 2.4 mA for the input stage, 2.2 mA for the output stage and 0.2 mA
for the feeds at tt. The input stage draws 2.31 mA, within its budget. The output stage draws
2.95 mA, 0.75 mA over its budget, because with 2.62 mA the degeneration and reference law that
keep S21 at ss_hot near 11.5 dB left the worst input P1dB near -22 dBm (Amplifier document,
Compression). The departure costs about 1.9 mW, and the DC power at tt is 13.80 mW against the
24 mW row.

The specification's limits on these figures are S21 at least 10 dB and S11 at most -8 dB over
the band at every corner, a noise figure at most 3.3 dB at tt and 4.5 dB at every corner, a
feed share at most 3 %, DC power at most 24 mW at tt, input P1dB at least -22 dBm at ss_hot on
the model, and Vce at most 1.5 V. The project holds the model's input P1dB to -22 dBm at every
corner as well (the row ``ip1db_model_every_corner``). S11 at most -12 dB at tt and IIP3 at
least -10 dBm are stretch rows. The IIP3 stretch row is missed at every corner and stands on ``signoff/pending``.

Power-down and wake-up
----------------------

EN low powers the IP down. The headers of vcc1 and vcc2 open, the coil returns are pulled to
ground, the cascode dividers are cut at their top, each feed's compensation node is clamped to
ground and each reference pin is held low, where the reference current flows. EN high wakes it.
Until a feed is ready its reference biases the feed's charge path, which lifts the compensation
node with 7.2 times the reference (200 to 400 uA) until a ninth replica unit sees about three
quarters of the final current. Then the reference passes to the compensation node, the
follower's collector switch and the stage's header close, and the cascode base rises ahead of
the header. At entry the output stage goes off about 10 ns before the input stage. A supply
that rises with EN tied high runs the same sequence. The order of supply, references and EN is
free. A reference that comes late, or not at all, drives no charge and holds its stage off, so
the largest Vce stays under 1.5 V until it flows, and the stage then wakes as from EN.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VCC current in power-down, references on (uA)
     - at most 10
     - 0.013
     - 0.198
     - 0.004
     - 0.004
     - 0.390
   * - reference pin in power-down (V)
     - at most 0.5
     - 0.021
     - 0.043
     - 0.016
     - 0.015
     - 0.038
   * - wake-up (ns)
     - at most 1000
     - 779
     - 1239
     - 1160
     - 706
     - 706
   * - power-down entry (ns)
     - at most 200
     - 36
     - 56
     - 56
     - 34
     - 33
   * - largest Vce of any npn13G2 at any instant (V)
     - at most 1.5
     - 1.268
     - 1.252
     - 1.192
     - 1.429
     - 1.423
   * - charge paths still on 1 us after EN rises
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - largest Vce with both references 1 us late or absent (V)
     - at most 1.5
     - 1.233
     - 1.223
     - 1.192
     - 1.425
     - 1.410

The figures come from the benches ``tran_pd`` and ``tran_late`` of one sign-off run on the
extracted core (``signoff run signoff/raslna28.toml``). The wake-up runs from EN crossing VCC/2 until
both stages' supply currents, read in their collector coils, stay within 2 % of their settled
values and the gain of a -40 dBm 28 GHz tone is within 0.5 dB of its settled value. The gain is
read from 1 ns bursts ending every 100 ns from 100 ns to 1 us after EN rises and once settled, so
the figure is bounded from above to within 100 ns. Entry runs from EN crossing VCC/2 until both
currents are below 1 % of nominal. The largest Vce is taken over every npn13G2 and every time
point of power-up with a 100 ns and a 10 us supply ramp, each with EN tied high and held low,
of the wake-up and of the entry. ``tran_late`` ramps the supply in 100 ns with EN tied high and
switches both references on over 100 ns, 1 us after the ramp, and then runs 10 us with them
absent. The power-down current is the higher of two reads, before the wake-up and at the end of
the 10 us ramp with EN held low. It is 0.39 uA at ff_hot and 0.20 uA at ss_hot, and falls to
13 nA at tt and 4 nA at the cold corners.

The wake-up misses 1 us at ss_hot and ss_cold. Q1 has no emitter degeneration, so its 2 % band
is about 0.5 mV at the follower's emitter, and after the hand-over the feed's loop needs two to
four of its own time constants (280 ns at ss_hot) to get there. The slower header that keeps Q2
under 1.5 V at ff_cold adds about 120 ns at ss_cold. The attempts are recorded in the Design
failures document.

Compression
-----------

The input 1 dB compression point is the specification's row on the model at ss_hot, where it
is -20.71 dBm against the -22 dBm limit, and the project holds it at every corner, where its
worst is -21.05 dBm at ss_cold. The model's fifth-order term puts its 1 dB point on
the transistors' own at the same corner, interpolated between tone levels 2 dB apart, and its
third-order term puts its IIP3 on the transistors' two-tone IIP3. The table sets them beside
each other. Every figure comes from the model bench of one sign-off run (``signoff run
signoff/raslna28.toml``, extracted and model), and the small-signal gain from the rf bench of
the same run. The output P1dB is the input P1dB plus the gain, less 1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain at 28 GHz (dB)
     - Input P1dB, transistors (dBm)
     - Output P1dB, transistors (dBm)
     - IIP3, transistors (dBm)
     - Input P1dB, model (dBm)
     - IIP3, model (dBm)
   * - tt
     - 14.63
     - -20.90
     - -7.27
     - -11.45
     - -20.90
     - -11.44
   * - ss_hot
     - 12.22
     - -20.70
     - -9.48
     - -11.55
     - -20.71
     - -11.54
   * - ss_cold
     - 14.29
     - -21.04
     - -7.75
     - -11.76
     - -21.05
     - -11.75
   * - ff_cold
     - 16.30
     - -20.98
     - -5.68
     - -10.88
     - -20.98
     - -10.88
   * - ff_hot
     - 14.64
     - -20.61
     - -6.97
     - -11.07
     - -20.62
     - -11.07

The transistors' IIP3 lies 9.2 (ss_hot) to 10.1 dB (ff_cold) above their 1 dB point from the
tone levels, where a pure cubic would put it 9.6 dB above, so c5 is negative at four corners
and positive at ff_cold. Each side of the two-tone test gives its own intercept, and the one
from the product at 29.5 GHz lies 0.6 to 0.9 dB below the one from 26.5 GHz at every corner.
The lower is the figure.

The specification's 1.5 V holds settled and through every power transition, but not under
signal at the 2.75 V corners. In the transistors' -21 dBm tone, the level nearest the 1 dB
point, Q2 reaches 1.652 V collector to emitter at ff_cold, 1.647 V at ff_hot and 1.538 V at tt,
against 1.484 V at ss_hot and 1.418 V at ss_cold (the row ``vce_compression``, which stands on
``signoff/pending``). A -25 dBm tone, 4 dB below the 1 dB point, already puts Q2 at 1.521 V at
ff_cold and 1.526 V at ff_hot, and a -27 dBm tone at 1.474 and 1.483 V (the model bench's
headroom deck of the same run, rerun at those levels outside CI, extracted). The kit card's
vce_max is 1.6 V.

The output stage compresses first. Its current follows IREF2, which is 85 % constant over
temperature, so the five corners compress within 0.45 dB of each other. With a PTAT IREF2 the
cold corners compressed about 5 dB below the hot ones (-25.3 dBm on the transistors at both
cold corners). The tone lasts about 3 ns, far shorter than the feeds' filter time
constants, so the bias is held at its quiescent point. A -22 dBm tone held for 700 ns at ss_hot
settles about 0.10 dB below its 4 ns gain as the bias follows it (``make long_tone``,
extracted), which puts a held tone's 1 dB point at ss_hot near -21.4 dBm, an estimate worked
out in the Amplifier document.

Stability
---------

Rollett's K and the Edwards-Sinsky mu are taken from 0.1 to 84 GHz with a 1 nH bond wire at the
supply pad and at the ground pad and the on-chip decoupling (20 pF damped by 7 ohm at the pad,
and 5 pF at each coil's return). The least K is 1790 (ss_cold) and the least mu is 1.046
(ss_hot), which lies at 0.1 GHz, where the output's own loss sets it (extracted, rf of the
sign-off run).

Extraction gives capacitance only, so a run outside CI adds inductances estimated from the
drawn lengths of the ground returns, the cascode-base straps, the supply straps and the signal
lines to Cin, Cis and Cout to a copy of the extracted core (``make straps``). With them, K falls
to 85 at ss_hot, at 84 GHz, and mu stays at 1.046. The inductances, and what the run leaves
out, are listed in the Layout document.

Mismatch
--------

Ten fixed-seed mismatch samples are part of every sign-off run: at tt the worst S21 over the
band lies between 13.41 and 14.36 dB and the worst noise figure between 2.41 and 2.63 dB, at
ff_cold the worst S11 between -14.12 and -10.28 dB, and at ss_hot the worst S21 between 11.22
and 12.16 dB (extracted, rf). Thirty-sample runs at every corner, on the core before the power-down path, are recorded in
the Mismatch document. Their worst noise figure is 4.37 dB at ss_hot against the 4.5 dB limit, and their
least S21 is 11.01 dB at ss_hot.

The input compression point has the least margin over mismatch at ss_cold, where the project's
row ``ip1db_model_mismatch_ss_cold`` runs ten samples of the model bench. In the sign-off run
six of them lost the tone deck's operating point on the finger-merged netlist, so the row has
no figure and stands on ``signoff/pending``. The four that ran give -21.80, -21.28, -20.91 and
-20.74 dBm (extracted and model). The specification's row judges the nominal run at ss_hot.

The extracted netlist holds each feed's eight replica units as one device, which the kit's
mismatch library draws once, so extracted mismatch runs are pessimistic for the stage currents.

Behavioural model
-----------------

``model/lna.va`` is a Verilog-A model of the whole amplifier between RFIN and RFOUT, which
OpenVAF compiles into ``build/lna.osdi`` (``make model``). Both ports are 50 ohm. The input is
a noiseless 50 ohm resistor with a white noise current of density

.. math::

   \overline{i_n^2} = \frac{4 k T_0 (F - 1)}{50\ \Omega}, \qquad T_0 = 290\ \mathrm{K},

which gives the noise figure F with a 50 ohm source. The input voltage passes two band-pass
resonators of unit peak gain,

.. math::

   H(s) = G \prod_{i=1}^{2} \frac{s\,\omega_i / Q_i}{s^2 + s\,\omega_i / Q_i + \omega_i^2},

each written as two first-order state equations with ``ddt``. The filtered signal x, in peak
volts at the load, passes an odd polynomial

.. math::

   y = x - c_3 x^3 - c_5 x^5 .

Two tones of peak x1 and x2 at the load give products of 3/4 c3 x1^2 x2 and 3/4 c3 x1 x2^2, so
c3 sets the two-tone intercept, and c5, which adds little to a small product, sets the 1 dB
point. The input is held at the polynomial's first turning point, where
1 - 3 c3 x^2 - 5 c5 x^4 = 0, and the output with it. A negative c5 can leave no turning point,
and the input is then held where the slope has climbed back to 1, at x^2 = -3 c3 / (5 c5).
Either way the output never falls as the input rises and stays bounded. The output is a source
of 2y behind 50 ohm, so a matched load sees y and S21 is H.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Description
     - Unit
   * - ``gain_db``
     - G, the gain constant of H (the peak of S21 is lower, because the resonators are
       staggered)
     - dB
   * - ``f1``, ``q1_factor``
     - centre and Q of the first resonator
     - Hz, 1
   * - ``f2``, ``q2_factor``
     - centre and Q of the second resonator
     - Hz, 1
   * - ``nf_db``
     - noise figure, white, sized from the worst of the band
     - dB
   * - ``c3``
     - third-order coefficient, positive
     - 1/V^2
   * - ``c5``
     - fifth-order coefficient, of either sign
     - 1/V^4
   * - ``z0``
     - port resistance, 50 by default
     - ohm

The model bench (``python3 -m raslna28.modelbench``, the bench ``model`` of the sign-off)
fits the parameters at each corner from four short runs of the extracted amplifier. An
S-parameter sweep from 18 to 38 GHz gives H, fitted to abs(S21) in dB with the band's points
weighted three times. A ``.noise`` run over the band gives the worst noise figure. A transient
with a 28 GHz tone at -40 dBm and from -27 to -17 dBm in 2 dB steps, one level after another on
the same amplifier, gives the transistors' 1 dB point, counted from the gain at -40 dBm. A
transient with two tones at 27.5 and 28.5 GHz at -50, -55 and -60 dBm a tone gives their IIP3,
read from the products at 26.5 and 29.5 GHz over 1.2 to 3.2 ns. The IIP3 is read at the first
level, going down, whose products both rise 3 dB a dB to within 0.1 dB to the next level, and
the bench fails when no two neighbouring levels do, because a product on the simulation's floor
or bent by the fifth order would rise otherwise. The amplifier as built reads at -50 dBm at
every corner, with slopes of 2.959 to 3.041.

c3 is sized so that the model's two-tone intercept equals the transistors' lower side,
c3 = 4 / (3 g1 g2 v^2), where g1 and g2 are abs(H) at the two tones and v is the peak voltage of
the intercept's input power on 50 ohm. c5 is then sized so that the model's gain at the
transistors' 1 dB point lies 1 dB below its gain at -40 dBm. The fit fails when the
transistors' IIP3 lies less than about 6.5 dB above their 1 dB point, because the polynomial
would then be held before it reaches the 1 dB point.

The bench then runs the compiled model for S21 at 28 GHz, for a power sweep from -40 to 0 dBm
in 0.5 dB steps (the input P1dB) and for the same two tones at the level the transistors'
IIP3 was read at (IIP3). It prints
``ip1db_dbm`` and ``iip3_dbm`` of the model, ``iip3_transistor_dbm``, the transistors' two-tone
IIP3, ``iip3_error_db``, the difference between the two, and ``s21_error_db``, the difference
between the model's and the transistors' S21 at 28 GHz. It writes ``model_sweep.csv`` and
``two_tone.csv`` in its run folder for the compression curve. The two-tone runs add about 22 s
a corner on the extracted core.

.. list-table:: Parameters fitted at each corner (extracted)
   :header-rows: 1

   * - Corner
     - gain_db
     - f1 (GHz)
     - q1_factor
     - f2 (GHz)
     - q2_factor
     - nf_db
     - c3 (1/V^2)
     - c5 (1/V^4)
     - S21 error at 28 GHz (dB)
     - IIP3 error (dB)
   * - tt
     - 16.994
     - 20.711
     - 1.092
     - 31.013
     - 2.130
     - 2.516
     - 6.43
     - -11.4
     - 0.000
     - 0.007
   * - ss_hot
     - 14.439
     - 19.928
     - 1.117
     - 29.321
     - 2.203
     - 4.023
     - 11.48
     - -97.3
     - 0.004
     - 0.009
   * - ss_cold
     - 16.695
     - 20.165
     - 1.101
     - 30.283
     - 2.272
     - 2.389
     - 7.47
     - -30.1
     - 0.002
     - 0.008
   * - ff_cold
     - 18.901
     - 21.552
     - 1.066
     - 32.614
     - 2.012
     - 1.608
     - 3.84
     - 16.5
     - 0.002
     - 0.002
   * - ff_hot
     - 16.927
     - 21.329
     - 1.081
     - 31.754
     - 1.980
     - 2.788
     - 5.89
     - -4.3
     - 0.001
     - 0.006

The parameters come from the model bench of one sign-off run (``signoff run
signoff/raslna28.toml``). The band-pass fit lies within 0.009 dB of the transistors over the
band at every corner, and the model's gain comes within 0.13 dB of the transistors' at every
tone level up to the first one past the 1 dB point, each counted from its gain at -40 dBm. The project's row
``model_iip3_agreement`` holds the IIP3 error to 1 dB at every corner.

To use the model in a system deck, load the compiled model and give it a card of one corner:

.. code-block:: spice

   .model lna_ss_hot lna gain_db=14.4394 f1=19.9277e9 q1_factor=1.11676 f2=29.3207e9
   + q2_factor=2.20350 nf_db=4.0230 c3=11.483 c5=-97.279
   nlna rfin rfout 0 lna_ss_hot
   .control
   pre_osdi build/lna.osdi
   .endc

The instance name must begin with N, and ``pre_osdi`` must run before the circuit is read. The
model holds for signals around the band. It has no temperature or supply of its own and no DC
path. Its ports are matched, where the transistors' S11 and S22 reach -10.8 to -14.4 dB at their
worst in the band. Its noise figure is flat across the band, and its polynomial is memoryless,
so it knows nothing of the bias feeds' response to a long, strong tone, and its two intercept
sides are equal where the transistors' differ by 0.6 to 0.9 dB.

Curves
------

.. figure:: curves_s_parameters.png

   S21, S11 and S22 at the five corners (extracted, rf).

.. figure:: curves_noise.png

   Noise figure over the band at the five corners (extracted, rf).

.. figure:: curves_compression.png

   Output against input power at 28 GHz at ss_hot, the model and the transistors (extracted),
   with each one's two-tone IIP3 from the model bench.

.. figure:: lna_core_layout.png

   The drawn core.

The curves are drawn by ``make curves`` (``tools/curves.py``) from the run folders of
``signoff run signoff/raslna28.toml`` (``two_tone.csv`` and ``model_sweep.csv`` of the model
bench) and of the compression testbench at ss_hot (``python3 tools/blockrun.py
benches/blocks/lna_compression.sp --corner ss_hot``, extracted, whose 1 dB point is -20.66 dBm
against the model bench's -20.70 dBm).

Not run
-------

- Harmonic balance and a periodic steady state. Compression and intercept come from transients
  and from the model.
- Two-tone runs of the transistors at other spacings, or swept in level beyond the model
  bench's three levels. The model bench reads the IIP3 at 27.5 and 28.5 GHz only.
- Inductance in the extraction, other than the estimated straps of ``make straps``. Mutual
  inductance, metal resistance of the straps and the substrate's resistance are left out.
- The coils and the pads as drawn. The coils are lumped with a Q of 12.
- A tone held at the 1 dB point. The held tone's 1 dB point at ss_hot is an estimate from a
  -22 dBm tone held for 700 ns.
- The second receive band, which is later work.
- Supply ramps other than 100 ns and 10 us, and EN toggled while the supply ramps.
- References that come on at other delays than 1 us after a 100 ns ramp, or that fall away
  while EN is high.
- The power-down figures over mismatch. ``tran_pd`` runs at the nominal device values only.
- EN left fully open. The testbenches hold it low through 1 kohm.
