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
current. Q3 has 51 ohm of emitter degeneration, and the output stage current moves by 1.7 to
2.7 % (one sigma, thirty-sample record below).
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
which kept the stage currents at tt at 2.30 mA and 2.17 mA. The output feed was later raised
from 44 to 54 times its reference for more compression headroom at ss_hot. Q3 now has 51 ohm
of degeneration, IREF2 is 15 % PTAT and 85 % constant over temperature, and the output feed's
emitter rppd is 5400 ohm. The output stage runs 2.79 mA at tt (extracted core, the nominal tran
run of the thirty-sample record below). The thirty-sample record and the compression spread
below are of this design. The schematic record that follows is older.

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

The resistors were left at their sizes. In the same schematic record, with every npn13G2 held
at its typical area (``mm_ok=0`` on each instance, in a copy not kept in the project), thirty
samples of the tran testbench at ff_cold gave a sigma of 0.64 % for the input stage current and
0.58 % for the output stage current, which comes from the rppd and MIM draws alone.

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

The record is of the core before the power-down path, with 51 ohm of degeneration under Q3, IREF2 85 %
constant over temperature and the output feed's emitter rppd at 5400 ohm. The tran testbench
integrates by the trapezoidal rule. Every figure below comes from the extracted core
(capacitance only) with thirty fixed-seed samples at each corner, from ``signoff sim
signoff/raslna28.toml rf --corner CORNER --samples 30`` and ``signoff sim signoff/raslna28.toml
tran --corner CORNER --samples 30``. Each of these ten runs was given its own ``--out`` folder,
and each sample was read from its run folder (``spec/rf/CORNER_sample_N`` or
``spec/tran/CORNER_sample_N`` under that folder). Nominal is the corner without mismatch, and
sigma is the sample standard deviation over the thirty samples. The seeds follow the sample
number, so the first ten samples at a corner are the ten of a sign-off run. The rf testbench
holds one copy of the amplifier for the S-parameters and another for noise. Each copy draws its
own mismatch, so a sample's noise figure does not come from the same draw as its S-parameters.

.. list-table:: Worst S11 over 26 to 30 GHz (dB), limit -8 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - -13.27
     - -12.21
     - -14.14
     - 0.52
   * - ss_hot
     - -10.85
     - -9.67
     - -12.47
     - 0.72
   * - ss_cold
     - -11.21
     - -10.23
     - -12.40
     - 0.59
   * - ff_cold
     - -12.33
     - -10.53
     - -13.81
     - 0.87
   * - ff_hot
     - -14.20
     - -12.20
     - -15.44
     - 0.86

.. list-table:: Worst S21 over 26 to 30 GHz (dB), limit 10 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 13.95
     - 13.45
     - 14.73
     - 0.31
   * - ss_hot
     - 11.49
     - 11.01
     - 11.99
     - 0.24
   * - ss_cold
     - 13.44
     - 12.86
     - 14.07
     - 0.32
   * - ff_cold
     - 15.37
     - 14.79
     - 16.09
     - 0.34
   * - ff_hot
     - 14.01
     - 13.58
     - 14.73
     - 0.28

