Amplifier
=========

raslna28 has two npn13G2 cascodes. The input stage is inductively degenerated: Le in the emitter
sets the real part of the input impedance, and Lg with Cin cancels the base reactance, so the
source sees 50 ohm while Q1 sees a source impedance near its noise optimum. The output stage is
a resistively degenerated cascode whose collector tank, Lc2 in parallel with a load rppd, forms
the shunt arm of an L-section into 50 ohm. Cout is the series arm. Both collector coils return
through their own bypass capacitor, and both cascode bases are set by ``cascode_bias``.

Input device
------------

Q1 has ten emitters, the most that one npn13G2 has, and is drawn as two Nx=5 halves (XQ1a,
XQ1b) side by side between two groups of four replica units of the input feed, so that their
mismatch draws average and the replica's centroid lies on Q1's (see the Mismatch document).

The table gives the noise parameters of one device at 28 GHz with the emitter current held at
the stage's 2.4 mA, from ``python3 tools/blockrun.py benches/blocks/input_device.sp --corner tt
--post "python3 -m raslna28.device_noise"`` (schematic, tt). The testbench pulls the source
over nine impedances, 50 to 200 ohm with 40 to 240 ohm of reactance, each a noiseless resistor
and an ideal coil, and takes F = 1 + vin^2/(4 k 290 K Rs) from the added input noise of each.
The post fits F = Fmin + Rn/Gs abs(Ys - Yopt)^2 to the nine points and fails when the fit
misses any point by more than 1e-4. fT is the current gain at 28 GHz with the collector shorted,
times 28 GHz. ngspice's own two-port noise parameters from ``sp`` give the same Zopt but refer
the noise to the circuit's temperature, so its NFmin reads about 0.03 dB low at 27 C.

.. list-table::
   :header-rows: 1

   * - Emitters
     - NFmin (dB)
     - Zopt (ohm)
     - Rn (ohm)
     - fT (GHz)
   * - 4
     - 0.91
     - 250 + j216
     - 48.9
     - 270
   * - 6
     - 0.85
     - 168 + j169
     - 35.5
     - 231
   * - 8
     - 0.82
     - 124 + j138
     - 28.6
     - 203
   * - 10
     - 0.82
     - 96 + j116
     - 24.3
     - 181

NFmin hardly moves with size, while Ropt falls with the emitter count, so the largest device
comes closest to the 50 ohm that the degeneration presents. The two halves act as one Nx=10
device: at ff_cold the worst noise figure of the amplifier is 1.745 dB with the halves and
1.748 dB with one device (``signoff sim signoff/raslna28.toml rf --corner ff_cold --samples 0
--schematic``, the second on a copy of the netlist that is not kept). With Lg supplying the
reactive part, a 50 + j116 ohm source costs 0.16 dB against NFmin
(F = Fmin + Rn/Gs abs(Ys - Yopt)^2). Two Nx=10 devices in parallel would bring Ropt near 48 ohm,
but at 0.12 mA per emitter their fT and the stage's gain fall. In the tuning runs, made with an
ideal bias and not kept in the project, two devices gave a worst noise figure of 2.89 dB over
the band against 2.74 dB for one.

Q2 has six emitters. The cascode node's capacitance sets how much of Q2's own noise reaches the
output at 28 GHz, and a smaller device keeps that node light.

Matching and gain
-----------------

The passives were tuned together at all five corners in the rf testbench's circuit, with the
matched mirror in place, for the lowest worst S11 over the corners and the lowest noise figure
at tt and ss_hot, with S21 at least 13 dB everywhere. The gain at 28 GHz at ss_hot was held
within 1 dB of the earlier tuning to keep the compression point. The first stage keeps most of
the gain, so the second stage's noise stays small: Cis taps the first tank lightly, and Q3's
51 ohm of emitter degeneration holds the second stage's gain down and its linearity up. The load
rppd across each coil sets the bandwidth of its tank.

