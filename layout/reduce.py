"""Merge the parallel fingers of an extracted netlist, for simulation: reduce.py IN.spice OUT.spice.

Parallel MOS (same model, length, gate, bulk and drain-source pair in either order) become one device with
their widths, fingers and junctions summed. A MOS whose drain and source are one net and whose gate sits
on that net or a supply is a dummy and is dropped; so is a capacitor with both ends on one net. Parallel
capacitors of one pair of nets are summed. Every other line is kept. A line that is none of these fails.
"""
import re
import sys

SUPPLIES = {"VSS", "VDDA", "VDDD"}
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def fmt(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def reduce(text):
    """The reduced netlist, and a count of (MOS in, MOS out, capacitors in, capacitors out)."""
    out, mos, caps, order = [], {}, {}, []
    counts = [0, 0, 0, 0]
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            for index, key in enumerate(order):
                out.append(emit(index, key, mos.get(key), caps.get(key)))
            counts[1] = len(mos)
            counts[3] = len(caps)
            out.append(line)
            inside = False
            continue
        if not inside:
            raise ValueError(f"outside a subcircuit: {line}")
        if head.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            counts[0] += 1
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if drain == source and (gate == drain or gate in SUPPLIES):
                continue
            pair = tuple(sorted((drain, source)))
            key = ("m", model, pair, gate, bulk, params["l"])
            if key not in mos:
                mos[key] = {"d": drain, "s": source, "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0,
                            "rest": {k: v for k, v in params.items() if k not in ("w", "l", "ng", "as", "ad", "ps", "pd", "m")}}
                order.append(key)
            entry = mos[key]
            multiple = int(params.get("m", "1"))
            entry["w"] += value(params["w"]) * multiple
            entry["ng"] += int(params.get("ng", "1")) * multiple
            for junction in ("as", "ad", "ps", "pd"):
                entry[junction] += value(params.get(junction, "0")) * multiple
        elif head.startswith("c") and len(words) >= 4:
            counts[2] += 1
            a, b = words[1], words[2]
            if a == b:
                continue
            key = ("c", tuple(sorted((a, b))))
            if key not in caps:
                caps[key] = 0.0
                order.append(key)
            caps[key] += value(words[3])
        elif head.startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
            if words[1] == words[2]:
                continue
            out.append(line)
        elif head.startswith("x") or head.startswith("r"):
            out.append(line)
        else:
            raise ValueError(f"unparsed line: {line}")
    if inside:
        raise ValueError("no .ends")
    return "\n".join(out) + "\n", counts


def emit(index, key, entry, capacitance):
    if key[0] == "c":
        a, b = key[1]
        return f"C{index} {a} {b} {fmt(capacitance, 'f')}"
    _, model, _, gate, bulk, length = key
    rest = " ".join(f"{k}={v}" for k, v in entry["rest"].items())
    return (f"XM{index} {entry['d']} {gate} {entry['s']} {bulk} {model} w={fmt(entry['w'], 'u')} "
            f"l={length} ng={entry['ng']} as={fmt(entry['as'], 'p')} ad={fmt(entry['ad'], 'p')} "
            f"ps={fmt(entry['ps'], 'u')} pd={fmt(entry['pd'], 'u')} {rest}").rstrip()


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    try:
        with open(argv[1]) as handle:
            text, counts = reduce(handle.read())
    except (OSError, ValueError, KeyError) as error:
        sys.stderr.write(f"reduce.py: {argv[1]}: {error}\n")
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"reduce.py: {counts[0]} MOS to {counts[1]}, {counts[2]} capacitors to {counts[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
