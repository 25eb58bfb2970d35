# raslna28

raslna28 is a 26 to 30 GHz low-noise amplifier, delivered as hard IP for the receive path of a
point-to-point backhaul transceiver on IHP SG13G2. An inductively degenerated npn13G2 cascode
sets the noise figure and the input match, and a second cascode with an inductive load drives
50 ohm through an L-section. Each stage takes its base bias from a replica mirror with a
beta-helper follower, which reaches the RF base through an RC filter and an rppd ballast. The
feed's noise is therefore filtered far below the band, and what remains is counted in every
noise run. A CMOS input `en` powers the IP down to between 4 nA (cold corners) and 0.39 uA
(ff_hot) and wakes it within about a microsecond, and every power-up, with the supply rising
in 100 ns or in 10 us and the references on time, late or absent, keeps each npn13G2 at 1.5 V
or less.

```
                             VCC --header1-- vcc1 --Cb1      VCC --header2-- vcc2 --Cb2
                                              |                               |
                                             Lc1                             Lc2
                                              |                               |
RFIN --Lg-- in --Cin--+-- Q1/Q2 cascode ----- c1 --Cis--+-- Q3/Q4 cascode -- c2 --Cout-- RFOUT
                      |        |                        |        |                  |
                     Rb1      e1                       Rb2      Re3               Rout
                      |        |                        |        |                  |
      IREF1 -- feed_in (Rf, Cf)  Le               feed_out (Rf, Cf) -- IREF2       GND
                               |
                              GND          cascode_bias: bases of Q2 and Q4
                                           pad decoupling: Cd with damping Rd at VCC
                                           control: en, stage sequence, charge bias
```

Everything but the four coils (Lg, Le, Lc1, Lc2) lies in `lna_core`. The coils are lumped
models with a Q of 12 at 28 GHz (`spice/coil.spice`), outside the core.

## Results

Every figure below comes from the extracted core, from one run of
`signoff run signoff/raslna28.toml` (kind models with the drawn layout, every corner, ten
fixed-seed mismatch samples at tt, ff_cold and ss_hot for the rf rows and at ss_cold for the
model). The coils are the lumped models of
`spice/coil.spice`. The last six rows come from the bench `model`, which fits the Verilog-A
model at each corner to runs of the extracted amplifier and then runs the model. The
transistors' two-tone IIP3 is the model bench's own run on the extracted core.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21, worst over 26 to 30 GHz (dB) | at least 10 | 14.07 | 11.64 | 13.78 | 15.59 | 14.06 |
| S11, worst over the band (dB) | at most -8 (-12 at tt, stretch) | -13.22 | -10.82 | -11.45 | -12.13 | -14.06 |
| NF, worst over the band (dB) | at most 3.3 at tt, 4.5 elsewhere | 2.52 | 4.02 | 2.39 | 1.61 | 2.79 |
| feed share of output noise at 28 GHz (%) | at most 3 | 1.22 | 1.11 | 0.93 | 1.24 | 1.61 |
| Rollett K, least from 0.1 to 84 GHz | at least 1 | 2173 | 1827 | 1790 | 2468 | 2700 |
| mu, least from 0.1 to 84 GHz | at least 1 | 1.051 | 1.046 | 1.047 | 1.057 | 1.056 |
| gain of a -40 dBm tone at 28 GHz (dB) | at least 10 | 14.65 | 12.17 | 14.29 | 16.37 | 14.67 |
| DC power (mW) | at most 24 at tt | 13.80 | 12.38 | 10.48 | 16.20 | 19.23 |
| input stage current (mA) | at most 2.4 at tt | 2.31 | 2.71 | 1.61 | 2.14 | 3.60 |
| output stage current (mA) | | 2.95 | 2.51 | 2.83 | 3.47 | 3.06 |
| largest Vce of any npn13G2, settled (V) | at most 1.5 | 1.232 | 1.223 | 1.131 | 1.420 | 1.393 |
| largest Vce at any instant of power-up, wake-up and entry (V) | at most 1.5 | 1.268 | 1.252 | 1.192 | 1.429 | 1.423 |
| largest Vce with both references 1 us late or absent (V) | at most 1.5 | 1.233 | 1.223 | 1.192 | 1.425 | 1.410 |
| largest Vce in the tone nearest the 1 dB point (V) | at most 1.5 | 1.538 | 1.484 | 1.418 | 1.652 | 1.647 |
| feed overshoot after a 10 % reference step (%) | at most 10 | 0.00 | 0.00 | 0.00 | 0.56 | 0.00 |
| wake-up (ns) | at most 1000 | 779 | 1239 | 1160 | 706 | 706 |
| VCC current in power-down (uA) | at most 10 | 0.013 | 0.198 | 0.004 | 0.004 | 0.390 |
| input P1dB at 28 GHz, model (dBm) | at least -22 at every corner (ss_hot in the specification) | -20.90 | -20.71 | -21.05 | -20.98 | -20.62 |
| IIP3 at 28 GHz, two tones, transistors (dBm) | | -11.45 | -11.55 | -11.76 | -10.88 | -11.07 |
| IIP3 at 28 GHz, two tones, model (dBm) | at least -10 (stretch) | -11.44 | -11.54 | -11.75 | -10.88 | -11.07 |
| model IIP3 against the transistors (dB) | at most 1 | 0.007 | 0.009 | 0.008 | 0.002 | 0.006 |
| model S21 at 28 GHz against the transistors (dB) | at most 0.5 | 0.000 | 0.004 | 0.002 | 0.002 | 0.001 |

