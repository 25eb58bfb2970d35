import math
import pathlib

CASES = pathlib.Path(__file__).resolve().parent
K = 1.380649e-23
UNIT = 1e-10

def write_raw(path, title, names, kinds, rows):
    out = [f"Title: {title}", "Command: written by tests/cases/make_noise_cases.py",
           "Plotname: Noise Spectral Density Curves", "Flags: real",
           f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for i, (n, k) in enumerate(zip(names, kinds)):
        out.append(f"\t{i}\t{n}\t{k}")
    out.append("Values:")
    for p, row in enumerate(rows):
        out.append(f" {p}\t{row[0]:.15e}")
        out += [f"\t{v:.15e}" for v in row[1:]]
        out.append("")
    (CASES / path).write_text("\n".join(out) + "\n")

RPPD = ("body thermal noise", "body 1/f noise")
Q = ("ic", "ib")
R = ("thermal", "1overf")

def parts_of(device):
    letter = device.split(".")[0]
    return {"n": RPPD, "q": Q}.get(letter, R)

def noise_raw(path, title, devices, freqs, scale_feed, source, onoise_scale=1.0):
    """devices: list of (name, value in UNIT at 28 GHz, is_feed); source: the source's own
    term at the output at 28 GHz, in UNIT^2, which sets a flat inoise_spectrum."""
    total = sum(value * value for _, value, _ in devices)
    inoise = math.sqrt(nf_ref * total / source)
    names = ["frequency", "inoise_spectrum"]
    kinds = ["frequency", "voltage-density"]
    order = sorted(devices, key=lambda d: d[0])
    for name, _, _ in order:
        names.append(f"onoise_{name}"); kinds.append("voltage-density")
        for part in parts_of(name):
            names.append(f"onoise_{name}_{part}"); kinds.append("voltage-density")
    names.append("onoise_spectrum"); kinds.append("voltage-density")
    rows = []
    for f in freqs:
        row = [f, inoise]
        power = 0.0
        for name, value, feed in order:
            v = value * UNIT * (scale_feed(f) if feed else 1.0)
            power += v * v
            row.append(v)
            # first part carries it all, the second is zero
            row.append(v); row.append(0.0)
        row.append(math.sqrt(power) * onoise_scale)
        rows.append(row)
    write_raw(path, title, names, kinds, rows)

nf_ref = 4 * K * 290 * 50
feed_double = lambda f: 1.0 if abs(f - 28e9) < 1 else 2.0

# the source is noiseless, so it has no vector of its own
HIER = [
    ("r.xlna.xbias.r1", 2, False),
    ("q.xlna.xcore.xq1.qnpn13g2", 6, False),
    ("r.xlna.xcore.xq1.rsub", 1, False),
    ("q.xlna.xcore.xq2.qnpn13g2", 5, False),
    ("n.xlna.xcore.xfeed_in2.nr1", 2, False),
    ("r.xlna.xcore.xcout.r1", 1, False),
    ("n.xlna.xcore.xfeed_in.xrb.nr1", 2, True),
    ("q.xlna.xcore.xfeed_in.xqm.qnpn13g2", 1, True),
    ("r.xlna.xcore.xfeed_in.xqm.rsub", 1, True),
    ("r.xlna.xcore.xfeed_in.xdec.r1", 1, True),
    ("n.xlna.xcore.xfeed_in.xmir.xre.nr1", 1, True),
    ("n.xlna.xcore.xfeed_in.xrt.nr1", 3, False),
    ("n.xlna.xcore.xfeed_out.xrb.nr1", 2, True),
    ("q.xlna.xcore.xfeed_out.xqm.qnpn13g2", 1, True),
    ("r.xlna.xcore.xfeed_out.xdec.r1", 1, True),
    ("n.xlna.xcore.xfeed_out.xmir.xre.nr1", 1, True),
    ("n.xlna.xcore.xfeed_out.xrt.nr1", 3, False),
]
print("hier total", sum(v*v for _, v, _ in HIER), "feed", sum(v*v for _, v, f in HIER if f))
FREQS = [26e9, 27e9, 28e9, 29e9, 30e9]
# devices 104, source term 96, so the share's denominator is 200
noise_raw("feed_hier.raw", "feed share, hierarchical core", HIER, FREQS, feed_double, 96)
noise_raw("feed_imbalance.raw", "feed share, contributions short of the output total", HIER, FREQS, feed_double, 96, onoise_scale=math.sqrt(1.02))
noise_raw("feed_balance_edge.raw", "feed share, contributions just within the output total", HIER, FREQS, feed_double, 96, onoise_scale=math.sqrt(1.009))
noise_raw("feed_off_28g.raw", "feed share, no point at 28 GHz", HIER, [26e9, 27.9985e9, 28.0015e9, 30e9], feed_double, 96)

# flat extracted core: devices renumbered directly inside lna_core
FLAT = [
    ("q.xlna.xcore.xq1.qnpn13g2", 6, False),
    ("r.xlna.xcore.xq1.rsub", 1, False),
    ("q.xlna.xcore.xq2.qnpn13g2", 5, False),
    ("r.xlna.xcore.xc3.r1", 1, False),
    ("n.xlna.xcore.xr4.nr1", 2, True),      # xfeed_in rb
    ("q.xlna.xcore.xq5.qnpn13g2", 1, True), # xfeed_in qm
    ("r.xlna.xcore.xc6.r1", 1, True),       # xfeed_in dec
    ("n.xlna.xcore.xr7.nr1", 1, True),      # xfeed_in xmir re
    ("n.xlna.xcore.xr8.nr1", 3, False),     # xfeed_in rt, ports only
    ("n.xlna.xcore.xr9.nr1", 2, True),      # xfeed_out rb
    ("r.xlna.xcore.xc10.r1", 1, True),      # xfeed_out dec
    ("n.xlna.xcore.xr11.nr1", 3, False),    # xfeed_out rt
]
print("flat total", sum(v*v for _, v, _ in FLAT), "feed", sum(v*v for _, v, f in FLAT if f))
# devices 93, source term 107
noise_raw("feed_flat.raw", "feed share, flat extracted core", FLAT, FREQS, feed_double, 107)

# noise figure, F = 1 + inoise^2/nf_ref: the worst in band is F = 2 (3.0103 dB) at the 30 GHz
# edge in rising order, and F = 2.5 (3.9794 dB) at the 26 GHz edge in falling order
def nf_raw(path, title, points, names=("frequency", "inoise_spectrum", "onoise_spectrum")):
    rows = []
    for f, factor in points:
        values = {"frequency": f, "inoise_spectrum": math.sqrt((factor - 1) * nf_ref), "onoise_spectrum": 1e-9}
        rows.append([values[name] for name in names])
    write_raw(path, title, list(names), ["frequency"] + ["voltage-density"] * (len(names) - 1), rows)

nf_raw("nf_3db.raw", "noise figure of a known input noise",
       [(25.9e9, 5.0), (26e9, 1.9), (27e9, 1.5), (28e9, 1.8), (29e9, 1.6), (30e9, 2.0), (30.1e9, 4.0)])
nf_raw("nf_low_edge.raw", "noise figure, worst at the low band edge, falling frequency",
       [(30.1e9, 5.0), (30e9, 2.2), (29e9, 1.6), (28e9, 2.4), (27e9, 1.5), (26e9, 2.5), (25.9e9, 6.0)])
nf_raw("nf_no_inoise.raw", "noise run without its input-referred vector",
       [(26e9, 2.0), (28e9, 2.0), (30e9, 2.0)], names=("frequency", "onoise_spectrum"))
