import re

from .errors import NetlistError

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_[lh]v_[np]mos)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")


def _number(text, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge_fingers(text):
    """The netlist with every group of kit MOS fingers that share gate, body, length and both
    channel ends merged into one device of as many fingers, its width and junction areas summed.

    An extracted layout lists each finger as a device, and each one costs a full model evaluation
    at every time step; in parallel they are one device of ng fingers of the same width."""
    groups, order, kept = {}, [], []
    block = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1].lower() if len(words) > 1 else ""
        elif words and words[0].lower() == ".ends":
            block = None
        match = MOS.match(line.strip())
        values = dict(PARAMETER.findall(match.group(7))) if match else {}
        # a schematic's devices, with expressions or their own ng, stay as written
        if not match or set(values) - {*SUMMED, "l", "pre_layout"} or PARAMETER.sub("", match.group(7)).strip() \
                or not all(re.fullmatch(r"[-+0-9.eE]+[fpnum]?", values.get(key, "0")) for key in SUMMED):
            kept.append(line)
            continue
        name, drain, gate, source, body, model, _ = match.groups()
        key = (block, frozenset((drain, source)), gate, body, model.lower(), values.get("l"), values.get("pre_layout"))
        if key not in groups:
            groups[key] = []
            order.append((key, len(kept)))
            kept.append(None)
        groups[key].append((name, drain, source, values, line))

    for key, index in order:
        fingers = groups[key]
        name, drain, source, _, _ = fingers[0]
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for _, finger_drain, _, values, line in fingers:
            swapped = finger_drain != drain
            total["w"] += _number(values["w"], line)
            for side in ("s", "d"):
                other = {"s": "d", "d": "s"}[side] if swapped else side
                total["a" + side] += _number(values.get("a" + other, "0"), line)
                total["p" + side] += _number(values.get("p" + other, "0"), line)
        _, _, gate, body, model, length, pre_layout = key
        words = [name, drain, gate, source, body, model, f"w={total['w']:.6g}", f"l={length}", f"ng={len(fingers)}"]
        words += [f"{parameter}={total[parameter]:.6g}" for parameter in ("as", "ad", "ps", "pd")]
        if pre_layout is not None:
            words.append(f"pre_layout={pre_layout}")
        kept[index] = " ".join(words)
    return "\n".join(kept) + "\n"
