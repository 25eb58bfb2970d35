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
40 ohm of emitter degeneration holds the second stage's gain down and its linearity up. The load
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
retune followed. With the output feed at 54 times its reference, S21 at tt runs from 15.22 dB
at 26 GHz through 15.7 dB at 28 and 29 GHz to 15.6 dB at 30 GHz, and the noise figure from
2.31 dB to 2.48 dB. The worst S11 is -10.86 dB at 30 GHz at ss_hot and -12.35 dB at 26 GHz at
ff_cold (``signoff sim signoff/raslna28.toml rf --corner CORNER --samples 0``, extracted). The
output stage's 2.62 mA at tt, against 2.18 mA at 44 times, adds 0.36 dB to S21 at 26 GHz and
0.42 dB at 30 GHz (the same run at tt on the core drawn with the earlier feed, and ``signoff
sim signoff/raslna28.toml tran --corner tt`` on both, extracted).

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
     - 40 ohm (rppd)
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

The input 1 dB compression point at ss_hot is a row of the model. The transistors are run for it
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
CORNER --post "python3 -m raslna28.compression"`` (extracted), with the output stage at 54
times its reference. S21 at 28 GHz is read from the model bench's S-parameter run at the same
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
     - 15.70
     - 15.72
     - -22.95
     - -8.25
     - -22.84
   * - ss_hot
     - 13.90
     - 13.91
     - -20.37
     - -7.46
     - -20.41
   * - ss_cold
     - 14.57
     - 14.60
     - -25.31
     - -11.73
     - -25.15
   * - ff_cold
     - 16.86
     - 16.88
     - -25.34
     - -9.48
     - -25.21
   * - ff_hot
     - 16.48
     - 16.49
     - -20.05
     - -4.57
     - -20.12

The output stage compresses first. At -20 dBm and ss_hot, with the output feed at 44 times its
reference, the current in Q3's 40 ohm degeneration swung 3.5 mA peak against 2.9 mA of bias
(schematic probe), while the first stage's collector compressed by 0.19 dB. The cold corners
compress about 5 dB lower while their gain holds, because there the PTAT references leave the
output stage the least current (1.78 mA at ss_cold against 3.19 mA at ss_hot, ``signoff sim
signoff/raslna28.toml tran --corner CORNER``, extracted). The specification holds the 1 dB
point at ss_hot alone, and the datasheet gives it at every corner.

Held tone
---------

The tone above lasts about 3 ns, far shorter than the time constants of the feeds' filters and
loops, so the bias does not follow it. ``make long_tone`` holds a -22 dBm tone for 700 ns at
ss_hot after 6 us of bias settling (``benches/long_tone.sp``, extracted) and reads the
fundamental over the nanosecond that ends at each time in the table. It runs Gear integration
with trtol=1 on the solver's own steps, which keeps it near 17 minutes of CPU, so its gain
reads 0.17 dB under the fixed-step testbench's at 4 ns (13.13 against 13.31 dB), and only the
change with time is used.

.. list-table::
   :header-rows: 1

   * - Time after the tone's start (ns)
     - Gain at -22 dBm (dB)
   * - 4
     - 13.134
   * - 10
     - 13.101
   * - 30
     - 13.053
   * - 100
     - 13.033
   * - 200
     - 13.034
   * - 300
     - 13.036
   * - 500
     - 13.039
   * - 700
     - 13.040

The gain falls by 0.10 dB in the first 100 ns, the time scale of the base filters (Rf with Cf,
Rb with the base capacitance) and of the devices' self-heating, and then rises by 0.007 dB over
the next 600 ns, the time scale of the feed loops, at a rate that halves about every 200 ns. The
settled gain therefore lies about 0.09 dB below the reading at 4 ns. The loss grows with the
tone's power, and at -22 dBm the short tone is already compressed by 0.60 dB, so near the 1 dB
point a held tone loses about 0.13 dB more than the short one. With the short tone's slope of
about 0.35 dB of compression for each dB of input there, a held tone's 1 dB point at ss_hot lies
near -20.8 dBm, 0.4 dB below the short tone's -20.37 dBm and 1.2 dB above the -22 dBm that the
specification asks of the model. The last figure is an estimate from these runs, not a held
tone at the 1 dB point.
