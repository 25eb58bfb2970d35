Crossings
=========

The locked corners pair slow silicon with the low supply and fast silicon
with the high supply, and put the kit's resistor, capacitor and HBT sections
on the same side. The specification's ranges (2.5 V +-10 %, -40 to 125 C and
the kit's process corners) also allow the combinations that these five
corners leave out. Each block's shortest testbench is run once at each of
these crossings, outside CI, before the corners count as closed.

The crossings are defined in ``tools/crossings.toml`` with the keys of a
``[[corner]]`` of the limits file. ``tools/blockrun.py`` reads them beside
the locked corners, so ``python3 tools/blockrun.py DECK --corner NAME`` takes a
crossing by name, and a name that is already a locked corner is refused.
Each reference current follows the corner's temperature and the kit's
``rsh_rppd`` by its own law (IREF1 PTAT, IREF2 15 % PTAT and 85 % constant),
as at the locked corners.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - HBT
     - rppd and MIM
     - Supply (V)
     - Temperature (C)
     - Why
   * - ``ss_cold_high``
     - wcs
     - wcs
     - 2.75
     - -40
     - Vbe is highest, so the cascode bases sit highest and Q1 and Q3 take
       their largest share of the high supply.
   * - ``ss_hot_high``
     - wcs
     - wcs
     - 2.75
     - 125
     - beta is lowest, so the cascode base current pulls both bases down
       and Q2 and Q4 take the most of the high supply.
   * - ``ff_hot_low``
     - bcs
     - bcs
     - 2.25
     - 125
     - the largest stage and follower currents meet the least supply, which
       is the saturation case of the cascodes and of the feeds' follower
       and replica.
   * - ``fast_hbt_slow_passives``
     - bcs
     - wcs
     - 2.75
     - 125
     - the high sheet resistance moves the feeds' ratio furthest from N
       and the follower sees its highest Vce, while the larger MIMs pull the
       tanks down.
   * - ``slow_hbt_fast_passives``
     - wcs
     - bcs
     - 2.75
     - 125
     - the low beta of slow devices acts through the cascode divider at the
       high supply, while the smaller MIMs push the tanks up and away from
       26 GHz.

The temperature and supply of the two last crossings were chosen from runs
of the three testbenches below at all four combinations of -40 and 125 C with
2.25 and 2.75 V, made with
``python3 tools/blockrun.py DECK --corner NAME --crossings FILE`` and a file
of those combinations that is not kept. Those runs were made on the
schematic, with the 4:3 cascode divider and before the amplifier testbench
took the extracted core. For both pairings, 125 C at 2.75 V gave the largest
Vce in the cascode bias and amplifier testbenches, and no combination gave a
lower S21 or a higher noise figure than the locked ss_hot corner. The same
runs with all four sections slow showed that 125 C at 2.75 V loads the
cascodes more than -40 C does, which is why ``ss_hot_high`` stands beside
``ss_cold_high``.

Testbenches
-----------

``make crossings`` draws the core, extracts it with
``signoff extract signoff/lna_core.toml`` into
``build/extracted/lna_core.spice``, and then runs each testbench below at
every crossing. It prints the figures and stops with a non-zero status at the
first run that fails. A run fails when ngspice reports an error, when a
testbench prints no figure or a figure that is not finite, and when the
amplifier's post script cannot read one of its files. The whole target took
about 20 s, most of it the drawing and the extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Netlist
     - Figures
   * - bias_feed
     - ``benches/blocks/bias_feed.sp``
     - schematic, ``spice/bias_feed.spice``
     - stage currents and their ratio error, largest Vce, overshoot and settling, as in the bias feed notes
   * - cascode_bias
     - ``benches/blocks/cascode_bias.sp``
     - schematic, ``spice/cascode_bias.spice``
     - base voltages, Vce of Q1 to Q4 and the stack, base currents and impedances, as in the cascode bias notes
   * - amplifier
     - ``benches/blocks/amplifier.sp``
     - extracted core, ``build/extracted/lna_core.spice`` (capacitance only), with the coils of ``spice/lna.spice``
     - the rows of the rf testbench and the largest settled Vce of any npn13G2

The amplifier testbench includes the extracted core and ``spice/lna.spice``
itself, because the rf and tran testbenches run under signoff only at the
locked corners. It holds an S-parameter copy and a noise copy of the
amplifier, each on its own chip ground with a 1 nH bond wire at the supply
and the ground pad. The supply and the references hold their DC values in
the ``.sp`` and ``.noise`` runs, and ramp in a 3.99 us transient whose last
point gives the settled Vce. The noise copy has a noiseless 50 ohm source and
load, so the noise factor is F = 1 + vin^2/(4 k T0 50 ohm) with T0 = 290 K,
where vin is the input-referred noise. The feed share is taken over the
output noise with the source's own term at 290 K added, which is the
amplifier's output noise times F/(F-1).

