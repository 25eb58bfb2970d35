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
