Layout of the core
==================

``lna_core`` is drawn by ``layout/lna_core.py``, a klayout.db script that places the kit's
SG13_dev PCells (npn13G2, rppd, cmim, the thick-oxide MOS pmosHV and nmosHV, with ptap1 and
ntap1 for the ties) and wires them on the metal stack. ``make layout`` runs it as ``klayout -zz -r layout/lna_core.py`` with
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

The two stages sit in one row at y = 320 um. The input row holds four replica units of the
input feed, the two halves of Q1, and four more units (x = 14 to 102 um). Cis follows at
x = 103 um, then the output row with four replica units of the output feed, Q3 and four more
units (x = 112 to 191 um), and Cout at x = 192 um with the output landing beside it. Cin
(45.1 um square) lies below the input row at the left edge, under the ground bus. The
common-base device of each stage is centred directly above its input device, and one Metal2
plate joins the lower collectors to the upper emitter.

The feed's matched rppds hang below the RF device, with the ballast's top end 0.75 um right of
the RF device's centre. b1 leaves the middle of the two halves' base strips on a Metal5 stack,
runs down past the ballast's top end, where it is joined, and ends on Cin's bottom plate. b3
runs on Metal5 from Cis over the output row's left units into the middle of Q3's base strip,
and from there down to the output feed's ballast. e3 goes down on Metal4 from Q3's emitter to
Re3, which lies under Q3 beside the output feed's rppds. Each follower, its rppds and its
reference entry lie under the right-hand units of its row.

The compensation and filter capacitors of both feeds lie in the lower half, on one Metal5
ground sheet, far from the RF bases. Each cascode base has its four 16 um units on one 2 x 2
plate above the left-hand units of its row, with a strap of under 6 um to the common-base
device's base. The cas1 plate is grounded by a Metal5 tab to the left riser and the cas2 plate
by its own Metal5 strip up to the top ground sheet. The coil bypasses Cb1 and Cb2 and the
damped pad decoupling Cd lie along the top under the vcc bus. Each bypass is fed from the bus
through its own hv PMOS header (see Power-down devices), and the damping rppd Rd feeds Cd. The input feed's reference line and
supply run below Cin (y = 244 um and 238 um), so that neither passes under b1, and the output
feed's run under its leak row and the control lines (y = 236.5 um and 218.5 um).

.. list-table:: Metal use
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device terminals and short links, the replica base trees, the replica collector trees above the rows
   * - Metal2
     - the cascode mid nodes, the replica emitter trees, the compensation node down to its array,
       the PMOS terminals down to the channels
   * - Metal3
     - the ground bus, the replica collector bars under the rows, the follower output fe, the reference inputs,
       the channel tracks of the MOS blocks, the control lines under the bypasses
   * - Metal4
     - vcc down both edges to the feeds and to the cascode bias, e3 to Re3, rcol from its tree to
       the diode stack, the NMOS terminals up to the channels, the control nets' lines under the
       feeds, the risers to the control lines
   * - Metal5
     - MIM bottom plates, the ground sheets and the ground risers at both edges, b1 and b3, the
       control nets' columns, the blocks' ground drops
   * - TopMetal1
     - MIM top plates, c1 to Cis, c2 to Cout, vcc1 and vcc2 to their bypasses, flt down to its array,
       the control blocks' supply
   * - TopMetal2
     - the coil and port landings, the vcc bus

The ground (net vss) is one piece: the Metal5 sheets under every capacitor to ground, the
6 um Metal5 risers at both edges, and the 4 um Metal3 bus under the RF row, which runs from
riser to riser (y = 302 to 306 um) and carries the substrate ties and the ground ends of Re,
the bleed, Re3 and Rout.

Matching
--------

