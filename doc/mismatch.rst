Mismatch
========

Each stage current is copied from the replica of its bias feed, so it follows the difference
between the base-emitter voltages of the replica and the RF device. In the kit's mismatch
libraries every npn13G2 instance draws an area factor with a sigma of 10 %, whatever its emitter
count. The factor scales the saturation current, the junction capacitances and the resistances
of that instance. Every rppd instance draws its sheet resistance (1.5 % sigma) and its width and
length (10 nm sigma each).

A difference dVbe moves the RF device's current by gm dVbe/(1 + gm Rdeg), where Rdeg is the
degeneration on the RF side: the device's emitter resistance, the coil's loss and (Rf + Rb)/beta.
The replica's emitter rppd does not enter, because the loop holds the replica at the reference
current. Q3 has 40 ohm of emitter degeneration, and the output stage current moves by about 3 %.
Q1 has only its coil, and at ff_cold, where beta is near 3000, (Rf + Rb)/beta is a few ohms, so
the input stage current moved by 12 % with one replica unit and one Q1. Q1's own draw also moves
its junction capacitances, and S11 follows both through the real part of the input impedance.

Matching
--------

Independent instances in parallel average their draws. The replica of each feed is therefore
eight npn13G2 units of Nx=1 in parallel (XQR1 to XQR8), and Q1 is two Nx=5 halves (XQ1a, XQ1b).
Each row of the drawn core places the replica's units four on each side of the RF device, so
that the replica's centroid falls on the RF device's. The input row reads
R R R R Q1a Q1b R R R R, with the two halves side by side, and the output row reads
R R R R Q3 R R R R. The eight units run at a lower current density than one, so the replica
emitter rppd was raised by the difference in Vbe, to 2135 ohm (input) and 4060 ohm (output),
which keeps the stage currents at tt at 2.30 mA and 2.17 mA.

The table below is a schematic record. It was made before the core was drawn, while the
schematic still carried estimated wire loads, and compares the matching steps at ff_cold. Each
line is thirty fixed-seed samples of ``signoff sim signoff/raslna28.toml rf --corner ff_cold
--samples 30`` and of the same command for ``tran``. The first two lines were run on copies of
the netlist that are not kept in the project: the first with one replica unit, rdeg at 1010 ohm
and 2927 ohm and Q1 as one Nx=10 device, the second with Q1 as one Nx=10 device.

.. list-table:: Matching steps at ff_cold, thirty samples (schematic)
   :header-rows: 1

   * - Replica
     - Q1
     - S11 worst (dB)
     - S11 sigma (dB)
     - Input stage current sigma (%)
   * - one Nx=1 unit
     - one Nx=10 device
     - -7.72
     - 1.53
     - 11.7
   * - eight Nx=1 units
     - one Nx=10 device
     - -8.53
     - 1.23
     - 8.2
   * - eight Nx=1 units
     - two Nx=5 halves
     - -10.00
     - 1.01
     - 6.2

The split of Q1 costs little at nominal: at ff_cold the worst noise figure is 1.563 dB with the
halves against 1.561 dB with one device, and the worst S11 is -11.84 dB against -11.70 dB
(schematic, the same commands without ``--samples``).

The resistors were left at their sizes. With every npn13G2 held at its typical area
(``mm_ok=0`` on each instance, in a copy not kept in the project), thirty samples of the tran
testbench at ff_cold give a sigma of 0.64 % for the input stage current and 0.58 % for the
output stage current, which comes from the rppd and MIM draws alone (schematic).

Devices of the extracted core
-----------------------------

Every row of ``signoff/raslna28.toml`` runs on the extracted core, which
``signoff extract signoff/lna_core.toml`` writes to ``build/extracted/lna_core.spice``. LVS
merges parallel devices of one size, and the extracted netlist carries them as follows.

.. list-table:: Matched devices in the extracted netlist
   :header-rows: 1

   * - Drawn
     - Extracted
     - Mismatch draws
   * - input feed replica, eight npn13G2 Nx=1 (XQR1 to XQR8)
     - one npn13G2 nx=8 (X60)
     - one
   * - output feed replica, eight npn13G2 Nx=1 (XQR1 to XQR8)
     - one npn13G2 nx=8 (X61)
     - one
   * - Q1, two npn13G2 Nx=5 (XQ1a, XQ1b)
     - two npn13G2 nx=5 (X67, X68)
     - two
   * - Q3, one npn13G2 Nx=8
     - ``xstage2_xq3``
     - one

The kit's mismatch library (``sg13g2_hbt_mod_mismatch.lib``) draws the area factor once per
instance with the same 10 % sigma whatever its Nx. Each merged replica is therefore drawn as
one unit would be, and the extracted runs give the replica's draw no averaging. Q1's halves keep
their two draws. Against the eight units that are drawn, the extracted figures below are
pessimistic, most of all for the input stage, whose small degeneration passes the replica's
draw on almost whole.

Because the halves of Q1 lose their names in the merge, the tran testbench reads the input
stage's current at the collector of Q2 (``ic_stage1_ma``), which carries it, and the output
stage's current at Q3 (``ic_stage2_ma``).

Thirty-sample record
--------------------

Every figure below comes from the extracted core (capacitance only) with thirty fixed-seed
samples at each corner, from ``signoff sim signoff/raslna28.toml rf --corner CORNER --samples
30`` and ``signoff sim signoff/raslna28.toml tran --corner CORNER --samples 30``, read from each
sample's run folder under ``build/signoff/raslna28.sim.rf/`` and
``build/signoff/raslna28.sim.tran/``. Nominal is the corner without mismatch, and sigma is the
sample standard deviation over the thirty samples. The rf testbench holds one copy of the
amplifier for the S-parameters and another for noise. Each copy draws its own mismatch, so a
sample's noise figure does not come from the same draw as its S-parameters.

