"""Writes the fingers of each transistor in a flat extracted netlist as one multiplied device.

Magic writes every finger of a multi-finger transistor as a device of its own, which multiplies the model
evaluations of a transient run by up to ten over the schematic. Fingers with the same model, length,
width, gate and bulk and the same pair of diffusion nets are written as one device with m for their
count and each finger's mean junction areas and perimeters; the capacitors are kept as they are.

The kit's model divides the outer fringe capacitance by ng, so the fingers are not written as one device
with ng fingers: that gave 29 % less gate capacitance than the separate fingers. With m the device is the
same as its separate fingers in current, gate and junction capacitance.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTIONS = ("ad", "as", "pd", "ps")


class Garbled(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise Garbled(f"not a number: {text}")
    return float(found[1]) * SCALE.get(found[2] or "", 1)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Garbled("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text):
    out = []
    groups = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            if not inside:
                raise Garbled(".ends with no .subckt")
            out += [device_line(index, key, sizes) for index, (key, sizes) in enumerate(groups.items(), 1)]
            groups, inside = {}, False
        if not head.startswith("x") or not inside:
            out.append(line)
            continue

        # a transistor is X d g s b model name=value ...; other devices (cap_cmim) are kept as they are
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if nets and not re.search(r"[np]mos$", nets[-1].lower()):
            out.append(line)
            continue
        if len(nets) != 5 or not {"w", "l"} <= values.keys():
            raise Garbled(f"not a four-terminal device with w and l: {line}")
        if values.get("m", "1") != "1":
            raise Garbled(f"a multiplied device is not merged: {line}")
        drain, gate, source, bulk, model = nets
        flipped = source < drain
        ends = (source, drain) if flipped else (drain, source)
        extra = tuple(sorted((name, value) for name, value in values.items()
                             if name not in JUNCTIONS + ("w", "l", "ng", "m")))
        key = (model.lower(), number(values["w"]), number(values["l"]), int(number(values.get("ng", "1"))),
               gate, bulk, ends, extra)
        sizes = {name: number(values.get(name, "0")) for name in JUNCTIONS}
        if flipped:
            sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
        group = groups.setdefault(key, dict.fromkeys(JUNCTIONS, 0.0) | {"m": 0})
        for name in JUNCTIONS:
            group[name] += sizes[name]
        group["m"] += 1
    if inside:
        raise Garbled("the last .subckt has no .ends")
    return "\n".join(out) + "\n"


def device_line(index, key, sizes):
    model, width, length, fingers, gate, bulk, (drain, source), extra = key
    count = sizes["m"]
    words = [f"XM{index}", drain, gate, source, bulk, model,
             f"w={width * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={fingers}", f"m={count}",
             f"ad={sizes['ad'] / count * 1e12:.6g}p", f"as={sizes['as'] / count * 1e12:.6g}p",
             f"pd={sizes['pd'] / count * 1e6:.6g}u", f"ps={sizes['ps'] / count * 1e6:.6g}u"]
    words += [f"{name}={value}" for name, value in extra]
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    with open(argv[1]) as stream:
        text = stream.read()
    if not re.search(r"(?im)^\.subckt\s", text):
        raise SystemExit(f"{argv[1]} holds no subcircuit")
    try:
        merged = merge(text)
    except Garbled as error:
        raise SystemExit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as stream:
        stream.write(merged)


if __name__ == "__main__":
    main(sys.argv)
