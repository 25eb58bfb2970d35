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

def noise_raw(path, title, devices, freqs, scale_feed, inoise, onoise_scale=1.0):
    """devices: list of (name, value in UNIT at 28 GHz, is_feed)."""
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
        row = [f, inoise(f)]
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
inoise_flat = lambda f: math.sqrt(1.5 * nf_ref)
feed_double = lambda f: 1.0 if abs(f - 28e9) < 1 else 2.0

HIER = [
    ("rs", 4, False),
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
noise_raw("feed_hier.raw", "feed share, hierarchical core", HIER, FREQS, feed_double, inoise_flat)
noise_raw("feed_imbalance.raw", "feed share, contributions short of the output total", HIER, FREQS, feed_double, inoise_flat, onoise_scale=math.sqrt(1.02))
noise_raw("feed_balance_edge.raw", "feed share, contributions just within the output total", HIER, FREQS, feed_double, inoise_flat, onoise_scale=math.sqrt(1.009))
noise_raw("feed_off_28g.raw", "feed share, no point at 28 GHz", HIER, [26e9, 27.9985e9, 28.0015e9, 30e9], feed_double, inoise_flat)

# flat extracted core: devices renumbered directly inside lna_core
FLAT = [
    ("rs", 4, False),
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
noise_raw("feed_flat.raw", "feed share, flat extracted core", FLAT, FREQS, feed_double, inoise_flat)

# noise figure: F of 2 (3.0103 dB) at the 30 GHz edge is the worst in band
nf_points = [(25.9e9, 5.0), (26e9, 1.9), (27e9, 1.5), (28e9, 1.8), (29e9, 1.6), (30e9, 2.0), (30.1e9, 4.0)]
names = ["frequency", "inoise_spectrum", "onoise_rs", "onoise_rs_thermal", "onoise_rs_1overf", "onoise_spectrum"]
kinds = ["frequency"] + ["voltage-density"] * 5
rows = []
for f, factor in nf_points:
    v = 1e-9
    rows.append([f, math.sqrt(factor * nf_ref), v, v, 0.0, v])
write_raw("nf_3db.raw", "noise figure of a known input noise", names, kinds, rows)
