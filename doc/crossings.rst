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
``rsh_rppd``, as at the locked corners.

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
of those combinations that is not kept. For both pairings, 125 C at 2.75 V
gave the largest Vce in the cascode bias and amplifier testbenches, and no
combination gave a lower S21 or a higher noise figure than the locked ss_hot
corner. The same runs with all four sections slow showed that 125 C at
2.75 V loads the cascodes more than -40 C does, which is why ``ss_hot_high``
stands beside ``ss_cold_high``.

Testbenches
-----------

``make crossings`` runs each testbench below at every crossing, prints its
figures and stops with a non-zero status at the first run that fails. A run
fails when ngspice reports an error, when a testbench prints no figure or a
figure that is not finite, and when the amplifier's post script cannot read
one of its files. The whole target takes about 10 s.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Figures
   * - bias_feed
     - ``benches/blocks/bias_feed.sp``
     - stage currents and their ratio error, largest Vce, overshoot and settling, as in the bias feed notes
   * - cascode_bias
     - ``benches/blocks/cascode_bias.sp``
     - base voltages, Vce of Q1 to Q4 and the stack, base currents and impedances, as in the cascode bias notes
   * - amplifier
     - ``benches/blocks/amplifier.sp``
     - the rows of the rf testbench and the largest settled Vce of any npn13G2

The amplifier testbench includes ``spice/lna_core.spice`` and
``spice/lna.spice`` itself, because the rf and tran testbenches run under
signoff only at the locked corners. It holds an S-parameter copy and a noise
copy of the amplifier, each on its own chip ground with a 1 nH bond wire at
the supply and the ground pad. The supply and the references hold their DC
values in the ``.sp`` and ``.noise`` runs, and ramp in a 3.99 us transient
whose last point gives the settled Vce. The noise copy has a noiseless 50 ohm
source and load, so the noise factor is F = 1 + vin^2/(4 k T0 50 ohm) with
T0 = 290 K, where vin is the input-referred noise. The feed share is taken
over the output noise with the source's own term at 290 K added, which is the
amplifier's output noise times F/(F-1).

``python3 -m raslna28.amplifier_post`` reads the run folder that
``tools/blockrun.py`` names in ``$BLOCK_DIR`` and computes the figures with
the package's Touchstone reader, worst-point search, K and mu, feed share
and Vce code. ``make crossings`` passes it to ``tools/blockrun.py`` with
``--post``.

Results
-------

Every figure below comes from the schematic (``spice/``, estimated wire
loads, no extracted parasitics) and was made by ``make crossings``, which
runs ``python3 tools/blockrun.py DECK --corner CROSSING --figures`` for the
deck named in each table heading. The logs are in
``build/blocks/<deck>/<crossing>/``.

.. list-table:: Bias feed, benches/blocks/bias_feed.sp
   :header-rows: 1

   * - Crossing
     - IREF (uA)
     - Ic in (mA)
     - Ic in vs 48*IREF (%)
     - Ic out (mA)
     - Ic out vs 44*IREF (%)
     - Feed current (uA)
     - Largest Vce (V)
     - Vce peak in the ramp (V)
     - Overshoot in / out (%)
     - Settling in / out (us)
   * - ss_cold_high
     - 35.31
     - 1.602
     - -5.48
     - 1.455
     - -6.35
     - 112.2
     - 1.316
     - 1.608
     - 0.00 / 0.54
     - 0.60 / 0.41
   * - ss_hot_high
     - 60.30
     - 2.794
     - -3.47
     - 2.553
     - -3.79
     - 176.7
     - 1.300
     - 1.353
     - 0.00 / 0.00
     - 0.63 / 0.43
   * - ff_hot_low
     - 73.69
     - 3.723
     - +5.24
     - 3.442
     - +6.16
     - 194.5
     - 1.300
     - 1.337
     - 1.09 / 2.69
     - 0.42 / 0.34
   * - fast_hbt_slow_passives
     - 60.30
     - 3.118
     - +7.72
     - 2.871
     - +8.21
     - 158.7
     - 1.424
     - 1.498
     - 0.33 / 1.76
     - 0.47 / 0.44
   * - slow_hbt_fast_passives
     - 73.69
     - 3.339
     - -5.59
     - 3.046
     - -6.07
     - 216.4
     - 1.300
     - 1.368
     - 0.00 / 0.00
     - 0.46 / 0.31