Each feed's replica is eight npn13G2 units of one emitter, drawn in the same row and
orientation as its RF device, four on each side, so that the replica's centroid falls on the
RF device's. The input row reads R R R R Q1a Q1b R R R R. The two halves of Q1 are placed side
by side, which keeps Q1's collector (xstage1/mid), base (b1) and emitter (e1) compact, and
both halves share one emitter landing and one base feed between them. The output row reads
R R R R Q3 R R R R. Neighbours in a row are 7.35 um apart, from the last emitter of one device
to the first emitter of the next.

The units' collectors (rcol), bases (rep) and emitters (remit) are each joined by a binary
tree. A tap from every unit runs to a bar that joins it with its neighbour. The middle of that
bar runs to a bar that joins two pairs, and the middles of the two sides are joined under the
RF device, where the feed's rppd is connected. Every unit therefore has the same wire of each
layer to its rppd. rep is drawn on Metal1 and remit on Metal2 below the row. rcol is joined on
Metal1 above the row, drops on Metal3 between the second and third unit of each side, and is
joined below the row, where Metal4 takes it to Rd.

Rb, Rf and N(Rf+Rb), all 0.5 um wide, and the replica's emitter rppd Re (2 um wide in the
schematic) stand side by side in one group with their contacts along one line. The gap between
neighbours is 0.4 um, which keeps each salicide block 0.2 um from the next rppd's contact head
(rule Sal.d). At the kit's own segment spacing of 0.18 um the salicide block of a long rppd
covered the contact head of the short Rf next to it, and Magic then read Rf as 4.12 um long
instead of 3.66 um. One pSD and one EXTBlock rectangle cover the whole group, so unequal lengths
leave no notch in either layer. Re is 16.25 um long in the input feed and 41.515 um in the
output feed, and its ground end is taken up over its own body to the bus.

Signoff's extracted netlist merges parallel devices of one size. In the run of the next
section it holds each feed's eight units as one npn13G2 with Nx=8 (X60 and X61). The kit draws
an npn13G2's area once per instance, with the same spread whatever its Nx
(``sg13g2_hbt_mod_mismatch.lib``), so a mismatch run on the extracted core draws each replica
once and does not show the averaging of eight draws that the schematic has.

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
     - landing on Cin's top plate, at its left edge
   * - ``e1``
     - TopMetal2
     - landing over Q1's two halves, on one via stack to each half's emitter
   * - ``c1``
     - TopMetal2
     - landing right of Q2, for Lc1
   * - ``vcc1``
     - TopMetal2
     - on Cb1's top plate above Q2 (y = 389 um), where Lc1 returns
   * - ``c2``
     - TopMetal2
     - landing right of Q4, for Lc2
   * - ``vcc2``
     - TopMetal2
     - on Cb2's top plate above Q4 (y = 389 um), where Lc2 returns
   * - ``out``
     - TopMetal2
     - landing beside Cout
   * - ``vcc``
     - TopMetal2
     - the bus along the top edge
   * - ``vss``
     - Metal5
     - the left ground riser
   * - ``iref1``
     - Metal3
     - the left edge, at y = 244 um
   * - ``iref2``
     - Metal3
     - the right edge, at y = 236.5 um
   * - ``en``
     - TopMetal2
     - the right edge, over the ground riser, level with the control block's en track

Each feed's inner nets (fb, fe, rep, flt, fcol, rcol and remit, and of the power-down path
fsup, chout, pchg, cbs, lead, qcol, qtop, cmp, thr, leak1, leak2 and ready) carry labels with
the instance path and a slash, for example ``xfeed_in/fb``, and so do b1, b3, cas1, cas2, damp,
the stages' inner nets and control's enb and enp (``xcontrol/enb``). The control nets of the core (off1, off2, on1,
on2, head1, head2, clamp, bias, busy_in and busy_out) are labelled by their own names. In the extracted netlist these nets appear as ``xfeed_in_fb`` and so
on, which is the form that ``raslna28/netlist.py`` looks for. When the match holds, signoff
names every net from the schematic, labels or not. When a slip breaks the match in topology,
only labelled nets keep their names. In a trial with the input filter capacitor left off
``flt``, made by ``signoff sim`` on a modified copy of the script, the labelled layout kept
``xfeed_in_fb`` and its neighbours and the feed share was measured, while the same layout
without labels gave Magic's own names and ``rfpost`` failed with "feed xfeed_in: no device of
the netlist has a terminal on a net inside it".