The noise figure is F = 1 + vin^2/(4 k 290 K 50 ohm), where vin is the input-referred noise of a
run whose source is noiseless. Over ten fixed-seed mismatch samples at tt, the worst S21 over
the band lies between 13.41 and 14.36 dB and the worst noise figure between 2.41 and 2.63 dB.
Over ten samples at ff_cold the worst S11 lies between -14.12 and -10.28 dB, and over ten at
ss_hot the worst S21 between 11.22 and 12.16 dB. With the slow HBTs at 125 C and the high
supply, a crossing that the corners leave out, the largest settled Vce is 1.411 V.
Thirty-sample runs at every corner, on the core before the power-down path, are recorded in
`doc/mismatch.rst`, the crossings in `doc/crossings.rst`. Of ten mismatch samples of the model
bench at ss_cold, six lose the tone deck's operating point on the finger-merged netlist and
four give -21.80 to -20.74 dBm, so the row `ip1db_model_mismatch_ss_cold` has no figure and
stands on `signoff/pending`. The K
and mu columns come from `benches/rf.sp` with a 1 nH bond wire at both the supply and the
ground pad, and `doc/layout.rst` records them again with the drawn straps and ground returns
estimated. The IIP3 stretch row is missed at every corner. Under a 28 GHz tone Q2 passes the
1.5 V limit at tt, ff_cold and ff_hot, and at the 2.75 V corners a -25 dBm tone, 4 dB below the
1 dB point, already takes it to 1.52 V (the datasheet's Compression section). The wake-up
misses 1 us at ss_hot and ss_cold. These rows stand on `signoff/pending` with their best
figures. The
datasheet (`doc/datasheet.rst`) gives every figure with its minimum, typical and maximum, the
model and its parameters at each corner, and the main curves.

The specification budgets 2.2 mA for the output stage at tt. It draws 2.95 mA, because the
input compression point must hold -22 dBm at every corner while S21 keeps about 1.5 dB above
its limit at ss_hot, and the 0.75 mA over the budget costs about 1.9 mW (13.80 mW in all
against the 24 mW row). The input stage draws 2.31 mA at tt, under its 2.4 mA budget (the row
`ic_stage1_budget`).

The drawn core is signed off on its own by `signoff run signoff/lna_core.toml` (kind analog):
the kit's DRC, LVS, extraction, and the noise figure at tt, ss_hot and ff_cold on the extracted
core. Its floorplan is in `doc/layout.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked by Cin |
| RFOUT | output | 50 ohm RF output, DC-blocked by Cout, held at ground by Rout |
| VCC | supply | 2.5 V +-10 % |
| GND | ground | RF ground and substrate (net `vss` in the netlists) |
| IREF1 | input | reference current of the input-stage feed |
| IREF2 | input | reference current of the output-stage feed |

Each reference is 50 uA at 27 C and the typical rppd sheet resistance (260 ohm), and each is
inversely proportional to the rppd sheet resistance. The two follow different temperature
laws:

| Pin | Law | Made on chip by |
|---|---|---|
| IREF1 | 50 uA x (T / 300.15 K) x (260 ohm / rsh) | a Delta-Vbe/R generator |
| IREF2 | 50 uA x (0.15 T / 300.15 K + 0.85) x (260 ohm / rsh) | 7.5 uA from a Delta-Vbe/R generator and 42.5 uA from a bandgap voltage across an rppd, summed |

IREF1 must be PTAT, because the input feed's mirror ratio and the noise match rest on it.
IREF2 is mostly constant over temperature, so that the output stage keeps its current at the
cold corners, where it sets the input compression point. The output feed's mirror carries a
Delta-Vbe term that stays PTAT, so Q3's current falls by about 11 % from -40 to 125 C with
this law. The testbenches compute both laws from the corner's temperature and the kit's
`rsh_rppd`.

The testbenches draw each law from an hv PMOS mirror on the chip's own supply
(`benches/references.spice`), which delivers it within 0.3 % at the pins at every corner and
never drives a pin above VCC, as an on-chip generator cannot.

| Port | Direction | Description |
|---|---|---|
| EN | input | CMOS level in the VCC domain, high for on, low for power-down; left open, it reads low (at most 0.85 uA drawn when high) |

`lna_core` has the ports `in e1 c1 c2 out vcc vcc1 vcc2 vss iref1 iref2 en`. Lg runs from RFIN
to `in`, Le from `e1` to ground, Lc1 from `vcc1` to `c1` and Lc2 from `vcc2` to `c2`. The pad
node `vcc` carries the damped decoupling and feeds `vcc1` and `vcc2` through an hv PMOS header
each, about 10 ohm when on, so each coil returns through its own bypass and the two returns
share no impedance.

## Power-down

With `en` low the headers open and small hv NMOS pull vcc1 and vcc2 to ground, the cascode
dividers are cut at their top, each feed's fb is clamped to ground and each reference pin is
held low, where the reference current flows. Nothing is switched in the RF path. At wake-up
`control` releases the clamps once its charge bias runs, within about 15 ns. Until a feed is
ready its reference flows into a diode, and a mirror of it, 7.2 times as large, charges the
feed's compensation node with 200 to 400 uA. The headers and the followers' collector switches stay
open, so the RF devices sit at zero collector voltage while their bases come up. A ninth
replica unit compares its current with a copy of the charge bias, and at about three quarters
of the final current a latch ends the charge path, passes the reference to the compensation
node, closes the follower's collector switch and the stage's header, and releases the cascode
base ahead of the header. At entry the output stage goes off first and the input stage about
10 ns later. A supply that rises with `en` tied high runs the same sequence.

The references and the supply may come up in any order, and `en` may be tied to VCC or driven
at any time after the supply. A feed whose reference is late or absent drives no charge and
holds its stage off until the reference flows. No limit on the supply's rise time is needed:
power-up with a 100 ns and a 10 us ramp, with `en` tied high and held low, is held by the row
`vce_peak_v`, and power-up with `en` tied high and both references 1 us late or absent by the
row `vce_late_references`.
## Use

The project needs the `signoff` command, installed on the machine, for its sign-off. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`, which lists every row, part and fault of the
specification that is not met or not built yet.

| Command | What it does |
|---|---|
| `make sim` | runs the rf, tran, tran_pd, tran_late and model benches at tt and prints their figures |
| `make model` | compiles `model/lna.va` with OpenVAF into `build/lna.osdi` (part of `make all`) |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make blocks` | runs the block testbenches under `benches/blocks/` at every corner (outside CI) |
| `make crossings` | runs the bias feed, cascode bias and amplifier block testbenches at every crossing of `tools/crossings.toml` and prints their figures (outside CI, about 20 s) |
| `make layout` | draws the core into `build/gds/lna_core.gds` (part of `make all`) |
| `make plot` | redraws `doc/lna_core_layout.png` from the built layout (outside CI) |
| `make straps` | adds estimated strap and ground inductances to a copy of the extracted core and prints K, mu, S21 and S11 at every corner, with the straps and at zero (outside CI, about 10 s) |
| `make long_tone` | holds a -22 dBm tone for 700 ns at ss_hot on the extracted core and prints the gain at eight times (outside CI, about 17 minutes) |
| `make curves` | draws the datasheet's curves into `doc/` from the run folders of `signoff run signoff/raslna28.toml` and of the compression testbench at ss_hot (outside CI) |

The Makefile makes `build/venv` from `requirements.txt` before anything else, so `make sim` and
`make test` work on a fresh clone. `.ci/run` installs the system packages it needs (make,
patch, python3-venv) and runs `make test`, which draws the core from source, runs the Python
tests and `signoff run` on both configurations, and prints `signoff/pending`. It needs ngspice,
OpenVAF, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the
machine. Every
package named by the specification (numpy, scipy, scikit-rf) is served, so none is replaced.

On a clean clone with an empty HOME on an 8-core machine, `.ci/run` took 289 s: 51 s for the
Python tests, about 20 s for `signoff run signoff/lna_core.toml`, about 200 s for `signoff run
signoff/raslna28.toml` (99 s for its rows and 96 s for its faults), and the rest for the
layout and the Python packages' install. The model bench takes about 80 s a corner, most of it
in the seven tone levels (about 55 s) and the two-tone runs at three levels (about 22 s) on the
extracted core, the tran testbench about 2 s a corner and the rf testbench about 1.5 s.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file: `lna`, `lna_core`, `input_stage`, `output_stage`, `bias_feed`, `cascode_bias`, `control`, `coil` |
| `layout/` | the script that draws `lna_core` with the kit's PCells, and the one that pictures it |
| `benches/rf.sp` | S-parameters from 0.1 to 84 GHz and noise over the band, with 1 nH bond wires at both supply pads |
| `benches/tran.sp` | power-up, a 10 % reference step and its return, then a -40 dBm tone at 28 GHz |
| `benches/tran_pd.sp` | power-up with en low, wake-up with 28 GHz bursts, entry, and power-up with 100 ns and 10 us supply ramps with en tied high and held low |
| `benches/tran_late.sp` | power-up with en tied high and both references switched on 1 us after a 100 ns supply ramp, then with them absent for 10 us |
| `benches/references.spice` | the reference generator of every testbench, hv PMOS mirrors on the chip's supply |
| `benches/long_tone.sp` | a -22 dBm tone held for 700 ns after the bias has settled |
| `benches/model/` | the amplifier's runs from which the model bench fits the model: S-parameters and noise around the band, a 28 GHz tone at seven levels, two tones at 27.5 and 28.5 GHz at three levels, and the tone nearest the 1 dB point with every npn13G2's collector and emitter saved |
| `model/` | the Verilog-A model of the amplifier |
| `benches/straps.sp` | S-parameters from 0.1 to 84 GHz of the extracted core with its estimated straps, run by `tools/straps.py` |
| `benches/blocks/` | block testbenches of the bias feed, the cascode bias and the whole amplifier |
| `tools/` | `blockrun.py`, which runs a block testbench at one corner or crossing, `crossings.toml`, `straps.py`, the strap inductance run, and `curves.py`, which draws the datasheet's curves |
| `raslna28/` | measurement code: Touchstone and raw files, worst points, K and mu, noise figure, noise parameters, feed share, noise breakdown by device group, Vce, power-down and late-reference figures, strap splitting, tone phasors, MOS finger merging, and the model's equations, fit and bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their cases, and the planted faults |
| `doc/` | the datasheet, design notes, the mismatch record, the measurement code, design failures and the design review |