.. list-table:: Worst noise figure over 26 to 30 GHz (dB), limit 3.3 at tt and 4.5 elsewhere (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 2.53
     - 2.72
     - 2.41
     - 0.068
   * - ss_hot
     - 4.05
     - 4.37
     - 3.84
     - 0.114
   * - ss_cold
     - 2.45
     - 2.69
     - 2.31
     - 0.083
   * - ff_cold
     - 1.63
     - 1.73
     - 1.55
     - 0.042
   * - ff_hot
     - 2.78
     - 2.94
     - 2.67
     - 0.057

In the nominal runs S11 is worst at 30 GHz at tt and at the slow corners and at 26 GHz at the
fast corners. A few samples turn the other way (3 of 30 at tt, 6 of 30 at ff_hot). S21 is
worst at 26 GHz except at ss_hot, where the nominal run and 28 of 30 samples are worst at 30 GHz.
At ss_cold 6 of 30 samples are worst at 30 GHz. The noise figure is worst at 30 GHz in every run
but one ff_cold sample, which is worst at 26 GHz.

.. list-table:: Feed share of the output noise at 28 GHz (%), limit 3 (extracted)
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
   * - tt
     - 1.219
     - 1.247
   * - ss_hot
     - 1.107
     - 1.146
   * - ss_cold
     - 0.923
     - 0.947
   * - ff_cold
     - 1.239
     - 1.263
   * - ff_hot
     - 1.612
     - 1.646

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
     - 2.328
     - 0.158 (6.8 %)
     - 2.793
     - 2.799
     - 0.060 (2.2 %)
   * - ss_hot
     - 2.714
     - 2.725
     - 0.101 (3.7 %)
     - 2.382
     - 2.389
     - 0.058 (2.4 %)
   * - ss_cold
     - 1.510
     - 1.528
     - 0.111 (7.2 %)
     - 2.666
     - 2.668
     - 0.050 (1.9 %)
   * - ff_cold
     - 2.051
     - 2.094
     - 0.223 (10.7 %)
     - 3.290
     - 3.293
     - 0.056 (1.7 %)
   * - ff_hot
     - 3.720
     - 3.758
     - 0.253 (6.7 %)
     - 2.924
     - 2.936
     - 0.079 (2.7 %)

The input stage current spreads by 6.8 % at tt and 10.7 % at ff_cold, against 4.2 % and 6.2 %
in the earlier schematic record of eight separately drawn units. That is close to the 11.7 % of
one replica unit in the matching steps above, as expected from a replica that is drawn once.
The output stage spreads by 1.7 to 2.7 %, held down by Q3's 51 ohm of degeneration. At tt,
gm Rdeg is about 5.5, so a replica offset moves Q3's current 6.5 times less than it would
without degeneration.

Over the same samples the largest settled Vce stays at or below 1.432 V (ff_cold), K above
1626 (ss_cold) and mu above 1.044 (ss_hot). The feed overshoot reaches at most 6.37 % at
ff_cold (5.01 % nominal) against the 10 % row. The input feed's Cc is 45 pF because an earlier
thirty-sample record at ff_cold, with Cc at 40 pF, reached 9.15 % (7.43 % nominal).

Compression over mismatch
-------------------------

The model bench fits the Verilog-A model to each sample's runs of the extracted core and then
reads the model's input P1dB at 28 GHz (``ip1db_dbm``). The two-tone IIP3
(``iip3_transistor_dbm``) is read on the extracted core itself. The figures below are ten
fixed-seed samples at each slow corner, from ``signoff sim signoff/raslna28.toml model --corner
ss_hot --samples 10 -j 3`` and the same command at ss_cold. Sigma is the sample standard
deviation, and each sample's number is given in parentheses.

.. list-table:: Input P1dB at 28 GHz (dBm), limit -22, model fitted to the extracted core
   :header-rows: 1

   * - Corner
     - Nominal
     - Mean
     - Sigma
     - Lowest sample
     - Highest sample
   * - ss_hot
     - -20.956
     - -21.147
     - 0.264
     - -21.446 (4)
     - -20.810 (5)
   * - ss_cold
     - -21.349
     - -21.509
     - 0.310
     - -21.997 (6)
     - -21.127 (3)

.. list-table:: Two-tone IIP3 at 28 GHz (dBm), extracted
   :header-rows: 1

   * - Corner
     - Nominal
     - Mean
     - Sigma
     - Lowest sample
     - Highest sample
   * - ss_hot
     - -11.90
     - -12.04
     - 0.24
     - -12.35 (9)
     - -11.76 (5)
   * - ss_cold
     - -12.12
     - -12.23
     - 0.30
     - -12.72 (6)
     - -11.84 (10)

Every sample meets the specification's -22 dBm. At ss_cold the lowest sample is -21.997 dBm,
only 0.003 dB inside, and the limit lies 1.6 sigma below the mean. Longer runs at ss_cold can
therefore be expected to put some samples below -22 dBm. No row holds the input P1dB over
mismatch. The P1dB and the IIP3 move together, and sample 6 is the lowest of both at ss_cold.

Rows
----

Two rows of ``signoff/raslna28.toml`` hold corners where mismatch was expected to come closest
to a limit, each over ten fixed-seed samples: ``s11_band_mismatch_ff_cold`` (worst S11 at most
-8 dB at ff_cold) and ``s21_band_mismatch_ss_hot`` (worst S21 at least 10 dB at ss_hot). The
specification's own mismatch rows hold S21 and the noise figure over ten samples at tt.

Neither project row is close to its limit on the extracted core. Over thirty samples the worst
S11 at ff_cold is -10.53 dB, 2.47 dB inside -8 dB, with the limit 4.9 sigma from the mean. The
worst S21 at ss_hot is 11.01 dB, 1.01 dB above 10 dB, with the limit 6.3 sigma from the mean.
The closest figures to a limit lie elsewhere. At ss_hot the worst S11 sample is -9.67 dB (1.67 dB
inside, 4.0 sigma from the mean) and the worst noise figure sample is 4.37 dB, 0.13 dB under the
4.5 dB limit and 4.0 sigma from the mean, which no mismatch row holds at that corner. The
closest of all is the model's input P1dB at ss_cold in the section above.