Lc1 sets the centre of the gain. At 391 pH, S21 at tt peaked at 33 GHz and was worst at the
26 GHz edge. At 541 pH it peaks at 29.6 GHz and runs from 14.44 dB at 26 GHz through 15.06 dB
at 28 GHz to 15.22 dB at 30 GHz, and the noise figure runs from 2.31 dB to 2.41 dB
(``signoff sim signoff/raslna28.toml rf --corner tt``, schematic with estimated wire loads and
the output feed at 44 times its reference). The input match moves with the corner, because Q1's
base capacitance and fT do: its best point lies near 26 GHz at ss_hot and above 30 GHz at
ff_cold. The worst S11 is therefore set at both band edges, -11.80 dB at 30 GHz at ss_hot and
-11.84 dB at 26 GHz at ff_cold.

On the extracted core the tanks came out where the estimated wire loads had put them, so no
retune followed. With Q3's degeneration at 51 ohm and the output stage at 2.79 mA, S21 at tt
runs from 13.95 dB at 26 GHz to 14.51 dB at 28 and 30 GHz, and the worst noise figure over the
band is 2.53 dB. The least S21 of any corner is 11.49 dB at 30 GHz at ss_hot. The worst S11 is
-10.85 dB at 30 GHz at ss_hot and -12.33 dB at 26 GHz at ff_cold (``signoff sim
signoff/raslna28.toml rf tran --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 4``, extracted).
The degeneration was raised from 40 ohm for the compression point (see Compression below),
which cost 1.2 dB of S21 at tt and 1.75 dB at ss_hot. The noise figure at ss_hot rose from
3.95 dB to 4.05 dB. The larger degeneration and the lower current there are expected to raise
the second stage's own noise, but no per-device breakdown was run to show it.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Role
   * - Lg
     - 382 pH (coil)
     - cancels the base reactance with Cin, and sets the source impedance that Q1 sees
   * - Le
     - 112 pH (coil)
     - real part of the input impedance
   * - Cin
     - 3.06 pF (cap_cmim 45.1 um square)
     - DC block, under 2 ohm at 28 GHz
   * - Lc1, Rload1
     - 541 pH (coil), 270 ohm (rppd)
     - first stage tank
   * - Cis
     - 92 fF (cap_cmim 7.8 um square)
     - interstage coupling
   * - Re3
     - 51 ohm (rppd, 5 um by 0.715 um)
     - second stage degeneration
   * - Lc2, Rload2
     - 478 pH (coil), 140 ohm (rppd)
     - second stage tank and shunt arm of the output match
   * - Cout
     - 0.12 pF (cap_cmim 8.9 um square)
     - series arm of the output match
   * - Rout
     - 2 kohm (rppd)
     - DC level of the output pad, and loss below the band
   * - Cb1, Cb2
     - 5 pF each, fed through 10 ohm from the pad
     - coil bypasses that share no impedance
   * - Cd, Rd
     - 20 pF in four cells, 7 ohm
     - pad decoupling, damped against the 1 nH bond wire

Compression
-----------

The input 1 dB compression point must be at least -22 dBm at every corner, on the transistors and
on the model, and at ss_hot it is a row of the model. The transistors are run for it
by ``benches/blocks/lna_compression.sp`` on the extracted core. The bias comes from the
operating point, and a 28 GHz tone is applied from 50 ohm at 0.2 ns, at each of 13 levels from
-40 to -12 dBm, one after another on the same amplifier. The output's fundamental is read over
the 2 ns that start 1 ns after the tone, from the integrals of the output times the cosine and
the sine of the tone. The window holds 56 periods, so the harmonics integrate to zero. The
gain is the fundamental's power in the 50 ohm load over the available input power. The
testbench prints one line for each level and writes ``pin_dbm,pout_dbm,gain_db`` to
``compression.csv`` in its run folder. The small-signal gain is the gain at -40 dBm, and the
1 dB point is interpolated linearly in dB between the two levels around it
(``raslna28.compression``).

The step is held at 0.125 ps, 1/286 of a period, under the trapezoidal rule, as in the model
bench. Coarser steps overstate the compression, and the solver's own steps under Gear
integration read the small-signal gain up to 0.45 dB low (Design failures document). At
-40 dBm the testbench reads within 0.03 dB of S21 at 28 GHz at every corner.

