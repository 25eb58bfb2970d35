Layout of the core
==================

``lna_core`` is drawn by ``layout/lna_core.py``, a klayout.db script that places the kit's
SG13_dev PCells (npn13G2, rppd and cmim, with ptap1 for the substrate ties) and wires them on
the metal stack. ``make layout`` runs it as ``klayout -zz -r layout/lna_core.py`` with
KLAYOUT_PATH set to the kit's KLayout folder and writes ``build/gds/lna_core.gds``. The four
coils stay lumped outside the core. The drawn core measures 422 um by 456 um.

Every size in the script is computed as in ``spice/``. The feeds' rppd lengths come from the
same expression as in ``spice/bias_feed.spice``, with the instance parameters n, rb, rdeg and cc
in one table, so a change of a feed's ratio or ballast is made in that table and in the
schematic's instance line. Lengths and placements are rounded to the kit's 5 nm grid, which LVS
accepts within its 1 % tolerance.

.. image:: lna_core_layout.png

The picture is made by ``make plot`` (``layout/plot.py``) from the built GDS with the kit's
layer properties.

Floorplan
---------

The RF path runs left to right along one row at y = 320 um: Cin, the input cascode Q1 and Q2,
Cis, the output cascode Q3 and Q4, and Cout. The common-base device of each stage is placed
directly above its input device, and one Metal2 plate joins the lower collector to the upper
emitter. Each feed's replica (npn13G2, Nx=1) is placed in the same row and orientation as its
RF device, 24 um (input) and 21 um (output) from the RF device's first emitter. The feed's
matched rppds hang below the two devices, with the ballast's top end right under the RF base
strip. The follower, its rppds and the reference entry lie next to the replica.

The compensation and filter capacitors of both feeds lie in the lower half, on one Metal5
ground sheet, far from the RF bases. Each cascode base has its four 16 um units on one 2 x 2
plate beside its common-base device, with a strap of under 9 um to the base. The coil bypasses
Cb1 and Cb2 and the damped pad decoupling Cd lie along the top under the vcc bus. Each
bypass is fed from the bus through its own 10 ohm rppd, and the damping rppd Rd feeds Cd.

.. list-table:: Metal use
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device terminals and short links
   * - Metal2
     - the cascode mid nodes, the replica emitter, the compensation node down to its array
   * - Metal3
     - the ground bus under the RF row, the follower output fe, the reference inputs
   * - Metal4
     - vcc down both edges to the feeds, and to the cascode bias
   * - Metal5
     - MIM bottom plates, the ground sheets and the ground risers at both edges, b1 and b3
   * - TopMetal1
     - MIM top plates, c1 to Cis, c2 to Cout, vcc1 and vcc2 to their bypasses
   * - TopMetal2
     - the coil and port landings, the vcc bus

The ground (net vss) is one piece: the Metal5 sheets under every capacitor to ground, the
6 um Metal5 risers at both edges, and the 4 um Metal3 bus under the RF row, which carries the
substrate ties and the ground ends of Re, the bleed, Re3 and Rout.

Matching
--------

Rb, Rf and N(Rf+Rb), all 0.5 um wide, and the replica's emitter rppd Re (2 um wide in the
schematic) stand side by side in one group with their contacts along one line. The gap between
neighbours is 0.4 um, which keeps each salicide block 0.2 um from the next rppd's contact head
(rule Sal.d). At the kit's own segment spacing of 0.18 um the salicide block of a long rppd
covered the contact head of the short Rf next to it, and Magic then read Rf as 4.12 um long
instead of 3.66 um. One pSD and one EXTBlock rectangle cover the whole group, so unequal lengths
leave no notch in either layer.

Ports and labels
----------------