A device keeps its schematic name in the extracted netlist only when it has no parallel twin.
Xstage1_XQ2, Xstage2_XQ3 and Xstage2_XQ4 keep theirs. Q1's two halves are parallel in the
schematic, so signoff matches them as one pair and writes them as X67 and X68 in the run of
the next section. A probe of the input stage's current on the extracted core must therefore
go through Q2 (``@q.xlna.xcore.xstage1_xq2.qnpn13g2[ic]``).

Power-down devices
------------------

The power-down path adds 122 thick-oxide MOS, five npn13G2 in each feed and two in control, an
rppd and five MIMs to the core, and takes out the two 10 ohm supply rppds and each feed's Rd. All
of it lies in room that the RF path left free, so the core keeps its outline (422 um by 456 um)
and no RF device, coil landing or MIM of the RF path has moved. Every PMOS stands in an n-well
with an ntap1 tie to vcc, every NMOS beside a ptap1 tie to vss, and each group is covered by one
ThickGateOx shape.

.. list-table:: Placement of the power-down devices (device and tie extents)
   :header-rows: 1

   * - Devices
     - Place (um)
     - Size (um)
   * - XMhead1 and XMdrain1 (vcc1)
     - x = 25.4 to 89.0, y = 441.9 to 454.7, under the vcc bus over Cb1
     - 63.6 by 12.9
   * - XMhead2 and XMdrain2 (vcc2)
     - x = 100.4 to 164.0, same height, over Cb2
     - 63.6 by 12.9
   * - xcascode's xmcut1
     - x = 11.4 to 16.2, y = 391.4 to 404.3, above the input divider
     - 4.9 by 13.0
   * - xcascode's xmcut2
     - x = 89.4 to 94.2, y = 365.4 to 378.3, left of the output divider
     - 4.9 by 13.0
   * - each feed's diode stack XQD1 to XQD4, 2 by 2
     - under the ground bus, y = 285.2 to 300.3, x = 85.9 to 133.5 (input) and 179.4 to 227.0 (output)
     - 47.6 by 15.1
   * - each feed's MOS block with XQR9 and the busy MIM XCQ2
     - below its diode stack, y = 246.5 to 279.7, x = 87.4 to 147.2 (input) and 180.9 to 240.7 (output)
     - 59.8 by 33.2
   * - each feed's leak chain XMQK1 to XMQK3 with the cmp MIM XCQ1
     - under its block, y = 238.5 to 244.6, x = 87.7 to 124.6 (input) and 181.2 to 218.1 (output)
     - 36.9 by 6.1
   * - each feed's charge mirror, XMCD beside XMCO
     - above the en pull-down, x = 265.4 to 305.5, y = 260.7 to 274.0 (input) and 280.7 to 294.1 (output)
     - 40.2 by 13.4
   * - control's en pull-down XMP1 to XMP12
     - x = 249.7 to 399.1 under the ground bus, y from 246.5
     - 149.4 by 3.4
   * - control's buffer, clamp driver and charge bias, with XQSA, XQSB and XRS
     - x = 221.4 to 348.4, y = 309.5 to 343.4, right of the output stage
     - 127.1 by 33.9
   * - control's stage sequence and header drivers, with XCA1
     - x = 221.4 to 329.5, y = 344.2 to 368.5
     - 108.1 by 24.3