The feed works at every crossing. Its ratio error is largest at
``fast_hbt_slow_passives`` (+8.2 % at the output, against +6.2 % at the
locked ff_hot corner in the bias feed notes), and its largest settled Vce
(1.424 V, the follower) is also found there. The overshoot stays below the
4.6 % of the locked ff_cold corner.

.. list-table:: Cascode bias, benches/blocks/cascode_bias.sp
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
     - 2.258
     - 2.261
     - 1.367
     - 1.382
     - 1.381
     - 1.368
     - 0.828
     - 51.1
     - 2.21 / 1.95
     - 3.31 / 3.30
   * - ss_hot_high
     - 1.992
     - 2.013
     - 1.219
     - 1.529
     - 1.258
     - 1.490
     - 0.651
     - 75.6
     - 12.17 / 10.41
     - 3.30 / 3.30
   * - ff_hot_low
     - 1.788
     - 1.793
     - 1.040
     - 1.209
     - 1.062
     - 1.187
     - 0.629
     - 56.7
     - 4.04 / 3.48
     - 4.03 / 4.02
   * - fast_hbt_slow_passives
     - 2.081
     - 2.087
     - 1.333
     - 1.414
     - 1.355
     - 1.392
     - 0.637
     - 67.4
     - 3.33 / 2.76
     - 3.31 / 3.30
   * - slow_hbt_fast_passives
     - 2.021
     - 2.038
     - 1.248
     - 1.500
     - 1.283
     - 1.465
     - 0.659
     - 88.9
     - 12.49 / 10.68
     - 4.02 / 4.01

The stack column gives the highest Vce of the four diodes. The cascode bias
misses the specification's 1.5 V Vce limit in its testbench at two
crossings, both slow transistors at 125 C and 2.75 V. At ``ss_hot_high`` Q2
sees 1.529 V, and at ``slow_hbt_fast_passives`` it sees 1.5002 V. At
``ss_hot_high`` the base current of Q2 (12.2 uA) drops the divider's output
by 0.12 V through its 10.2 kohm source resistance (``r_cas1`` of the same
run), and the rest of the high supply lands on Q2. Q1 falls to 1.219 V and
1.248 V there, below the 1.25 V floor that the cascode bias notes set at
2.75 V. The testbench forces Q1 to its PTAT current of 3.17 mA at 125 C,
which is more than the slow feed delivers (2.79 mA in the bias feed table),
so it is the harsher case of the two. The case stands on
``signoff/pending`` until the block is changed.

.. list-table:: Amplifier, benches/blocks/amplifier.sp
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
     - 12.01
     - -12.35
     - 2.38
     - 0.87
     - 2360
     - 1.047
     - 1.375 (Q1)
   * - ss_hot_high
     - 11.61
     - -11.84
     - 3.88
     - 1.06
     - 1880
     - 1.046
     - 1.460 (Q2)
   * - ff_hot_low
     - 13.66
     - -13.58
     - 2.76
     - 1.51
     - 2524
     - 1.056
     - 1.166 (Q2)
   * - fast_hbt_slow_passives
     - 13.61
     - -13.34
     - 2.76
     - 1.28
     - 2571
     - 1.046
     - 1.411 (input feed follower)
   * - slow_hbt_fast_passives
     - 11.80
     - -15.24
     - 3.79
     - 1.26
     - 1959
     - 1.056
     - 1.462 (Q2)

The whole amplifier meets every row of the rf testbench and the Vce limit at
every crossing. S21 is least at 26 GHz everywhere, and mu is least at
0.1 GHz, where it is set by the output's own loss. The smallest Vce margin
is 38 mV, on Q2 at ``slow_hbt_fast_passives``, where the block testbench
above misses the limit.