Every port is labelled in the top cell on the metal named below. The coil and RF ports land on
TopMetal2 where the coil or the pad connection will be drawn.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``in``
     - TopMetal2
     - landing on Cin's top plate
   * - ``e1``
     - TopMetal2
     - landing over Q1, on two via stacks to its emitter
   * - ``c1``, ``vcc1``
     - TopMetal2
     - landings above Q2, for Lc1
   * - ``c2``, ``vcc2``
     - TopMetal2
     - landings above Q4, for Lc2
   * - ``out``
     - TopMetal2
     - landing beside Cout
   * - ``vcc``
     - TopMetal2
     - the bus along the top edge
   * - ``vss``
     - Metal5
     - the left ground riser
   * - ``iref1``, ``iref2``
     - Metal3
     - the left and the right edge

Each feed's inner nets (fb, fe, rep, flt, fcol, rcol and remit) carry labels with the
instance path and a slash, for example ``xfeed_in/fb``, and so do b1, b3, cas1, cas2, damp and
the stages' inner nets. In the extracted netlist these nets appear as ``xfeed_in_fb`` and so
on, which is the form that ``raslna28/netlist.py`` looks for. When the match holds, signoff
names every net from the schematic, labels or not. When a slip breaks the match in topology,
only labelled nets keep their names. In a trial with the input filter capacitor left off
``flt``, made by ``signoff sim`` on a modified copy of the script, the labelled layout kept
``xfeed_in_fb`` and its neighbours and the feed share was measured, while the same layout
without labels gave Magic's own names and ``rfpost`` failed with "feed xfeed_in: no device of
the netlist has a terminal on a net inside it".

Checks and figures
------------------

``signoff run signoff/lna_core.toml`` signs the drawn core off: the kit's KLayout DRC with no
violation, an LVS match of 72 devices and 11 ports, and 911.2 fF of extracted wiring capacitance.
The DRC took 6 s, the LVS 1 s and the extraction 1 s, as signoff reports them. The table gives
the rf testbench's figures from that run, on the extracted core (capacitance only).

.. list-table:: Extracted core, ``signoff run signoff/lna_core.toml``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - NF, worst over 26 to 30 GHz (dB)
     - 2.67
     - 4.00
     - 1.91
   * - S21, worst over the band (dB)
     - 13.61
     - 12.30
     - 14.64
   * - S11, worst over the band (dB)
     - -14.76
     - -14.21
     - -10.91
   * - feed share of output noise at 28 GHz (%)
     - 1.09
     - 1.02
     - 1.08
   * - Rollett K, least from 0.1 to 84 GHz
     - 1275
     - 1020
     - 1557
   * - mu, least from 0.1 to 84 GHz
     - 1.051
     - 1.046
     - 1.057

Only the noise figure is a row of this configuration. The other figures are printed by the same
testbench and are judged in ``signoff/raslna28.toml``.

The planted layout fault ``ballast_half_length`` draws each feed's ballast for half its
resistance. LVS reports XRB at 7.6 um against 15.48 um (input) and 4.645 um against 9.57 um
(output).

Limits of the drawn core
------------------------

The extraction holds capacitance only, so wire resistance and inductance are in no extracted
figure, and the rf testbench puts every ground of the core on one node. The straps that carry
the most inductance are estimated from their drawn lengths and added to a copy of the
extracted netlist in a run outside CI, described in the next section. The other paths listed
below are not in that run.

.. list-table:: Drawn paths left out of the strap run
   :header-rows: 1

   * - Path
     - Length and width
   * - ground risers to the vss label, Metal5
     - up to 444 um, 6 um wide
   * - c1 to Cis, TopMetal1
     - 45 um, 2 um wide
   * - c2 to Cout, TopMetal1
     - 34 um, 2 um wide
   * - b1 from Cin's via stack to Q1's base strip, Metal1
     - 9 um, 0.6 to 1 um wide

Strap inductance
----------------

``make straps`` runs ``tools/straps.py``, which extracts the core with
``signoff extract signoff/lna_core.toml``, splits nets of ``build/extracted/lna_core.spice``
where a strap is drawn, and writes the copy to ``build/straps/lna_core.spice``. A split moves
the terminals of a group of kit devices from one net to a new one, and an inductor joins the
two nets as drawn. Each group is chosen by the devices' other nets, and a substrate terminal
counts with its device. Wiring capacitances stay on the nets that Magic gave them. The script
fails when a group is empty, when a terminal falls in two groups, or when a new net has no
strap.

