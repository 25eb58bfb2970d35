#!/usr/bin/env python3
"""Run a block deck at one corner of the specification or at one crossing, outside signoff.

The deck is copied into build/blocks/<deck>/<corner>/ behind a header with the
corner's kit libraries, temperature and supply, and ngspice runs there on one
thread. The corners are read from the locked limits file and the crossings
from tools/crossings.toml, so neither is typed twice.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "raslna28.limits.toml"
CROSSINGS = ROOT / "tools" / "crossings.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt"}
SECTIONS = {"typ", "wcs", "bcs"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def read_corners(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def crossings(path=CROSSINGS):
    table = {}
    for corner in read_corners(path):
        name = corner.get("name", "?")
        unknown = set(corner) - CORNER_KEYS
        if unknown:
            raise ValueError(f"{path.name}: {name} has unknown keys {sorted(unknown)}")
        missing = {"name", "vdd", "temp"} - set(corner)
        if missing:
            raise ValueError(f"{path.name}: {name} lacks {sorted(missing)}")
        for kind in ("res", "cap", "hbt"):
            if corner.get(kind, "typ") not in SECTIONS:
                raise ValueError(f"{path.name}: {name} has {kind} = {corner[kind]!r}")
        if name in table:
            raise ValueError(f"{path.name}: {name} is defined twice")
        table[name] = corner
    return table


def corners(crossing_file=CROSSINGS):
    table = {corner["name"]: corner for corner in read_corners(LIMITS)}
    for name, corner in crossings(crossing_file).items():
        if name in table:
            raise ValueError(f"{crossing_file.name}: {name} is already a corner of {LIMITS.name}")
        table[name] = corner
    return table


def header(corner, seed):
    process = corner.get("process", "tt")
    flavour = {"tt": "typ"}
    res = corner.get("res", flavour.get(process, process))
    cap = corner.get("cap", flavour.get(process, process))
    hbt = corner.get("hbt", flavour.get(process, process))
    lines = [
        f"* block run at {corner['name']}",
        f".lib {MODELS}/models/cornerRES.lib res_{res}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".option seed={seed} reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def figure_lines(text):
    """The 'name = number' lines that a deck echoes, and the names whose value is not finite."""
    lines, bad = [], []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        lines.append(line.strip())
        if not math.isfinite(value):
            bad.append(match.group(1))
    return lines, bad


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--crossings", type=pathlib.Path, default=CROSSINGS,
                        help="the crossings' file (default tools/crossings.toml)")
    parser.add_argument("--list-crossings", action="store_true",
                        help="print the crossings' names and stop")
    parser.add_argument("--post", help="command run from the project's root after ngspice, "
                        "with $BLOCK_DIR set to the run folder")
    parser.add_argument("--figures", action="store_true",
                        help="print only the figures, and fail when there are none")
    args = parser.parse_args()

    try:
        if args.list_crossings:
            names = list(crossings(args.crossings))
            if not names:
                sys.exit(f"blockrun: no crossing in {args.crossings}")
            print("\n".join(names))
            return
        table = corners(args.crossings)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"blockrun: {error}")

    if args.deck is None:
        parser.error("a deck is needed")
    if args.corner not in table:
        sys.exit(f"blockrun: no corner or crossing {args.corner!r} in {LIMITS.name} or {args.crossings.name}")
    deck = pathlib.Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blockrun: no deck {deck}")
    folder = ROOT / "build" / "blocks" / deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # the title line stays first, the header follows it
    title, _, body = deck.read_text().partition("\n")
    (folder / "run.sp").write_text(title + "\n" + header(table[args.corner], args.seed) + body)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi", root=ROOT))
    env = dict(os.environ, ROOT=str(ROOT), BLOCK_CORNER=args.corner, BLOCK_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or any(
        word in result.stdout + result.stderr for word in ("Error", "error:", "Fatal"))
    if failed:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        sys.exit(f"blockrun: ngspice failed on {deck.name} at {args.corner}, log in {folder}/run.log")

    posted = ""
    if args.post:
        post = subprocess.run(args.post, shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        posted = post.stdout
        if post.returncode != 0:
            sys.stdout.write(posted)
            sys.stderr.write(post.stderr)
            sys.exit(f"blockrun: the post failed on {deck.name} at {args.corner}, log in {folder}/post.log")

    if not args.figures:
        sys.stdout.write(result.stdout + posted)
        return

    # the post prints figures and their comments only, so it is passed on whole
    simulated, bad = figure_lines(result.stdout)
    measured, bad_posted = figure_lines(posted)
    if simulated:
        print("\n".join(simulated))
    sys.stdout.write(posted)
    if not simulated and not measured:
        sys.exit(f"blockrun: {deck.name} printed no figure at {args.corner}")
    if bad or bad_posted:
        sys.exit(f"blockrun: {', '.join(bad + bad_posted)} not finite on {deck.name} at {args.corner}")

if __name__ == "__main__":
    main()