The table comes from ``python3 tools/blockrun.py benches/blocks/lna_compression.sp --corner
CORNER --post "python3 -m raslna28.compression"`` (extracted). S21 at 28 GHz is read from the model bench's S-parameter run at the same
corner (``signoff sim signoff/raslna28.toml model --corner CORNER``, extracted), and the
model's 1 dB point comes from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain of a -40 dBm tone (dB)
     - S21 at 28 GHz (dB)
     - Input P1dB, transistors (dBm)
     - Output P1dB, transistors (dBm)
     - Input P1dB, model (dBm)
   * - tt
     - 14.50
     - 14.51
     - -21.24
     - -7.73
     - -21.25
   * - ss_hot
     - 12.06
     - 12.07
     - -20.95
     - -9.89
     - -20.92
   * - ss_cold
     - 13.94
     - 13.95
     - -21.29
     - -8.35
     - -21.31
   * - ff_cold
     - 16.09
     - 16.09
     - -21.15
     - -6.07
     - -21.13
   * - ff_hot
     - 14.59
     - 14.60
     - -20.91
     - -7.32
     - -20.88

The output stage compresses first. At -20 dBm and ss_hot, with Q3 at 40 ohm and the output feed
at 44 times its reference, the current in Q3's degeneration swung 3.5 mA peak against 2.9 mA of
bias (schematic probe), while the first stage's collector compressed by 0.19 dB. The 1 dB point
is therefore set by Q3's current and by the gain up to Q3's base. In the runs behind the table
below, S21 at 28 GHz plus the input 1 dB point stayed within about 0.2 dB of a value that
rises by 20 log of Q3's current at each corner. Raising Re3 at constant current lowers the gain
and raises the input 1 dB point about dB for dB. A larger load rppd raises S21 but leaves the
input 1 dB point where it was (-22.95 dBm at tt with 142 and with 250 ohm), and it costs the
output match: 180 ohm took S22 at ss_hot from -11.0 dB to -8.8 dB.

Output stage current
~~~~~~~~~~~~~~~~~~~~

With Re3 at 40 ohm and a PTAT IREF2, Q3 carried 1.78 mA at ss_cold and 3.19 mA at ss_hot, while
the gain at the cold corners was higher. The input 1 dB point was -25.15 dBm at ss_cold,
-25.21 dBm at ff_cold and -22.84 dBm at tt (model, extracted). To hold the 1 dB point at every
corner, Q3's current must instead stay nearly constant over temperature and follow the fast
corners' higher gain, which the 1/rsh_rppd scaling of the reference does. IREF2 is therefore
15 % PTAT and 85 % constant over temperature, both parts inversely proportional to the rppd
sheet resistance (50 uA at 27 C and the typical sheet). Bias feed document, Output feed and its
reference, gives the mirror with this law. Q3 then carries 2.79 mA at tt, 2.38 mA at ss_hot,
2.67 mA at ss_cold, 3.29 mA at ff_cold and 2.92 mA at ff_hot (``signoff sim
signoff/raslna28.toml tran --corner CORNER``, extracted).

Re3 and the current at tt were chosen together. The least S21 is at ss_hot, and it is held
near 11.5 dB, because the ten-sample mismatch row there reads up to 0.25 dB below the nominal
run (11.26 against 11.49 dB). Runs of the compression testbench on copies of the extracted core (not kept) gave the
worst corner and S21 at ss_hot below for three designs:

.. list-table::
   :header-rows: 1

   * - Re3 (ohm)
     - IREF2, PTAT share
     - Q3 at tt (mA)
     - Worst input P1dB (dBm)
     - Least S21 at ss_hot (dB)
   * - 49.5
     - 20 %
     - 2.66
     - -21.90 (ss_cold)
     - 11.59
   * - 51
     - 15 %
     - 2.80
     - -21.29 (ss_cold)
     - 11.50
   * - 52
     - 15 %
     - 2.84
     - -21.08 (ss_cold)
     - 11.44

