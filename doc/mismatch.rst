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
current. Q3 has 40 ohm of emitter degeneration, and the output stage current moves by under 3 %.
Q1 has only its coil, and at ff_cold, where beta is near 3000, (Rf + Rb)/beta is a few ohms, so
the input stage current moved by 12 % with one replica unit and one Q1. Q1's own draw also moves
its junction capacitances, and S11 follows both through the real part of the input impedance.

Matching
--------

Independent instances in parallel average their draws. The replica of each feed is therefore
eight npn13G2 units of Nx=1 in parallel (XQR1 to XQR8), and Q1 is two Nx=5 halves (XQ1a, XQ1b)
drawn on either side of the input feed's replica. The eight units run at a lower current
density than one, so the replica emitter rppd was raised by the difference in Vbe, to 2135 ohm
(input) and 4060 ohm (output), which keeps the stage currents at tt at 2.30 mA and 2.17 mA.

The table compares the matching steps at ff_cold, all with the passives of today's netlist. Each
line is thirty fixed-seed samples of ``signoff sim signoff/raslna28.toml rf --corner ff_cold
--samples 30`` and of the same command for ``tran`` (schematic). The first two lines were run on
copies of the netlist that are not kept in the project: the first with one replica unit, rdeg
at 1010 ohm and 2927 ohm and Q1 as one Nx=10 device, the second with Q1 as one Nx=10 device.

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
halves against 1.561 dB with one device, and the worst S11 is -11.84 dB against -11.70 dB.

The resistors were left at their sizes. With every npn13G2 held at its typical area
(``mm_ok=0`` on each instance, in a copy not kept in the project), thirty samples of the tran
testbench at ff_cold give a sigma of 0.64 % for the input stage current and 0.58 % for the
output stage current, which comes from the rppd and MIM draws alone.

Thirty-sample record
--------------------

Every figure below comes from the schematic with estimated wire loads, with thirty fixed-seed
samples at each corner, from ``signoff sim signoff/raslna28.toml rf --corner CORNER --samples
30`` and ``signoff sim signoff/raslna28.toml tran --corner CORNER --samples 30``. Nominal is the
corner without mismatch, and sigma is the sample standard deviation over the thirty samples.
The rf testbench holds one copy of the amplifier for the S-parameters and another for noise.
Each copy draws its own mismatch, so a sample's noise figure does not come from the same draw as
its S-parameters.

.. list-table:: Worst S11 over 26 to 30 GHz (dB), limit -8
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - -16.12
     - -13.55
     - -16.48
     - 0.69
   * - ss_hot
     - -11.80
     - -10.09
     - -13.63
     - 0.81
   * - ss_cold
     - -12.44
     - -11.00
     - -13.86
     - 0.68
   * - ff_cold
     - -11.84
     - -10.00
     - -14.20
     - 1.01
   * - ff_hot
     - -13.97
     - -11.74
     - -17.30
     - 1.30

.. list-table:: Worst S21 over 26 to 30 GHz (dB), limit 10
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 14.44
     - 13.86
     - 15.07
     - 0.28
   * - ss_hot
     - 12.94
     - 12.43
     - 13.14
     - 0.18
   * - ss_cold
     - 13.48
     - 12.87
     - 14.01
     - 0.30
   * - ff_cold
     - 15.37
     - 14.84
     - 15.93
     - 0.24
   * - ff_hot
     - 15.06
     - 14.52
     - 15.62
     - 0.24

.. list-table:: Worst noise figure over 26 to 30 GHz (dB), limit 3.3 at tt and 4.5 elsewhere
   :header-rows: 1

   * - Corner
     - Nominal
     - Worst sample
     - Best sample
     - Sigma
   * - tt
     - 2.41
     - 2.48
     - 2.33
     - 0.037
   * - ss_hot
     - 3.87
     - 4.03
     - 3.77
     - 0.071
   * - ss_cold
     - 2.36
     - 2.46
     - 2.28
     - 0.045
   * - ff_cold
     - 1.56
     - 1.60
     - 1.52
     - 0.022
   * - ff_hot
     - 2.64
     - 2.69
     - 2.57
     - 0.031

The tran testbench prints each stage's settled collector current (``ic_stage1_ma``, the sum
of XQ1a and XQ1b, and ``ic_stage2_ma``, Q3) before the reference step. The figures gate
nothing.

.. list-table:: Settled stage currents (mA)
   :header-rows: 1

   * - Corner
     - Input nominal
     - Input mean
     - Input sigma
     - Output nominal
     - Output mean
     - Output sigma
   * - tt
     - 2.299
     - 2.323
     - 0.098 (4.2 %)
     - 2.174
     - 2.170
     - 0.058 (2.7 %)
   * - ss_hot
     - 2.726
     - 2.739
     - 0.070 (2.6 %)
     - 2.658
     - 2.655
     - 0.064 (2.4 %)
   * - ss_cold
     - 1.512
     - 1.529
     - 0.069 (4.5 %)
     - 1.477
     - 1.475
     - 0.042 (2.8 %)
   * - ff_cold
     - 2.015
     - 2.051
     - 0.128 (6.2 %)
     - 1.810
     - 1.807
     - 0.050 (2.7 %)
   * - ff_hot
     - 3.624
     - 3.662
     - 0.154 (4.2 %)
     - 3.314
     - 3.308
     - 0.087 (2.6 %)

Over the same samples the feed overshoot stays at or below 5.64 % (ff_cold), the largest
settled Vce at or below 1.403 V (ff_hot), the feed share of the output noise at or below 1.67 %
(ff_hot), K above 2400 and mu above 1.044 (ss_hot).

Rows
----

Two rows of ``signoff/raslna28.toml`` hold the corners where mismatch comes closest to a limit,
each over ten fixed-seed samples: ``s11_band_mismatch_ff_cold`` (worst S11 at most -8 dB at
ff_cold) and ``s21_band_mismatch_ss_hot`` (worst S21 at least 10 dB at ss_hot). The
specification's own mismatch rows hold S21 and the noise figure over ten samples at tt.
