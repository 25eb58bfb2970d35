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

Q1 has ten emitters, the most that one npn13G2 has. The table gives its noise parameters at
28 GHz with the emitter current held at the stage's 2.4 mA, from
``python3 tools/blockrun.py benches/blocks/input_device.sp --corner tt`` (schematic, tt).

.. list-table::
   :header-rows: 1

   * - Emitters
     - NFmin (dB)
     - Zopt (ohm)
     - Rn (ohm)
     - fT (GHz)
   * - 4
     - 0.88
     - 250 + j216
     - 47.2
     - 270
   * - 6
     - 0.82
     - 168 + j169
     - 34.3
     - 231
   * - 8
     - 0.80
     - 124 + j138
     - 27.6
     - 203
   * - 10
     - 0.79
     - 96 + j116
     - 23.4
     - 181

NFmin hardly moves with size, while Ropt falls with the emitter count, so the largest device
comes closest to the 50 ohm that the degeneration presents. With Lg supplying the reactive part,
a 50 + j116 ohm source costs 0.16 dB against NFmin (F = Fmin + Rn/Gs |Ys - Yopt|^2). Two devices
in parallel would bring Ropt near 48 ohm, but at 0.12 mA per emitter their fT and the stage's
gain fall. In the tuning runs, made with an ideal bias and not kept in the project, two devices
gave a worst noise figure of 2.89 dB over the band against 2.74 dB for one.

Q2 has six emitters. The cascode node's capacitance sets how much of Q2's own noise reaches the
output at 28 GHz, and a smaller device keeps that node light.

Matching and gain
-----------------

The passives were tuned together at all five corners in the rf testbench's circuit, for the
lowest noise figure with S21 near 13 dB and S11 below -11 dB everywhere. The first stage keeps
most of the gain, so the second stage's noise stays small: Cis taps the first tank lightly, and
Q3's 40 ohm of emitter degeneration holds the second stage's gain down and its linearity up.
The load rppd across each coil sets the bandwidth of its tank.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Role
   * - Lg
     - 372 pH (coil)
     - cancels the base reactance with Cin, and sets the source impedance that Q1 sees
   * - Le
     - 101 pH (coil)
     - real part of the input impedance
   * - Cin
     - 1.5 pF (cap_cmim 31.5 um square)
     - DC block, under 4 ohm at 28 GHz
   * - Lc1, Rload1
     - 391 pH (coil), 270 ohm (rppd)
     - first stage tank
   * - Cis
     - 0.21 pF (cap_cmim 11.9 um square)
     - interstage coupling
   * - Re3
     - 40 ohm (rppd)
     - second stage degeneration
   * - Lc2, Rload2
     - 640 pH (coil), 140 ohm (rppd)
     - second stage tank and shunt arm of the output match
   * - Cout
     - 0.1 pF (cap_cmim 8.2 um square)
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

The compression point is a row of the model, which is not built yet. The transistors were run
for it with ``python3 tools/blockrun.py benches/blocks/lna_compression.sp --corner CORNER``
(schematic), which reads the gain of a 28 GHz tone in a transient at each input level. The gain
falls by 1 dB near -19.3 dBm of input at ss_hot and near -19.8 dBm at tt, against the -22 dBm
that the specification asks of the model at ss_hot.
