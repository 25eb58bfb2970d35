Cascode base bias
=================

The cascode_bias block sets the bases of the two common-base devices of the
amplifier. Q2 (npn13G2, Nx=6) is stacked on the input device Q1 (two Nx=5
halves, 2.4 mA at 27 C) and Q4 (Nx=8) on the second stage device Q3 (Nx=8,
2.7 mA at 27 C).
Both stage currents are proportional to absolute temperature and are set
outside this block. The collectors of Q2 and Q4 reach the supply through coils
with no DC drop, and the emitters of Q1 and Q3 sit at ground, so each cascode
splits the supply between its two devices. The block places each cascode base
at about one Vbe above half the supply, which gives both devices of a stage
close to half the supply from collector to emitter at every corner.

Each output has its own divider: a resistor from the supply to the output, and
a second resistor from the output to a stack of two diode-connected npn13G2.
The outputs share nothing but the supply and ground, so no common impedance
couples the two stages at RF.

Ports
-----

====== ======================================
Port   Function
====== ======================================
vcc    supply, 2.25 to 2.75 V
vss    ground and substrate
cas1   base of Q2, the input stage cascode
cas2   base of Q4, the output stage cascode
off1   input stage off, high in power-down
off2   output stage off, high in power-down
====== ======================================

Circuit
-------

With an upper resistor Ru, a lower resistor Rl and a diode voltage Vd, each
output sits at

.. math::

   V_{cas} = 2 V_d (1 - k) + k V_{CC}, \qquad k = R_l / (R_u + R_l)

less the drop of the cascode base current across the divider's source
resistance. The Vce of Q1 (or Q3) is this voltage less the Vbe of Q2 (or Q4).

The stack diodes carry about 23 uA on a single emitter, a seventeenth of the
current density of Q2 (400 uA per emitter), so their Vbe is about 75 mV lower
than that of Q2. The base current of Q2 also pulls the output down by about
32 mV at tt through the 10 kohm source resistance of the divider. Equal
resistors (k = 0.5) would therefore leave Q1 about 0.1 V below half the
supply, too close to the 1.25 V floor at 2.75 V. The upper resistor has two
segments and the lower one three segments of the same size, so k is 0.6. This
lifts the outputs by 0.1 (VCC - 2 Vd), which is 100 to 150 mV, and lowers the
weight of the diode voltage to 0.8. The lower weight also cancels most of the
temperature slope, because the low-density diodes fall faster with temperature
than Q2 does at its PTAT current.

A 4:3 divider (k = 0.57) was used first. It put Q2 at 1.529 V in this
testbench with slow HBTs at 125 C and the high supply, a crossing that the
five corners leave out, because there the base current of Q2 drops the output
by 0.12 V and the rest of the supply lands on Q2. The 3:2 divider holds Q2 at
1.486 V there, and Q4 at 1.487 V.

=================== ============= ======================== =====================================================
Instance            Device        Size                     Reason
=================== ============= ======================== =====================================================
xrupper1, xrupper2  rppd          w=0.5u l=15.4u b=1       two segments (about 16 kohm)
xrlower1, xrlower2  rppd          w=0.5u l=15.4u b=2       three segments (about 24 kohm)
xqupper1, xqupper2  npn13G2       Nx=1                     Vbe tracking, smallest device
xqlower1, xqlower2  npn13G2       Nx=1                     Vbe tracking, smallest device
xcbase1a to 1d      cap_cmim      w=16u l=16u, four        0.387 pF each, 1.55 pF on cas1 at tt
xcbase2a to 2d      cap_cmim      w=16u l=16u, four        0.387 pF each, 1.55 pF on cas2 at tt
=================== ============= ======================== =====================================================

Each divider is fed from ``vcc`` through an hv PMOS (xmcut1, xmcut2, w=40u
l=0.45u in four fingers, about 165 ohm at tt) whose gate is the stage's off
signal. In power-down the switch opens the divider at its top, so the divider
draws nothing and the cascode base falls through the lower rppd and the stack
to the collector of the stage, which its header has already taken to ground.
A switch at the foot would leave the upper rppd drawing VCC into the
pulled-down base, 155 uA per divider at tt. At wake-up the switch closes when
the feed hands over, and the cascode base rises ahead of the collector,
because the header closes over tens of nanoseconds (Bias feed document,
Power-down and wake-up). The switch is about 1 % of the upper rppd and moves
the cascode base by a few millivolts.

=================== ============= ======================== =====================================================
Instance            Device        Size                     Reason
=================== ============= ======================== =====================================================
xmcut1, xmcut2      sg13_hv_pmos  w=40u l=0.45u ng=4       power-down cut at the divider's top
=================== ============= ======================== =====================================================

Resistances are given at the typical sheet resistance of 260 ohm per square.
The two branches draw 53 uA together at tt. The total resistance sets this
current, and the 3:2 ratio sets the headroom.

Decoupling
----------

A common-base stage with an inductive base is unstable at millimetre-wave
frequencies, so each base is decoupled at the device by four cap_cmim
instances, 1.55 pF per base (1.39 pF at the bcs corner), which hold the base
impedance to 3.3 to 4.0 ohm at 28 GHz. In the drawn core the four units share
one 2 x 2 plate beside their cascode device, and one strap of under 6 um joins
the plate to the base, about 9.5 pH by Grover's formula. The strap run of the
Layout document adds that strap and the plate's ground return to the extracted
core and records K and mu at every corner.