At the earlier 2.62 mA the worst corner comes to about -22 dBm, with no margin for the
mismatch samples (sigma 0.22 dB at ss_hot in the Design failures document). The design takes
the second row, which places the output stage 0.17 mA above its earlier current and 0.59 mA
above the specification's budget of 2.2 mA, for 0.44 mW more at tt (13.16 mW in all).

Noise breakdown
---------------

The table splits the output noise power density at 28 GHz by device group, as shares of the
amplifier's own output noise plus the source's term at 290 K. It comes from the rf testbench's
own .noise run on the extracted core with the power-down path drawn (``signoff sim
signoff/raslna28.toml rf --corner CORNER``, then ``python3 -m raslna28.breakdown`` on the run
folder). Each feed's group holds every device on one of its inner nets, the clamp, the switches,
the charge path and the ninth replica unit included. "Other" holds Lc1, Lc2, the cascode bias,
control, the headers and the decoupling.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (%)
     - ss_hot (%)
   * - Q1
     - 15.75
     - 21.90
   * - Q2
     - 5.76
     - 9.82
   * - Lg
     - 6.74
     - 6.49
   * - Le
     - 0.69
     - 0.62
   * - Rload1
     - 3.86
     - 5.24
   * - input feed
     - 1.13
     - 0.97
   * - Q3
     - 1.95
     - 3.60
   * - Q4
     - 0.67
     - 1.79
   * - Re3
     - 2.34
     - 2.68
   * - Rload2
     - 1.59
     - 2.64
   * - output feed
     - 0.10
     - 0.14
   * - other
     - 1.30
     - 1.93
   * - source at 290 K
     - 58.14
     - 42.20

The output stage (Q3, Q4, Re3 and Rload2) makes 6.5 % of the whole at tt and 10.7 % at ss_hot,
where the gain ahead of it is lowest. The noise figure in the same runs is 2.47 dB at tt and
3.98 dB at ss_hot. With the 51 ohm degeneration and the earlier references behind 1 Mohm, which
took 3 to 5 % of each stage's current, it was 2.53 and 4.05 dB, and with 40 ohm 2.48 and
3.95 dB. No run separates the two changes, so the output stage's own part of the 0.03 dB left at
ss_hot is not known.

Held tone
---------

The tone above lasts about 3 ns, far shorter than the time constants of the feeds' filters and
loops, so the bias does not follow it. ``make long_tone`` holds a -22 dBm tone for 700 ns at
ss_hot after 6 us of bias settling (``benches/long_tone.sp``, extracted) and reads the
fundamental over the nanosecond that ends at each time in the table. It runs Gear integration
with trtol=1 on the solver's own steps, which keeps it near 17 minutes of CPU, so its gain
reads 0.16 dB under the fixed-step testbench's at 4 ns (11.15 against 11.31 dB), and only the
change with time is used.

.. list-table::
   :header-rows: 1

   * - Time after the tone's start (ns)
     - Gain at -22 dBm (dB)
   * - 4
     - 11.145
   * - 10
     - 11.111
   * - 30
     - 11.063
   * - 100
     - 11.038
   * - 200
     - 11.039
   * - 300
     - 11.043
   * - 500
     - 11.046
   * - 700
     - 11.048

The gain falls by 0.11 dB in the first 100 ns, the time scale of the base filters (Rf with Cf,
Rb with the base capacitance) and of the devices' self-heating, and then rises by 0.01 dB over
the next 600 ns, the time scale of the feed loops. The settled gain therefore lies about
0.10 dB below the reading at 4 ns. The loss grows with the tone's power, and at -22 dBm the
short tone is already compressed by 0.75 dB. With the short tone's slope of about 0.27 dB of
compression for each dB of input between -22 and -20 dBm, and a held tone losing about 0.13 dB
more than the short one near the 1 dB point, a held tone's 1 dB point at ss_hot lies near
-21.4 dBm, 0.5 dB below the short tone's -20.95 dBm and 0.6 dB above the -22 dBm that the
specification asks of the model. The last figure is an estimate from these runs, not a held
tone at the 1 dB point. The figures above were made with Q3's degeneration at 51 ohm and the
IREF2 law of Output stage current.
