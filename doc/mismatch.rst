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
current. Q3 has 51 ohm of emitter degeneration (40 ohm in the records below), and the output
stage current moved by about 3 %.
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
which kept the stage currents at tt at 2.30 mA and 2.17 mA. The output feed has since been
raised from 44 to 54 times its reference, with its emitter rppd at 4570 ohm, for more
compression headroom at ss_hot. The output stage then ran 2.62 mA at tt (extracted core, the
nominal tran run of the record below). Its degeneration is now 51 ohm and its reference 85 %
constant over temperature, with the emitter rppd at 5400 ohm, and it runs 2.79 mA at tt. The
records below were made before that change. After it, ten fixed-seed samples at each corner
gave a worst S21 over the band from 11.26 to 11.98 dB at ss_hot, a worst S11 from -13.81 to
-10.63 dB at ff_cold and a worst noise figure from 2.43 to 2.72 dB at tt (``signoff sim
signoff/raslna28.toml rf tran --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 4``, extracted).

The table below is a schematic record. It was made before the core was drawn, while the
schematic still carried estimated wire loads and the output feed copied 44 times its
reference, and compares the matching steps at ff_cold. Each line is thirty fixed-seed samples
of ``signoff sim signoff/raslna28.toml rf --corner ff_cold --samples 30`` and of the same
command for ``tran``. The first two lines were run on copies of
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

The record is of the design with the output feed at 54 times its reference and the tran
testbench integrating by the trapezoidal rule. Every figure below comes from the extracted core
(capacitance only) with thirty fixed-seed samples at each corner, from ``signoff sim
signoff/raslna28.toml rf --corner CORNER --samples 30 -j 2`` and ``signoff sim
signoff/raslna28.toml tran --corner CORNER --samples 30 -j 2``, read from each sample's run
folder under ``build/signoff/raslna28.sim.rf/`` and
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
     - -13.29
     - -12.24
     - -14.20
     - 0.53
   * - ss_hot
     - -10.86
     - -9.68
     - -12.50
     - 0.73
   * - ss_cold
     - -11.25
     - -10.28
     - -12.49
     - 0.60
   * - ff_cold
     - -12.35
     - -10.54
     - -13.81
     - 0.88
   * - ff_hot
     - -14.21
     - -12.20
     - -15.45
     - 0.86

.. list-table:: Worst S21 over 26 to 30 GHz (dB), limit 10 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 15.22
     - 14.73
     - 15.75
     - 0.26
   * - ss_hot
     - 13.24
     - 12.66
     - 13.72
     - 0.27
   * - ss_cold
     - 14.19
     - 13.70
     - 14.51
     - 0.20
   * - ff_cold
     - 16.20
     - 15.58
     - 16.81
     - 0.30
   * - ff_hot
     - 15.91
     - 15.47
     - 16.40
     - 0.24

.. list-table:: Worst noise figure over 26 to 30 GHz (dB), limit 3.3 at tt and 4.5 elsewhere (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 2.48
     - 2.67
     - 2.37
     - 0.064
   * - ss_hot
     - 3.95
     - 4.25
     - 3.75
     - 0.107
   * - ss_cold
     - 2.43
     - 2.65
     - 2.29
     - 0.078
   * - ff_cold
     - 1.61
     - 1.70
     - 1.53
     - 0.039
   * - ff_hot
     - 2.71
     - 2.86
     - 2.61
     - 0.052

In the nominal runs S11 is worst at 30 GHz at tt and at the slow corners and at 26 GHz at the
fast corners. A few samples turn the other way (3 of 30 at tt, 6 of 30 at ff_hot). S21 is
worst at 26 GHz except at ss_hot and ss_cold, where the nominal run is worst at 30 GHz, with 29
of 30 samples at ss_hot and 17 of 30 at ss_cold. The noise figure is worst at 30 GHz in every
run.

.. list-table:: Feed share of the output noise at 28 GHz (%), limit 3 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
   * - tt
     - 1.233
     - 1.257
   * - ss_hot
     - 1.133
     - 1.166
   * - ss_cold
     - 0.931
     - 0.952
   * - ff_cold
     - 1.246
     - 1.269
   * - ff_hot
     - 1.640
     - 1.669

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
     - 2.333
     - 0.156 (6.7 %)
     - 2.618
     - 2.623
     - 0.072 (2.8 %)
   * - ss_hot
     - 2.714
     - 2.728
     - 0.099 (3.6 %)
     - 3.191
     - 3.194
     - 0.075 (2.4 %)
   * - ss_cold
     - 1.510
     - 1.531
     - 0.110 (7.2 %)
     - 1.782
     - 1.786
     - 0.052 (2.9 %)
   * - ff_cold
     - 2.051
     - 2.100
     - 0.221 (10.5 %)
     - 2.179
     - 2.185
     - 0.064 (2.9 %)
   * - ff_hot
     - 3.720
     - 3.765
     - 0.249 (6.6 %)
     - 3.975
     - 3.983
     - 0.108 (2.7 %)

The input stage current spreads by 6.7 % at tt and 10.5 % at ff_cold, against 4.2 % and 6.2 %
in the earlier schematic record of eight separately drawn units. That is close to the 11.7 % of
one replica unit in the matching steps above, as expected from a replica that is drawn once.
The output stage's spread, 2.4 to 2.9 %, is close to the 2.4 to 2.8 % of that record (made at
44 times the reference), because its 40 ohm of degeneration holds it down.

Over the same samples the largest settled Vce stays at or below 1.434 V (ff_cold), K above
1447 and mu above 1.044 (ss_hot). The feed overshoot reached 9.15 % at ff_cold (7.43 %
nominal) with the input feed's Cc at 40 pF. With Cc at 45 pF, the thirty ff_cold samples of
this record give at most 6.40 % (5.01 % nominal) against the 10 % row.

Rows
----

Two rows of ``signoff/raslna28.toml`` hold corners where mismatch was expected to come closest
to a limit, each over ten fixed-seed samples: ``s11_band_mismatch_ff_cold`` (worst S11 at most
-8 dB at ff_cold) and ``s21_band_mismatch_ss_hot`` (worst S21 at least 10 dB at ss_hot). The
specification's own mismatch rows hold S21 and the noise figure over ten samples at tt.

Neither project row is close to its limit on the extracted core. Over thirty samples the worst
S11 at ff_cold is -10.54 dB, 2.54 dB inside -8 dB, with the limit 4.9 sigma from the mean. The
worst S21 at ss_hot is 12.66 dB, 2.66 dB above 10 dB, with the limit 12 sigma from the mean. The
closest figures to a limit lie elsewhere. At ss_hot the worst S11 sample is -9.68 dB (1.68 dB
inside, 4.0 sigma from the mean) and the worst noise figure sample is 4.25 dB, 0.25 dB under the
4.5 dB limit, which no mismatch row holds at that corner.
