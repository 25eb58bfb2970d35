#!/usr/bin/env python3
"""Run a block deck at one corner of the specification, outside signoff.

The deck is copied into build/blocks/<deck>/<corner>/ behind a header with the
corner's kit libraries, temperature and supply, and ngspice runs there on one
thread. The corners are read from the locked limits file, so they are never
typed twice.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "raslna28.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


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
        f".option seed={seed} reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"blockrun: no corner {args.corner!r} in {LIMITS.name}")
    deck = pathlib.Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blockrun: no deck {deck}")
    folder = ROOT / "build" / "blocks" / deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # the title line stays first, the header follows it
    title, _, body = deck.read_text().partition("\n")
    (folder / "run.sp").write_text(title + "\n" + header(table[args.corner], args.seed) + body)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi", root=ROOT))
    env = dict(os.environ, ROOT=str(ROOT), BLOCK_CORNER=args.corner)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or any(
        word in result.stdout + result.stderr for word in ("Error", "error:", "Fatal"))
    if failed:
        sys.stderr.write(result.stderr)
        sys.exit(f"blockrun: ngspice failed on {deck.name} at {args.corner}, log in {folder}/run.log")


if __name__ == "__main__":
    main()