.. list-table:: Worst S11 over 26 to 30 GHz (dB), limit -8 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - -13.30
     - -12.17
     - -14.18
     - 0.53
   * - ss_hot
     - -10.87
     - -9.64
     - -12.48
     - 0.73
   * - ss_cold
     - -11.27
     - -10.22
     - -12.45
     - 0.60
   * - ff_cold
     - -12.35
     - -10.55
     - -13.82
     - 0.88
   * - ff_hot
     - -14.21
     - -12.20
     - -15.36
     - 0.86

.. list-table:: Worst S21 over 26 to 30 GHz (dB), limit 10 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 14.86
     - 14.27
     - 15.53
     - 0.34
   * - ss_hot
     - 12.79
     - 12.50
     - 13.41
     - 0.26
   * - ss_cold
     - 13.71
     - 13.25
     - 14.23
     - 0.25
   * - ff_cold
     - 15.87
     - 15.23
     - 16.82
     - 0.39
   * - ff_hot
     - 15.58
     - 15.00
     - 16.23
     - 0.33

.. list-table:: Worst noise figure over 26 to 30 GHz (dB), limit 3.3 at tt and 4.5 elsewhere (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 2.49
     - 2.68
     - 2.38
     - 0.066
   * - ss_hot
     - 3.96
     - 4.27
     - 3.78
     - 0.111
   * - ss_cold
     - 2.44
     - 2.66
     - 2.30
     - 0.081
   * - ff_cold
     - 1.61
     - 1.71
     - 1.54
     - 0.041
   * - ff_hot
     - 2.72
     - 2.86
     - 2.63
     - 0.053

S11 is worst at 30 GHz at tt and at the slow corners and at 26 GHz at the fast corners. S21 is
worst at 26 GHz except at ss_hot and ss_cold, where most samples are worst at 30 GHz. The noise figure is worst at 30 GHz
at every corner.

.. list-table:: Feed share of the output noise at 28 GHz (%), limit 3 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
   * - tt
     - 1.230
     - 1.260
   * - ss_hot
     - 1.129
     - 1.168
   * - ss_cold
     - 0.928
     - 0.954
   * - ff_cold
     - 1.244
     - 1.266
   * - ff_hot
     - 1.637
     - 1.673

The tran testbench prints each stage's settled collector current (``ic_stage1_ma`` at Q2 and
``ic_stage2_ma`` at Q3) before the reference step. The figures gate nothing.

.. list-table:: Settled stage currents (mA, extracted)
   :header-rows: 1

   * - Corner
     - Input nominal
     - Input mean
     - Input sigma
     - Output nominal
     - Output mean
     - Output sigma
   * - tt
     - 2.304
     - 2.327
     - 0.157 (6.7 %)
     - 2.176
     - 2.181
     - 0.066 (3.0 %)
   * - ss_hot
     - 2.714
     - 2.724
     - 0.100 (3.7 %)
     - 2.658
     - 2.662
     - 0.067 (2.5 %)
   * - ss_cold
     - 1.510
     - 1.527
     - 0.110 (7.2 %)
     - 1.477
     - 1.482
     - 0.047 (3.2 %)
   * - ff_cold
     - 2.051
     - 2.092
     - 0.223 (10.6 %)
     - 1.815
     - 1.821
     - 0.059 (3.2 %)
   * - ff_hot
     - 3.720
     - 3.754
     - 0.250 (6.7 %)
     - 3.327
     - 3.335
     - 0.099 (3.0 %)

The input stage current spreads by 6.7 % at tt and 10.6 % at ff_cold, against 4.2 % and 6.2 %
in the earlier schematic record of eight separately drawn units. That is close to the 11.7 % of
one replica unit in the matching steps above, as expected from a replica that is drawn once.
The output stage's spread, 2.5 to 3.2 %, is close to the 2.4 to 2.8 % of that record, because
its 40 ohm of degeneration holds it down.

Over the same samples the largest settled Vce stays at or below 1.433 V (ff_cold), K above
1510 and mu above 1.045 (ss_hot). The feed overshoot reached 9.15 % at ff_cold (7.43 %
nominal) with the input feed's Cc at 40 pF. With Cc at 45 pF, thirty samples of ``signoff sim
signoff/raslna28.toml tran --corner ff_cold --samples 30`` (extracted) give at most 6.43 %
(5.04 % nominal) against the 10 % row.

Rows
----

Two rows of ``signoff/raslna28.toml`` hold corners where mismatch was expected to come closest
to a limit, each over ten fixed-seed samples: ``s11_band_mismatch_ff_cold`` (worst S11 at most
-8 dB at ff_cold) and ``s21_band_mismatch_ss_hot`` (worst S21 at least 10 dB at ss_hot). The
specification's own mismatch rows hold S21 and the noise figure over ten samples at tt.

Neither project row is close to its limit on the extracted core. Over thirty samples the worst
S11 at ff_cold is -10.55 dB, 2.55 dB inside -8 dB, with the limit 4.9 sigma from the mean. The
worst S21 at ss_hot is 12.50 dB, 2.50 dB above 10 dB, with the limit 11 sigma from the mean. The
closest figures to a limit lie elsewhere. At ss_hot the worst S11 sample is -9.64 dB (1.64 dB
inside) and the worst noise figure sample is 4.27 dB, 0.23 dB under the 4.5 dB limit, which no
mismatch row holds at that corner.
