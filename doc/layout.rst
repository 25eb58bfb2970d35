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

The extraction holds capacitance only. Wire resistance and inductance are not in any extracted
figure. The drawn lengths that would carry inductance are listed below, for the run that adds
estimated inductances to a copy of the extracted netlist, which is not built yet.

.. list-table:: Drawn lengths
   :header-rows: 1

   * - Path
     - Length and width
   * - ground return between the stages, Metal3 bus from the input stage's tie to Re3's ground
     - 66 um, 4 um wide
   * - ground from the output stage to the right riser, Metal3 bus
     - 300 um, 4 um wide
   * - ground from the input stage to the left riser, Metal5 through the cas1 plate
     - about 55 um, 2 um and wider
   * - ground risers to the vss label, Metal5
     - up to 444 um, 6 um wide
   * - cas1 strap, Metal1 from Q2's base then TopMetal1 to the plate
     - 3.2 um at 0.48 um, then 2.8 um at 2 um
   * - cas2 strap, Metal1 from Q4's base then TopMetal1 to the plate
     - 3.2 um at 0.48 um, then 5.6 um at 2 um
   * - vcc1 and vcc2, TopMetal1 from the coil landing to its bypass
     - 46 um each, 2 um wide
   * - c1 to Cis, TopMetal1
     - 45 um, 2 um wide
   * - c2 to Cout, TopMetal1
     - 34 um, 2 um wide
   * - b1 from Cin's via stack to Q1's base strip, Metal1
     - 9 um, 0.6 to 1 um wide

The vcc1 and vcc2 straps are the longest in a coil's return. At an estimated 40 pH each, the
5 pF bypass resonates near 10 GHz and looks inductive in the band. The space at the middle
right is unused, and a later floorplan can move the output feed's arrays there and bring
the bypasses next to their coil landings.