Each header replaces its 10 ohm rppd in place, between the bus and its bypass, so the coil
still returns on the bypass's top plate and the stage current goes from the bus into the
header's sources without a strap. The 70 fingers are 10 um wide and stand side by side, which
fits the header into the 15 um between the bypass and the top edge. The sources go up to a
Metal1 bar along the fingers and through a stack every sixth finger to the TopMetal2 bus, and
the drains go down to a second bar and through stacks onto a TopMetal1 strip over the bypass's
top plate. The gates are joined by one poly bar under the fingers, contacted at its left end.
The n-well tie runs along the whole source bar, because the kit's rule LU.a wants every p+
area within 20 um of a tie, and a tie at one end of a 58 um device leaves the middle out. The
discharge NMOS sits at the header's right end on the same drain bar, and its source and
substrate tie go down on Metal5 to the ground under the bypasses.

The feeds' and control's small MOS are drawn by one routine in blocks of two rows: NMOS below,
mirrored so that their sources meet the substrate tie, and PMOS above, their sources up to the
n-well tie, with a channel between them. Each net has one Metal3 track in the channel. PMOS
terminals come down to it on Metal2 and NMOS terminals up on Metal4, so the two rows' verticals
never cross. Every finger of a device is joined as in the headers. The feed's diode stack takes
Rd's place in the circuit: rcol goes down on Metal4 from where Rd's top end was, and fb reaches
the stack on Metal2 from the follower's base. rep and remit go down on Metal4 from the heads of
Rn and Re to the feed's block, and fe runs on Metal3 just under those heads. fcol comes down on
Metal5 and fsup on Metal4 from Rc's two ends. The reference line and Ri's lower end (rx) share
a column left of the block: the line rises on Metal2 and rx comes over on Metal2 and down on
Metal4, each to its own track, because XMRR lies between them.

Between the feed's block and the next feed's rppds there is no room for the latch's three
10 um leak devices, so they stand in a row of their own under the block. Their drain (cmp) rises
on Metal4 just right of the block's NMOS row to the block's track, and their gate track runs left
to the feed's supply riser. The cmp
MIM XCQ1 lies over the leak row, its bottom plate grounded on the row's substrate tie, and the
busy MIM XCQ2 lies over the PMOS row, its bottom plate on the n-well tie and its top plate out
on TopMetal1 to busy's column.

XMCO, 240 um in 24 fingers, does not fit the feed's block. Each feed's XMCO stands with XMCD,
its mirror's diode, in one n-well of its own above control's en pull-down, with both gates on
pchg, so that the pair matches as drawn. pchg and chout run from the ends of the feed's tracks
down Metal5 to four Metal4 lines under the feeds (y = 230.6 to 234.2 um) and up Metal5 columns at
x = 259.4 to 263.0 um to the mirrors. Each mirror's n-well tie reaches control's supply riser on
TopMetal1.

Control's nets reach the feeds on Metal5 columns at x = 350 to 360 um, which meet Metal4 lines
under the feeds (y = 221 to 229.4 um), and Metal5 drops from the ends of the feeds' tracks. The
header, discharge and cut gates (head1, head2, off1, off2) go up on Metal4 at x = 402 to 405 um
to four Metal3 lines under the bypasses (y = 432.6 to 434.7 um). The output feed's supply comes
down on Metal4 to its leak row and on Metal5 across the control lines to a Metal4 line at
y = 218.5 um, which runs to the right edge and feeds control's supply riser at x = 410 um. From
the riser the supply crosses to the blocks and the mirrors on TopMetal1, clear of the ground
riser. The output feed's reference line passes between the control lines and its leak row at
y = 236.5 um. No new wire runs over or beside b1, b3, c1 or c2. The nearest are rep and remit,
8 um from b1 and b3, and rcol on Metal4, which keeps its old route under the row.

Checks and figures
------------------

``signoff run signoff/lna_core.toml`` signs the drawn core off: the kit's KLayout DRC with no
violation, an LVS match, the extraction, and the noise figure on the extracted core. With the
power-down devices drawn, and each feed's reference taken through its charge path until the
feed is ready, the DRC finds no violation, signoff reports 223 devices and 12 ports matched,
and Magic extracts 3035 fF of wiring capacitance (``signoff run signoff/lna_core.toml`` in
``.ci/run`` on a clean clone).