Headroom
--------

Every npn13G2 of the cascodes and of the block must see at most 1.5 V from
collector to emitter at every corner, and Q1 to Q4 must each see between 1.25
and 1.5 V at the 2.75 V supply. The stack diodes sit at one Vbe (0.63 to
0.82 V).

The cascode base current moves with beta. At ss_hot the wcs HBT models and
the 125 C temperature bring beta down to about 250, the base currents of Q2
and Q4 rise to 13.5 and 14.7 uA, and the outputs drop by 0.15 and 0.16 V. Q1
then sees 0.94 V and Q2 1.31 V, Q3 0.93 V and Q4 1.32 V, inside the limits of
the 2.25 V supply. At the fast corners beta is high and the base currents
pull the outputs down by at most 34 mV (cas2 at ff_hot).

Testbench
---------

benches/blocks/cascode_bias.sp loads the block with both cascodes. The supply
ramps from 0 to vdd in 100 ns. Q1 and Q3 are forced to their PTAT currents,
2.4 mA and 2.7 mA times T/300.15 K, by current sources from their emitters to
ground. The 2.7 mA in Q3 was the output stage's current with a PTAT IREF2.
IREF2 is now 85 % constant over temperature, and in the amplifier Q3 carries
2.79 mA at tt, 2.38 mA at ss_hot and 3.29 mA at ff_cold (the tran run named
under Results), so the testbench loads Q4 harder at 125 C and less at -40 C,
where the amplifier's own transient testbench holds the Vce limit. A diode-connected
replica carrying the same current drives each base through a unity-gain
buffer, so the emitters sit within a few millivolts of ground. The idle
figures are read at the end of a 1 us transient, and the impedance of each
output comes from AC runs at 1 kHz and 28 GHz with a 1 A probe at that
output alone. The testbench uses gear integration, because the
trapezoidal rule stalls in the stack diodes during the ramp at ss_hot.

The testbench prints one ``name = number`` line per figure:

============================== ==========================================
Name                           Figure
============================== ==========================================
cas1, cas2                     output voltages (V)
vce_q1 to vce_q4               Vce of Q1 to Q4 (V)
vce_upper1 to vce_lower2       Vce of the stack diodes (V)
ib_q2, ib_q4                   base current of Q2 and Q4 (A)
idd                            supply current of the block (A)
r_cas1, r_cas2                 output resistance at 1 kHz (ohm)
z_cas1, z_cas2                 output impedance at 28 GHz (ohm)
============================== ==========================================

Results
-------

Every figure comes from the schematic, with no wire loads, and was made by
``python3 tools/blockrun.py benches/blocks/cascode_bias.sp --corner <corner>``
at seed 1, one run per corner, with the log in
build/blocks/cascode_bias/<corner>/run.log. The stack column gives the highest
Vce of the four diodes.

======= ====== ====== ====== ====== ====== ====== ======
Corner  cas1   cas2   Q1     Q2     Q3     Q4     stack
        (V)    (V)    (V)    (V)    (V)    (V)    (V)
======= ====== ====== ====== ====== ====== ====== ======
tt      2.070  2.067  1.235  1.263  1.238  1.260  0.750
ss_hot  1.711  1.697  0.938  1.311  0.933  1.316  0.633
ss_cold 1.979  1.976  1.088  1.161  1.091  1.159  0.816
ff_cold 2.303  2.303  1.429  1.320  1.432  1.316  0.822
ff_hot  2.135  2.132  1.386  1.361  1.390  1.356  0.644
======= ====== ====== ====== ====== ====== ====== ======

In the amplifier Q3 also carries 51 ohm of emitter degeneration, which this
testbench leaves out, so Q3 sees about 143 mV less there at its 2.79 mA at tt
(``signoff sim signoff/raslna28.toml tran --corner tt``, extracted). The
amplifier's own transient testbench reports the largest Vce over every
npn13G2.

At 2.75 V the four cascode devices lie between 1.316 and 1.432 V, at least
66 mV inside the 1.25 to 1.5 V window. The highest Vce at any corner is
1.432 V (Q3 at ff_cold). The runs at the crossings of the supply,
temperature and process ranges are in the crossings document.

The same runs give the supply current, the base currents, the source
resistance of each output at 1 kHz and its impedance at 28 GHz:

======= ===== ===== ===== ====== ====== ====== ======
Corner  idd   Ib Q2 Ib Q4 R cas1 R cas2 Z cas1 Z cas2
        (uA)  (uA)  (uA)  (kohm) (kohm) (ohm)  (ohm)
======= ===== ===== ===== ====== ====== ====== ======
tt      53.5  3.19  3.51  9.97   9.96   3.64   3.63
ss_hot  60.3  13.47 14.66 11.18  11.09  3.31   3.30
ss_cold 31.0  2.30  2.55  11.02  11.02  3.31   3.31
ff_cold 62.0  0.63  0.69  8.82   8.81   4.04   4.03
ff_hot  83.2  3.66  3.92  8.80   8.71   4.04   4.03
======= ===== ===== ===== ====== ====== ====== ======

Against the 2.2 mA that Q3 carried before the output feed went to 54 times
the reference, only the output stage moves. Q4's base current rises by about
a quarter, cas2 falls by 1 to 35 mV, and Q3 gives up 6 to 44 mV of Vce to Q4,
the most at ss_hot.