``python3 -m raslna28.amplifier_post`` reads the run folder that
``tools/blockrun.py`` names in ``$BLOCK_DIR`` and computes the figures with
the package's Touchstone reader, worst-point search, K and mu, feed share
and Vce code. It reads the feeds' devices from the extracted netlist
(``--core build/extracted/lna_core.spice``). ``make crossings`` passes it to
``tools/blockrun.py`` with ``--post``.

Results
-------

The amplifier figures below were made with Q3's degeneration at 51 ohm and
IREF2 15 % PTAT, and the cascode bias figures with Q3 forced to 2.7 mA PTAT,
by
``python3 tools/blockrun.py DECK --corner CROSSING --figures`` for the deck
named in each table heading, with the amplifier's post script as
``make crossings`` passes it. The bias feed figures come from the same run
of ``make crossings``, with the output feed and Q3's degeneration as in
``lna_core``. The bias feed and cascode bias figures come from the schematic blocks, with no
wire loads. The amplifier figures come from the extracted core (capacitance
only) with the lumped coils. The logs are in
``build/blocks/<deck>/<crossing>/``.

.. list-table:: Bias feed, benches/blocks/bias_feed.sp (schematic)
   :header-rows: 1

   * - Crossing
     - IREF1 / IREF2 (uA)
     - Ic in (mA)
     - Ic in vs 48*IREF1 (%)
     - Ic out (mA)
     - Ic out / IREF2
     - Feed current (uA)
     - Largest Vce (V)
     - Vce peak in the ramp (V)
     - Overshoot in / out (%)
     - Settling in / out (us)
   * - ss_cold_high
     - 35.31 / 43.93
     - 1.597
     - -5.78
     - 2.676
     - 60.9
     - 126.3
     - 1.299
     - 1.625
     - 0.01 / 0.00
     - 0.81 / 0.84
   * - ss_hot_high
     - 60.30 / 47.68
     - 2.825
     - -2.38
     - 2.392
     - 50.2
     - 166.2
     - 1.298
     - 1.313
     - 0.01 / 0.00
     - 0.71 / 0.90
   * - ff_hot_low
     - 73.69 / 58.28
     - 3.718
     - +5.10
     - 2.900
     - 49.8
     - 181.7
     - 1.298
     - 1.315
     - 0.83 / 0.00
     - 0.51 / 0.41
   * - fast_hbt_slow_passives
     - 60.30 / 47.68
     - 3.122
     - +7.89
     - 2.453
     - 51.5
     - 148.4
     - 1.404
     - 1.406
     - 0.06 / 0.00
     - 0.76 / 0.46
   * - slow_hbt_fast_passives
     - 73.69 / 58.28
     - 3.363
     - -4.92
     - 2.828
     - 48.5
     - 203.4
     - 1.298
     - 1.329
     - 0.00 / 0.00
     - 0.58 / 0.57