In an earlier run, before the rf testbench gave every node 1 Tohm to ground, the rf testbench reaches an operating point on the extracted core at tt and
ss_hot but not at ff_cold, where ngspice ends in a failed transient operating point. The noise
figure is not measured at any corner, because ngspice's noise output names the flicker noise of
every hv MOS twice and the raw file reader of ``raslna28.rfpost`` refuses repeated names. The
S-parameter part of the run gives the figures below (extracted core, capacitance only).

.. list-table:: Extracted core with the power-down devices, ``signoff run signoff/lna_core.toml -j 2``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - S21, worst over the band (dB)
     - 14.01
     - 11.51
   * - S11, worst over the band (dB)
     - -13.25
     - -10.83
   * - Rollett K, least from 0.1 to 84 GHz
     - 2187
     - 1853
   * - mu, least from 0.1 to 84 GHz
     - 1.051
     - 1.046

The table gives the rf testbench's figures on the extracted core before the power-down devices,
with Q3's degeneration at 51 ohm and the output feed's Re at 5400 ohm, when the match held 87
devices and 11 ports and the wiring capacitance was 1024.8 fF (``signoff run
signoff/lna_core.toml -j 3``, capacitance only).

.. list-table:: Extracted core, ``signoff run signoff/lna_core.toml``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - NF, worst over 26 to 30 GHz (dB)
     - 2.53
     - 4.05
     - 1.63
   * - S21, worst over the band (dB)
     - 13.95
     - 11.49
     - 15.37
   * - S11, worst over the band (dB)
     - -13.27
     - -10.85
     - -12.33
   * - feed share of output noise at 28 GHz (%)
     - 1.22
     - 1.11
     - 1.24
   * - Rollett K, least from 0.1 to 84 GHz
     - 2330
     - 1931
     - 2827
   * - mu, least from 0.1 to 84 GHz
     - 1.051
     - 1.046
     - 1.057

Only the noise figure is a row of this configuration. The other figures are printed by the same
testbench and are judged in ``signoff/raslna28.toml``.

In the same extraction, b1 carries 30.9 fF of wiring capacitance, most of it the bottom plate
of Cin to the substrate. xstage1_mid carries 9.0 fF, e1 8.7 fF, c1 12.0 fF and b3 9.0 fF
(``signoff extract signoff/lna_core.toml``, summed over ``build/extracted/lna_core.spice``).
With the power-down devices drawn, the same sums over the netlist of ``signoff run
signoff/lna_core.toml --only drc,lvs,pex`` give 30.9 fF on b1, 9.0 fF on xstage1_mid, 8.7 fF on
e1, 12.1 fF on c1 and 9.0 fF on b3.

The planted layout fault ``ballast_half_length`` draws each feed's ballast for half its
resistance. LVS reports XRB at 7.6 um against 15.478 um (input) and 4.645 um against 9.5705 um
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
   * - e3 from Q3's emitter to Re3, Metal4
     - 9 um, 1 um wide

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

.. list-table:: Nets split from the extracted core, ``make straps``
   :header-rows: 1

   * - New net
     - Split from
     - Devices moved
   * - ``gnd_in``
     - ``vss``
     - every device but a MIM with a net of the input stage or the input feed (29)
   * - ``gnd_out``
     - ``vss``
     - every device but a MIM with a net of the output stage, ``out`` or the output feed (31)
   * - ``vss_cas1``, ``vss_cas2``
     - ``vss``
     - the four MIMs on each cascode base, whose bottom plate is their own Metal5 sheet
   * - ``cas1_plate``, ``cas2_plate``
     - ``cas1``, ``cas2``
     - the four MIMs and both divider rppds, which leaves the cascode device's base alone
   * - ``vcc1_load``, ``vcc2_load``
     - ``vcc1``, ``vcc2``
     - Rload, while Cb, the header's drains and the discharge stay with the coil's landing
   * - ``c1_cis``, ``b3_cis``
     - ``c1``, ``b3``
     - Cis, at the far ends of its two lines
   * - ``b1_cin``, ``c2_cout``
     - ``b1``, ``c2``
     - Cin and Cout, at the far ends of their lines
   * - ``vcc_bus1``, ``vcc_bus2``, ``vcc_damp``
     - ``vcc``
     - the sources and n-well of XMhead1 (70 fingers), then of XMhead2, then Rd

