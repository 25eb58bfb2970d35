Design failures
===============

Each failure below was met while the first cut of the amplifier was built. Every figure comes
from the schematic, at tt unless a corner is named. The amplifier's figures come from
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
amplifier's own mismatch rows run under signoff, which loads the mismatch libraries itself.