The feed works at every crossing. The input feed's ratio error is largest at
``fast_hbt_slow_passives`` (+7.9 %, against +5.2 % at the locked ff_hot
corner in the bias feed notes), and its largest settled Vce (1.404 V, the
input feed's follower) is also found there. The output feed's ratio follows IREF2's law
and moves with temperature by design, and Q3's current stays between 2.39 and
2.90 mA. The largest overshoot, 0.83 % at ``ff_hot_low`` (the input feed),
stays below the 2.84 % of the input feed at the locked ff_cold corner. The
ramp peak of 1.625 V at ``ss_cold_high`` is the output replica's, as in the
bias feed notes' Supply ramp. The entries near 1.30 V are the input device's
collector held by the testbench.

.. list-table:: Cascode bias, benches/blocks/cascode_bias.sp (schematic)
   :header-rows: 1

   * - Crossing
     - cas1 (V)
     - cas2 (V)
     - Q1 (V)
     - Q2 (V)
     - Q3 (V)
     - Q4 (V)
     - Stack (V)
     - idd (uA)
     - Ib Q2 / Q4 (uA)
     - Z cas1 / cas2 at 28 GHz (ohm)
   * - ss_cold_high
     - 2.290
     - 2.288
     - 1.399
     - 1.349
     - 1.402
     - 1.347
     - 0.828
     - 52.4
     - 2.23 / 2.47
     - 3.31 / 3.31
   * - ss_hot_high
     - 2.035
     - 2.025
     - 1.262
     - 1.486
     - 1.260
     - 1.487
     - 0.651
     - 79.5
     - 12.63 / 13.53
     - 3.31 / 3.30
   * - ff_hot_low
     - 1.818
     - 1.815
     - 1.070
     - 1.178
     - 1.074
     - 1.174
     - 0.629
     - 58.4
     - 4.06 / 4.43
     - 4.04 / 4.03
   * - fast_hbt_slow_passives
     - 2.123
     - 2.120
     - 1.374
     - 1.373
     - 1.378
     - 1.368
     - 0.637
     - 69.5
     - 3.60 / 3.84
     - 3.32 / 3.31
   * - slow_hbt_fast_passives
     - 2.064
     - 2.055
     - 1.291
     - 1.457
     - 1.290
     - 1.458
     - 0.659
     - 93.1
     - 12.87 / 13.86
     - 4.03 / 4.02

The stack column gives the highest Vce of the four diodes. The cascode bias
holds every device under the specification's 1.5 V at every crossing, and at
the 2.75 V crossings it keeps Q1 to Q4 inside the 1.25 to 1.5 V window of the
cascode bias notes. The tightest case is ``ss_hot_high``, where Q4 sees
1.487 V (13 mV of margin) and Q2 1.486 V (14 mV), with Q3 at 1.260 V and Q1
at 1.262 V (10 and 12 mV above the floor). Q4 and Q2 also come within 43 mV
of the limit at ``slow_hbt_fast_passives`` (1.458 and 1.457 V). The
testbench forces Q1 to its PTAT current of 3.18 mA at 125 C, which is more
than the slow feed delivers (2.83 mA in the bias feed table), and Q3 to
3.58 mA at 125 C, where the output feed gives Q3 3.20 mA at ss_hot with
2.75 V (``signoff sim signoff/raslna28.toml tran --corner ss_hot --samples
30 -j 2``, extracted core). Both stages are therefore loaded harder here than
in the amplifier.

In the earlier record of ``make crossings`` (schematic), the 4:3 divider
(k = 0.57) put Q2 at 1.529 V at ``ss_hot_high`` and at 1.5002 V at
``slow_hbt_fast_passives``, over the 1.5 V limit, and Q1 fell to 1.219 V and
1.248 V, under the floor. Slow HBTs at 125 C have the lowest beta, and the
base current of Q2 (12.2 uA) dropped the divider's output by 0.12 V through
its 10.2 kohm source resistance, so the rest of the high supply landed on
Q2. The 3:2 divider (k = 0.6) lifts both outputs and gives 1.486 V and
1.457 V on Q2 at these two crossings.

.. list-table:: Amplifier, benches/blocks/amplifier.sp (extracted core)
   :header-rows: 1

   * - Crossing
     - S21, least over 26 to 30 GHz (dB)
     - S11, most over the band (dB)
     - NF, most over the band (dB)
     - Feed share at 28 GHz (%)
     - K, least from 0.1 to 84 GHz
     - mu, least from 0.1 to 84 GHz
     - Largest settled Vce (V)
   * - ss_cold_high
     - 13.63 (26 GHz)
     - -11.59 (30 GHz)
     - 2.39
     - 0.93
     - 1965
     - 1.047
     - 1.407 (a half of Q1)
   * - ss_hot_high
     - 11.78 (30 GHz)
     - -11.20 (30 GHz)
     - 3.97
     - 1.12
     - 1996
     - 1.046
     - 1.412 (Q2)
   * - ff_hot_low
     - 13.74 (26 GHz)
     - -14.37 (26 GHz)
     - 2.85
     - 1.60
     - 2865
     - 1.056
     - 1.128 (Q2)
   * - fast_hbt_slow_passives
     - 14.22 (26 GHz)
     - -14.08 (26 GHz)
     - 2.76
     - 1.35
     - 2415
     - 1.046
     - 1.414 (input feed follower)
   * - slow_hbt_fast_passives
     - 11.51 (30 GHz)
     - -12.11 (30 GHz)
     - 3.97
     - 1.32
     - 2403
     - 1.056
     - 1.413 (Q2)

The whole amplifier meets every row of the rf testbench (S21 at least 10 dB,
S11 at most -8 dB, the noise figure at most 4.5 dB, the feed share at most
3 %, K and mu at least 1) and the 1.5 V Vce limit at every crossing. K stays
above the project's goal of 500. S11 is worst at 30 GHz with slow
transistors and at 26 GHz with fast ones, and so is S21 except at
``ss_cold_high``, where it is worst at 26 GHz. The noise figure is worst at
30 GHz everywhere. K is least between 32.2 and 34.4 GHz, and mu is least at
0.1 GHz, where the output's own loss sets it. The smallest Vce margin is
86 mV, on the input feed's follower at ``fast_hbt_slow_passives``. At
``ss_hot_high`` Q2 sees 1.412 V in the amplifier against 1.486 V in the
cascode bias testbench, mainly because the slow feed gives Q1 less current
than that testbench forces. The row ``vce_max_ss_hot_high`` of
``signoff/raslna28.toml`` holds this case at signoff with the tran
testbench, and reads 1.4125 V (``signoff sim signoff/raslna28.toml tran
--corner ss_hot``, nominal run at 2.75 V, extracted core).

On the extracted core, ``slow_hbt_fast_passives`` gives 11.51 dB of S21, next
to the 11.49 dB of the locked ss_hot corner (``signoff sim
signoff/raslna28.toml rf --corner ss_hot``, extracted core), and its noise
figure (3.97 dB) stays under that of ss_hot (4.05 dB). The amplifier figures
above come from ``make crossings`` on the current design. The cascode bias
testbench forces its own currents, so the change of Re3 and IREF2 leaves its
table as it was.

Every row of the rf testbench and the Vce limit hold at every crossing, and
neither block testbench misses a limit at any crossing.