Each coil lands on its bypass's top plate in the drawn core, so only Rload lies across the vcc
strap. Each header takes the bus current through twelve source stacks spread over 55 um, and its
bus strap is taken to their middle. The divider cuts, the feeds, control and the charge mirrors
take vcc from the Metal4 lines down the two edges and stay on ``vcc``.

Each inductance is the sum of its segments' partial self-inductances, each a straight bar of
rectangular section (Grover):

.. math::

   L = \frac{\mu_0}{2\pi}\, l \left[\ln\frac{2l}{w+t} + 0.50049 + \frac{w+t}{3l}\right]

with the drawn length l and width w, and the layer's thickness t from the kit's
``sg13g2_typ.itf`` (Metal1 0.42 um, Metal3 and Metal5 0.49 um, TopMetal1 2 um, TopMetal2
3 um). A via stack counts as a square bar of its cut's size, as tall as the kit's
centre-to-centre height of its two metals. The lengths are read from ``layout/lna_core.py``
and kept in one table in the script.

.. list-table:: Estimated straps, ``make straps``
   :header-rows: 1

   * - Strap
     - Joins
     - Drawn path
     - L (pH)
   * - ground_between
     - ``gnd_in``, ``gnd_out``
     - Metal3 bus from the input feed's Re to Re3's ground, 80.2 um at 4 um
     - 65.7
   * - ground_out
     - ``gnd_out``, ``vss``
     - the bus on to the right riser, 263.5 um at 4 um, with its via stack and tab
     - 279.9
   * - ground_in
     - ``gnd_in``, ``vss``
     - the bus back to the left riser, 60.3 um at 4 um, with its via stack and tab
     - 48.1
   * - cas1_ground
     - ``vss_cas1``, ``vss``
     - across the cas1 plate's Metal5 (34.4 um), then a 7.9 um tab to the left riser
     - 13.5
   * - cas2_ground
     - ``vss_cas2``, ``vss``
     - Metal5 strip from the cas2 plate's edge to the top ground sheet, 40.1 um at 4.5 um
     - 26.6
   * - cas1
     - ``cas1``, ``cas1_plate``
     - Metal1 3.6 um at 0.48 um, one-cut stack, TopMetal1 1.3 um at 2 um
     - 9.6
   * - cas2
     - ``cas2``, ``cas2_plate``
     - Metal1 3.2 um at 0.48 um, one-cut stack, TopMetal1 1.3 um at 2 um
     - 9.3
   * - vcc1, vcc2
     - ``vcc1``, ``vcc1_load`` and the same for vcc2
     - TopMetal1 from Rload up to the bypass's top plate, 45.9 um at 2 um
     - 33.6 each
   * - c1_cis
     - ``c1``, ``c1_cis``
     - TopMetal1 from Q2's collector landing to Cis's top plate, 50 um at 2 um
     - 37.5
   * - b3_cis
     - ``b3``, ``b3_cis``
     - Metal5 from Cis's bottom plate to Q3's base strip, 49 um at 1 um
     - 46.0
   * - b1_cin
     - ``b1``, ``b1_cin``
     - Metal5 from Q1's base strips to Cin's bottom plate, 23 um at 1 um
     - 18.2
   * - c2_cout
     - ``c2``, ``c2_cout``
     - TopMetal1 from Q4's collector landing to Cout's top plate, 42 um at 2 um
     - 30.0
   * - bus1
     - ``vcc``, ``vcc_bus1``
     - TopMetal2 bus from the vcc label to the middle of XMhead1's source stacks, 45.2 um at 10 um
     - 22.9
   * - bus2
     - ``vcc_bus1``, ``vcc_bus2``
     - the bus on to the middle of XMhead2's source stacks, 75 um
     - 45.1
   * - decoupling
     - ``vcc_bus2``, ``vcc_damp``
     - the bus on to Rd, whose far end lies on Cd's top plate, 134.8 um
     - 96.1

