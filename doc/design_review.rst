Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the
requirements and the plan in hand. Each fault below was shown on a concrete case and fixed in
the plan before the circuits were written. A second reading of the plan added the case R2-1.
Cases 11 to 15 come from a review of the first cut on transistors, with every corner run and
thirty mismatch samples at each, and cases 16 to 19 from a review of the drawn core and the
model, run from a clean clone at every corner. Cases 20 and 21 come from the same review, cases
22 to 26 from a review of the power-down plan, cases 32 to 35 from reviews of the
compression work and of the output stage's plan, and cases 41 and 42 from a review of the
power-up with late references and of the stage currents. The last column names the test or run that
covers each case. Rows of ``signoff run`` are named by the specification's row names in
``signoff/raslna28.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A beta-helper replica sits at two Vbe (1.65 V at -40 C), so a follower with its collector
       on the supply sees up to 2.0 V, past the model card's 1.6 V and the 1.5 V budget.
     - blocks
     - The replica's collector is dropped below the follower's base node by an rppd, and the
       follower's collector is fed through an rppd from the supply.
     - row ``vce_max`` at every corner, over every npn13G2 of the core
   * - 2
     - Cf on the follower's emitter is also the replica's base, so it sets a second loop pole
       with a damping factor near 0.1, and a 10 % reference step overshoots by 30 to 90 %.
     - costs ``feed_loop``
     - Cf moves into a filter arm (Rf, Cf) outside the loop, and the compensation MIM Cc on
       the follower's base node sets the dominant pole.
     - row ``feed_loop`` at every corner, and the loop-gain run of ``benches/blocks/bias_feed_loop.sp``
   * - 3
     - Both collector coils returned through one 20 pF decoupling behind a 7 ohm damping
       resistor, which halves each coil's Q and closes a regenerative loop through the
       interstage.
     - blocks
     - Each coil returns through its own undamped bypass (Cb1, Cb2, 5 pF each). The bypass
       nodes are fed from the pad through 10 ohm each, so they are joined through 20 ohm, and
       the damped 20 pF stays at the pad.
     - rows ``k_min``, ``mu_min`` and ``s21_band`` at every corner
   * - 4
     - The ballast's noise current acts as a voltage of \|Zs\|^2/Rb in series with the source,
       so a 4 kohm ballast alone takes 1.9 to 2.8 % of the output noise against the 3 % row.
     - costs ``feed_noise_share``
     - The input-stage ballast Rb1 is 8 kohm or more, budgeted as \|Zs\|^2/Rb.
     - row ``feed_noise_share`` at every corner
   * - 5
     - Q1's base current drops across Rb with nothing matching it on the replica side, so at
       ss_hot the stage settles far short of its current and S21 falls about 4 dB.
     - costs ``s21_band``
     - The replica's base is fed through N(Rf + Rb), and the reference current is PTAT and
       inverse to the rppd sheet resistance.
     - rows ``s21_band`` and ``gain_28g`` at ss_hot, and the ten-sample mismatch rows
   * - 6
     - If the feed's nets lose their names in extraction, the share finds no feed device and
       reports 0 %, a pass that measured nothing.
     - costs ``feed_noise_share`` (false pass)
     - The share fails when either feed yields no device, and when the device contributions
       miss the total output noise by more than 1 %.
     - ``tests/test_noise.py`` on a known netlist, on one with no feed nets and on totals that
       miss the output noise
   * - 7
     - The tone followed the 10 % reference step, so gain was read at 1.1 times the nominal
       current, about 1 dB high.
     - costs ``gain_28g`` (flattered)
     - The reference returns to nominal and settles before the tone. Power and Vce are read
       before the step.
     - ``benches/tran.sp`` and the row ``gain_28g``
   * - 8
     - Lg must cancel Q1's base reactance plus Cin's, so it is near 0.4 nH rather than
       0.25 nH, and its loss is 0.5 dB rather than 0.3 dB.
     - minor
     - Lg is sized from the input reactance with Cin, and the noise budget carries its loss.
     - rows ``nf_band_typ`` and ``nf_band``
   * - 9
     - A cascode-base MIM on a 30 pH strap resonates near 20 GHz and is inductive above it,
       which can make a common-base stage oscillate. Extraction adds no inductance, so no
       testbench in CI can see it.
     - blocks in silicon
     - Each cascode base is decoupled by four MIMs on one plate beside its device, on a strap
       of under 9 um. A run outside CI adds the estimated strap and ground inductances to the
       extracted netlist.
     - ``make straps`` at every corner (extracted core), recorded in ``doc/layout.rst``
   * - 10
     - About 70 ngspice runs land on each CI run, 15 of them transients at 28 GHz, and a long
       power-up could push CI past its 30 minute aim.
     - minor
     - The transient testbench is kept short by its count of time points and its first run
       is timed before the corners are run.
     - run time of ``benches/tran.sp`` recorded in the README
   * - R2-1
     - lna_core had one supply port, so the two collector coils could not return to separate
       bypassed nodes. Keeping the bypass nodes inside left both coils on the pad node, and
       tying both bypasses to the port shorted the 20 ohm isolation.
     - blocks
     - lna_core has the ports vcc1 and vcc2 for the coil returns. Inside the core the pad
       node vcc carries Cd with Rd, and feeds vcc1 and vcc2 through 10 ohm rppd each. Cb1 and
       Cb2 sit on vcc1 and vcc2. ``benches/blocks/coil_return.sp`` at tt (schematic, without
       wire loads) shows the case with both coils moved to the pad node: S21 at 28 GHz rises
       by 0.36 dB through the shared return and K falls from 2464 to 398.
     - rows ``k_min``, ``mu_min`` and ``s21_band`` at every corner, and the project's goal of
       K at least 500 in ``signoff/raslna28.toml``
   * - 11
     - The rf testbench held its source resistor at temp=16.85, which ngspice-45 turns into the
       noise of 317 K at every corner, so every noise figure read about 0.2 dB high (2.70 dB
       at tt where a noiseless source gives 2.48 dB), and the feed share's total carried the
       same excess of source noise.
     - costs ``nf_band_typ`` and ``nf_band``
     - The source and load are noiseless, F = 1 + vin^2/(4 k 290 K 50 ohm) from the added
       input noise, and the feed share is taken over the output noise plus the source's own
       term at 290 K.
     - ``tests/test_pad_noise.py``: a matched 6 dB pad run at ss_cold and ff_hot, whose F of
       1 + 3 T/290 K it must meet within 0.005 (the 317 K error is 0.09 in F); ``tests/test_noise.py``;
       rows ``nf_band_typ``, ``nf_band`` and ``feed_noise_share``
   * - 12
     - The stage currents followed the single area draws of the replica and of Q1, with 7 %
       sigma at tt and 11.7 % at ff_cold, where beta near 3000 leaves no base-side
       degeneration. Over thirty samples S11 reached -7.34 dB at ff_cold and S21 10.66 dB at
       ss_hot.
     - blocks (yield)
     - Each replica is eight Nx=1 units and Q1 two Nx=5 halves, drawn in one row with the
       replica's centroid on the RF device's, and the replica emitter rppds were raised to
       keep the stage currents. The project's own rows hold S11 at ff_cold and S21 at ss_hot
       over ten samples.
     - rows ``s11_band_mismatch_ff_cold`` and ``s21_band_mismatch_ss_hot`` (extracted core),
       and the thirty-sample record at every corner in the Mismatch document
   * - 13
     - Every ground of the rf testbench is one ideal node and extraction gives no inductance,
       so the ground path between the stages, the pads and the decoupling, and the straps at
       the cascode bases and the supply bypasses are unseen.
     - blocks in silicon, unseen
     - A run outside CI adds Grover estimates of every drawn strap and ground return to a copy
       of the extracted core. The coils now land on their bypass capacitors' plates, so no
       strap lies in series with a coil.
     - ``make straps`` at every corner, recorded in the Layout document
   * - 14
     - S21 and NF were worst at 26 GHz and S21 peaked at 33 GHz, so the low band edge set
       every gain and noise margin.
     - minor
     - The passives were recentred (Lc1 from 391 to 541 pH, Lc2 from 640 to 478 pH, Cin 3 pF,
       Cis 92 fF), and the extracted core was checked rather than retuned, because its S21
       at tt stays within 0.4 dB over the band with its peak near 28.5 GHz.
     - rows ``s21_band``, ``s11_band`` and ``nf_band`` at every corner (extracted core)
   * - 15
     - During the supply ramp with the references present, the feed replica sits above 1.5 V
       until the supply passes about 1.1 V, 1.60 V for under 0.26 us with a 100 ns ramp at
       -40 C. A 10 us ramp makes it worse, 1.69 V for 4 to 5 us, against the review's
       expectation.
     - minor
     - No design fix yet. The operating conditions state the supply ramp and the order of
       supply and references, and the vce_max row reads settled values.
     - ``benches/blocks/bias_feed_ramp.sp`` at ss_cold and ff_cold with both ramps
       (schematic), recorded in the Bias feed document
   * - 16
     - With both references PTAT the output stage ran 1.78 mA at ss_cold against 3.19 mA at
       ss_hot while its gain rose at the cold corners, so the model's input P1dB was
       -20.41 dBm at ss_hot but -25.15 dBm at ss_cold and -22.84 dBm at tt. ``make sim`` on a
       fresh clone exited 2, because ``ip1db_model`` is judged at the corner each bench runs.
     - costs a datasheet figure and the first command
     - IREF2 is 15 % PTAT and 85 % constant over temperature, the output feed's Re is
       5400 ohm and Q3's degeneration 51 ohm, so Q3 runs 2.4 to 3.3 mA over the corners with
       2 dB less gain. IREF1 and the input feed are unchanged.
     - the project's row ``ip1db_model_every_corner`` (model), the compression testbench at
       every corner (extracted, recorded in the Amplifier document), and ``make sim`` on a
       fresh clone. Ten mismatch samples at ss_cold reach -22.00 dBm at their lowest, a
       margin recorded in the Mismatch document and not held by any row.
   * - 17
     - The output stage drew 2.62 mA at tt against the specification's budget of 2.2 mA.
     - minor
     - The departure is kept and grows to 2.79 mA, 0.59 mA over the budget, because a stage
       held at 2.62 mA left the worst input P1dB near -22 dBm with S21 at ss_hot near
       11.5 dB. DC power is 13.16 mW at tt against the 24 mW row and the 12 mW budget. The
       datasheet states the departure.
     - ``ic_stage2_ma`` of the tran testbench at every corner, and the row ``dc_power``
   * - 18
     - The model's cubic was sized from the transistors' 1 dB point, so its IIP3 sat 9.6 dB
       above its P1dB by construction, and the IIP3 figures measured nothing of the circuit's
       third order.
     - costs the model's IIP3
     - The model bench runs two tones at 27.5 and 28.5 GHz on the extracted core, sets c3
       from their products and carries compression in a separate fifth-order term c5, so the
       model's P1dB and IIP3 both come from transistor runs at the same corner.
     - the project's row ``model_iip3_agreement`` (model IIP3 within 1 dB of the transistors'
       two-tone IIP3) at every corner; ``tests/test_model.py`` and ``tests/test_modelbench.py``
   * - 19
     - ``make straps`` stopped at ss_hot on a clean clone, because its log held a singular
       matrix at ``xfeed_in_flt``. The first Newton pass of the operating point diverged
       through the npn13G2 self-heating, and at its last iterate the two rppd around that node
       no longer conducted.
     - minor
     - The strap deck, the rf testbench and the model's small-signal deck go straight to gmin
       stepping (``noopiter``), whose operating point matches a settled transient. The strap
       script still refuses a singular matrix, a failed stepping and a transient operating
       point.
     - ``make straps`` at every corner (extracted core), recorded in the Layout document;
       ``tests/test_straps.py`` on a logged singular and a logged gmin-stepped run
   * - 20
     - The first stage reached its current 1.6 us (tt) to 2.9 us (ss_cold) after the
       reference, and during that start the feed replica reached 1.57 V. The locked row
       ``vce_max`` reads settled values only, so the datasheet asked for a supply that rises
       within 100 ns.
     - costs the headroom limit in every start
     - The power-down path sequences power-up and wake-up alike: headers on vcc1 and vcc2,
       cascode dividers cut at the top, follower collectors switched, the replica's collector
       dropped by a diode stack, and a charge path per feed that hands over on a current ratio.
     - the project's row ``vce_peak_v`` of ``benches/tran_pd.sp`` at every corner (extracted),
       over power-up with 100 ns and 10 us ramps with en tied high and held low, wake-up and entry
   * - 21
     - Every testbench drove IREF as an ideal current behind 1 Mohm, which pushed a feed's pin
       above a slowly rising supply and took 3 to 5 % of each law.
     - costs the ramp figures
     - ``benches/references.spice`` draws each law from an hv PMOS mirror on the chip's supply,
       which delivers it within 0.3 % at the pins and never drives a pin above VCC. Every
       testbench includes it.
     - ``benches/blocks/references.sp`` at every corner (schematic) and the ramp runs of
       ``benches/tran_pd.sp``
   * - 22
     - A cascode divider cut at its foot still draws VCC through its upper rppd, 155 uA per
       divider at tt.
     - blocks ``pd_supply_ua``
     - Each divider is cut at its top by an hv PMOS (xmcut1, xmcut2).
     - the project's row ``pd_supply_ua`` at every corner (extracted)
   * - 23
     - No switched-off cascode keeps both devices at or below 1.5 V while its collector sits at
       VCC.
     - blocks ``vce_peak_v``
     - hv PMOS headers replace the 10 ohm rppds of vcc1 and vcc2, small hv NMOS discharge the
       coil returns in power-down, and the header closes behind the cascode base. With a
       5 um driver the extracted header closed in 13 ns at ff_cold and Q2 reached 1.66 V, so
       the driver is 15 um long.
     - the project's row ``vce_peak_v`` at every corner (extracted)
   * - 24
     - With fb clamped the follower carried the whole supply, and on wake-up it conducted with
       2.2 to 2.5 V across it.
     - blocks ``vce_peak_v``
     - The follower's collector is tied to fb, so that it conducts as a diode, until the
       charge path hands over, and then switched to its collector rppd. The output feed's
       rppd is 24 kohm, because at ff_hot fb dips after the hand-over and with 20 kohm the
       follower reached 1.54 V.
     - the project's row ``vce_peak_v`` at every corner (extracted)
   * - 25
     - A charge path enabled by "replica still off" runs through power-down, and a voltage
       sense of the replica's current never stops at the cold end.
     - blocks the power-down rows and every on row at -40 C
     - control enables the charge path with en, and a ninth replica unit's current against a
       copy of the charge bias sets a latch that ends it.
     - the project's row ``charge_path_off`` (both charge paths off 1 us after en rises) and
       ``wake_up_ns`` at every corner (extracted)
   * - 26
     - The replica's collector followed fb until it conducted, so every start peaked near
       1.56 V at the cold corners.
     - costs ``vce_peak_v`` at ss_cold and ff_cold
     - XRD is a diode-connected stack of four Nx=10 npn13G2, and a lead current into the
       replica's base while the charge path runs keeps rep from lagging fe.
     - the project's row ``vce_peak_v`` at ss_cold and ff_cold (extracted)
   * - 32
     - The model's input P1dB at ss_cold over thirty samples reached -22.00 dBm at its lowest,
       and no row held the compression point over mismatch.
     - costs the every-corner compression row over mismatch
     - A project row holds it over ten fixed-seed samples.
     - the project's row ``ip1db_model_mismatch_ss_cold`` (model, extracted runs)
   * - 33
     - The output stage draws more than the specification's 2.2 mA budget.
     - costs the stage budget
     - The departure stands and is stated in the datasheet with its figures. The references
       with a real compliance no longer lose 3 to 5 % of their law, so the stage now draws
       2.95 mA at tt.
     - ``ic_stage2_ma`` of the tran testbench, and the datasheet's budget paragraph
   * - 34
     - The noise figure at ss_hot rose with the 51 ohm degeneration, and no breakdown said how
       much of it the output stage adds.
     - costs the noise margin at ss_hot
     - ``python3 -m raslna28.breakdown`` splits the rf testbench's own .noise run at 28 GHz by
       device group, the feeds with their switch devices.
     - the breakdown at tt and ss_hot in the Amplifier document (extracted), row ``nf_band``
       at ss_hot, and the thirty-sample run at ss_hot in the Mismatch document
   * - 35
     - Nothing read a cascode's Vce at the compression point, where the output swing adds to
       the settled value.
     - costs the 1.5 V headroom at compression
     - The model bench saves every npn13G2's collector and emitter in a tone at the level
       nearest the transistors' 1 dB point. It found Q2, not Q4, at 1.53 V (tt) and 1.64 V
       (ff_cold). Three attempts at a supply drop and divider ratios are recorded in the
       Design failures document (Cascode headroom at the 1 dB point).
     - the project's row ``vce_compression`` at every corner (extracted)
   * - 41
     - With EN tied high and both references 1 us late or absent, the charge path alone handed
       over: 2.12 V on a follower at ff_hot.
     - blocks
     - The reference biases its feed's charge path.
     - row ``vce_late_references``
   * - 42
     - With each reference at its law, the input stage drew 2.50 mA at tt against its 2.4 mA
       budget.
     - minor
     - The input feed's rdeg is 2020 ohm.
     - row ``ic_stage1_budget``

The route back to the output stage's budget (findings 36 to 40) is deferred until both modes
are built. It is a second design of the output stage: a coil at Q3's emitter with Re3 kept at
DC and bypassed at RF, the take-back sized at ss_cold, Rload1 raised with Lc1 retuned, and the
load line set at ss_hot and 30 GHz with S22 near -10.5 dB. The band-2 stage takes its gain from
its load line and the c1 tank before its emitter, because emitter gain costs input P1dB dB for
dB. None of it is built, and no run covers it yet.