.. list-table:: Nets split from the extracted core
   :header-rows: 1

   * - New net
     - Split from
     - Devices moved
   * - ``gnd_in``
     - ``vss``
     - every device but a MIM with a net of the input stage or the input feed (13)
   * - ``gnd_out``
     - ``vss``
     - every device but a MIM with a net of the output stage, ``out`` or the output feed (15)
   * - ``vss_cas1``, ``vss_cas2``
     - ``vss``
     - the four MIMs on each cascode base, whose bottom plate is their own Metal5 sheet
   * - ``cas1_plate``, ``cas2_plate``
     - ``cas1``, ``cas2``
     - the four MIMs and both divider rppds, which leaves the cascode device's base alone
   * - ``vcc1_bypass``, ``vcc2_bypass``
     - ``vcc1``, ``vcc2``
     - Cb and its 10 ohm feed, while Rload stays at the coil landing
   * - ``vcc_bus1``, ``vcc_bus2``, ``vcc_damp``
     - ``vcc``
     - Rsupply1 with the output cascode's divider, then Rsupply2, then Rd

Each inductance is the sum of its segments' partial self-inductances, each a straight bar of
rectangular section (Grover):

.. math::

   L = \frac{\mu_0}{2\pi}\, l \left[\ln\frac{2l}{w+t} + 0.50049 + \frac{w+t}{3l}\right]

with the drawn length l and width w, and the layer's thickness t from the kit's
``sg13g2_typ.itf`` (Metal1 0.42 um, Metal3 and Metal5 0.49 um, TopMetal1 2 um, TopMetal2
3 um). A via stack counts as a square bar of its cut's size, as tall as the kit's
centre-to-centre height of its two metals. The lengths are read from ``layout/lna_core.py``
and kept in one table in the script.

.. list-table:: Estimated straps
   :header-rows: 1

   * - Strap
     - Joins
     - Drawn path
     - L (pH)
   * - ground_between
     - ``gnd_in``, ``gnd_out``
     - Metal3 bus from the input stage's via to Re3's ground, 66 um at 4 um
     - 51.5
   * - ground_out
     - ``gnd_out``, ``vss``
     - the bus on to the right riser, 299 um at 4 um, with its via stack and tab
     - 324.8
   * - ground_in
     - ``gnd_in``, ``vss_cas1``
     - via stack, then Metal5 15 um at 2 um and 4 um at 2.5 um to the cas1 plate
     - 11.6
   * - cas1_ground
     - ``vss_cas1``, ``vss``
     - across the cas1 plate's Metal5 (34 um), then a 4 um tab to the left riser
     - 11.5
   * - cas2_ground
     - ``vss_cas2``, ``vss``
     - Metal5 tab of 6 um at 4 um, then 39 um at 4.5 um to the top ground sheet
     - 28.1
   * - cas1
     - ``cas1``, ``cas1_plate``
     - Metal1 3.2 um at 0.48 um, one-cut stack, TopMetal1 2.8 um at 2 um
     - 9.7
   * - cas2
     - ``cas2``, ``cas2_plate``
     - Metal1 3.2 um at 0.48 um, one-cut stack, TopMetal1 4.8 um at 2 um
     - 10.6
   * - vcc1, vcc2
     - ``vcc1``, ``vcc1_bypass`` and the same for vcc2
     - one TopVia2 at the coil landing, TopMetal1 45.9 um at 2 um to the bypass
     - 37.5 each
   * - bus1
     - ``vcc``, ``vcc_bus1``
     - TopMetal2 bus from the vcc label to Rsupply1, 60 um at 10 um
     - 33.5
   * - bus2
     - ``vcc_bus1``, ``vcc_bus2``
     - the bus on to Rsupply2, 64 um
     - 36.5
   * - decoupling
     - ``vcc_bus2``, ``vcc_damp``
     - the bus on to Rd, whose far end lies on Cd's top plate, 131 um
     - 92.7