The ground bus runs from riser to riser, so the input stage reaches the left riser along the
bus and the output stage the right one. The cas1 plate reaches the left riser through its own
tab, and the cas2 plate reaches the top sheet through its own Metal5 strip. Each inductor
carries 1 mohm in series, because the ground straps close a loop through both risers, and a
loop of inductors leaves the operating point singular.

``benches/straps.sp`` holds the S-parameter half of the rf testbench, from 0.1 to 84 GHz with a
1 nH bond wire at the supply and at the ground pad, around the copy. The script runs it through
``tools/blockrun.py`` at every corner, once with the estimated inductances and once with them
at zero, and measures with ``raslna28.rfpost`` (K and mu from ``raslna28.stability``, the
band's worst points from ``raslna28.sweep``). With the straps at zero, the copy gives at tt
what ``signoff run signoff/lna_core.toml`` gives on the extracted core (K 2329.9 there, 2328.9
here, S21 13.95 dB in both). The deck goes straight to gmin stepping (``noopiter``), and the
script refuses a run whose log holds a singular matrix, a failed stepping or a transient
operating point. The table comes from one run of ``make straps`` at every corner on the core
drawn before the power-down devices, with the supply straps then taken to the two 10 ohm rppds
(extracted core, capacitance and the estimated straps). The testbench's lna instance has no en
yet, so on the present core ``make straps`` splits the netlist and then stops in ngspice ("Too
few parameters for subcircuit type lna").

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
     - 181 (84)
     - 2329 (33.7)
     - 1.0515
     - 1.0515
     - 14.29
     - 13.95
     - -12.42
     - -13.27
   * - ss_hot
     - 85 (84)
     - 1930 (31.9)
     - 1.0464
     - 1.0464
     - 11.80
     - 11.49
     - -10.15
     - -10.85
   * - ss_cold
     - 117 (84)
     - 1943 (32.6)
     - 1.0472
     - 1.0472
     - 13.83
     - 13.44
     - -10.47
     - -11.21
   * - ff_cold
     - 433 (67.4)
     - 2826 (35.1)
     - 1.0571
     - 1.0571
     - 15.61
     - 15.37
     - -12.60
     - -12.33
   * - ff_hot
     - 288 (74.9)
     - 2897 (34.7)
     - 1.0562
     - 1.0562
     - 14.33
     - 14.01
     - -14.56
     - -14.20

K and mu stay above 1 at every corner. The least mu lies at 0.1 GHz in both cases, where the
output's own loss sets it, and the straps do not move it. K falls to its least at the top of
the sweep, 85 at ss_hot, and the run says nothing above 84 GHz. The straps move S21 over the
band by +0.24 to +0.39 dB and move S11 by -0.36 to +0.74 dB, to -10.15 dB at ss_hot against
the -8 dB limit. With Q3's degeneration at 40 ohm the same run gave +0.02 to +0.15 dB on S21.

The run leaves out:

- the metal's resistance, which would add loss (the Metal3 bus to the right riser alone is
  about 5.8 ohm),
- mutual inductance between the straps, and between the straps and the coils,
- the risers and the ground sheets, which are one node with the bond wire, the ports and Le's
  return,
- the substrate's resistance,
- the paths in the table of the previous section, and the MIM plates' own spreading,
- the Metal4 feed lines down the edges, whose feeds are filtered far below the band.

Le's return is taken at the core's vss port, as in ``spice/lna.spice``, because the coil and
its ground landing are not drawn yet.