The input stage reaches the left riser through the cas1 plate, so its ground is split at the
plate. The path comes to 23.1 pH, half of what 55 um of 2 um Metal5 would give. The cas2 plate reaches
ground through its own Metal5 strip to the top sheet. Each inductor carries 1 mohm in series,
because the ground straps close a loop through both risers, and a loop of inductors leaves the
operating point singular.

``benches/straps.sp`` holds the S-parameter half of the rf testbench, from 0.1 to 84 GHz with a
1 nH bond wire at the supply and at the ground pad, around the copy. The script runs it through
``tools/blockrun.py`` at every corner, once with the estimated inductances and once with them
at zero, and measures with ``raslna28.rfpost`` (K and mu from ``raslna28.stability``, the
band's worst points from ``raslna28.sweep``). With the straps at zero, the copy gives at tt
what ``signoff sim signoff/lna_core.toml rf --corner tt`` gives on the extracted core
(K 1269.4 there, 1269.8 here). The table comes from ``make straps`` (extracted core,
capacitance and the estimated straps).

.. list-table:: Extracted core with the straps estimated and at zero, ``make straps``
   :header-rows: 1

   * - Corner
     - K, least (GHz)
     - K at zero (GHz)
     - mu, least
     - mu at zero
     - S21 worst (dB)
     - S21 at zero (dB)
     - S11 worst (dB)
     - S11 at zero (dB)
   * - tt
     - 70.5 (84)
     - 1270 (36.1)
     - 1.0515
     - 1.0515
     - 15.83
     - 13.63
     - -13.25
     - -14.73
   * - ss_hot
     - 60.5 (84)
     - 1016 (34.3)
     - 1.0464
     - 1.0464
     - 14.57
     - 12.31
     - -12.91
     - -14.28
   * - ss_cold
     - 67.0 (84)
     - 1171 (34.9)
     - 1.0472
     - 1.0472
     - 14.85
     - 12.57
     - -13.59
     - -15.43
   * - ff_cold
     - 75.5 (84)
     - 1543 (37.7)
     - 1.0571
     - 1.0571
     - 16.84
     - 14.70
     - -9.87
     - -10.84
   * - ff_hot
     - 75.0 (84)
     - 1420 (37.3)
     - 1.0562
     - 1.0562
     - 16.63
     - 14.51
     - -11.65
     - -12.78

K and mu stay above 1 at every corner. The least mu lies at 0.1 GHz in both cases, where the
output's own loss sets it, and the straps do not move it. K falls to its least at the top of
the sweep, and the run says nothing above 84 GHz. With each strap alone
(``build/venv/bin/python3 tools/straps.py --each``, every corner), cas2_ground takes K lowest,
to between 443 (ss_hot) and 647 (ff_cold) at 84 GHz, so the fall to 60 to 76 comes from the
straps together.

S21 over the band rises by 2.1 to 2.3 dB with the straps and S11 worsens by 1.0 to 1.8 dB, to
-9.87 dB at ff_cold against the -8 dB limit. The vcc1 strap alone gives 1.6 to 1.8 dB of the
rise. It resonates with Cb1 near 11.6 GHz, so the bypass is inductive in the band and adds
about 31 pH at 28 GHz to the 391 pH of Lc1. At tt the S21 peak moves from 32.2 GHz (15.7 dB) to
30.9 GHz (17.6 dB). A later floorplan can move the output feed's arrays into the unused space
at the middle right and bring the bypasses next to their coil landings. Until then the tanks
must be tuned with the supply straps counted.

The run leaves out:

- the metal's resistance, which would add loss (the Metal3 bus to the right riser alone is
  about 6.6 ohm),
- mutual inductance between the straps, and between the straps and the coils,
- the risers and the ground sheets, which are one node with the bond wire, the ports and Le's
  return,
- the substrate's resistance,
- the paths in the table of the previous section, and the MIM plates' own spreading,
- the Metal4 feed lines down the edges, whose feeds are filtered far below the band.

Le's return is taken at the core's vss port, as in ``spice/lna.spice``, because the coil and
its ground landing are not drawn yet.
