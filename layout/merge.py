# Merges the parallel gate fingers of Magic's extraction into one device each, so that the
# whole-loop decks simulate about as many transistors as the schematic has.
#
#   python3 layout/merge.py build/extracted/bangbang.spice build/extracted/bangbang_merged.spice
#
# Fingers merge when they share model, length, gate, bulk and the pair of source and drain in
# either order. Widths, finger counts, junction areas and perimeters add up, and a finger
# turned the other way gives its drain junction to the merged source. Every other line is kept
# as it is. A line that this script cannot read stops it.

import re
import sys

MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
SUMMED = ("w", "as", "ad", "ps", "pd", "ng", "m")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
NAME = re.compile(r"[^\s=]+")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def engineering(number, unit):
    return f"{number / SCALE[unit]:.10g}{unit}"


def logical_lines(text):
    """Joins continuation lines, keeping the number of each line's first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: a continuation follows nothing")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw.rstrip()])
    return lines


def split_instance(line, where):
    words = line.split()
    bare = [w for w in words if "=" not in w]
    pairs = [w for w in words if "=" in w]
    if words[:len(bare)] != bare:
        raise NetlistError(f"{where}: a node or model follows the parameters")
    if len(bare) < 3 or not all(NAME.fullmatch(w) for w in bare):
        raise NetlistError(f"{where}: an instance needs a name, nodes and a model")
    params = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        if not key or not text or key.lower() in params:
            raise NetlistError(f"{where}: bad parameter {pair!r}")
        params[key.lower()] = text
    return bare[0], bare[1:-1], bare[-1], params


class Transistor:
    def __init__(self, name, nodes, model, params, where):
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {model} needs four nodes, not {len(nodes)}")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {model} has no {key}")
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = nodes
        copies = value(params.get("m", "1"), where)
        fingers = value(params.get("ng", "1"), where)
        if copies != int(copies) or copies < 1 or fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"{where}: m and ng must be whole and positive")
        self.length_text = params["l"]
        self.length = value(params["l"], where)
        self.width = copies * value(params["w"], where)
        self.fingers = int(copies * fingers)
        self.junction = {key: copies * value(params.get(key, "0"), where) for key in ("as", "ad", "ps", "pd")}
        self.others = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED and k != "l"))

    def key(self):
        # lengths agree to the extraction's 0.1 nm
        return (self.model, round(self.length * 1e10), self.gate, self.bulk,
                frozenset((self.drain, self.source)), self.others)

    def add(self, other):
        self.width += other.width
        self.fingers += other.fingers
        turned = other.drain != self.drain
        for key in ("as", "ad", "ps", "pd"):
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if turned else key
            self.junction[target] += other.junction[key]

    def line(self):
        j = self.junction
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model,
                 f"w={engineering(self.width, 'u')}", f"l={self.length_text}", f"ng={self.fingers}",
                 f"as={engineering(j['as'], 'p')}", f"ad={engineering(j['ad'], 'p')}",
                 f"ps={engineering(j['ps'], 'u')}", f"pd={engineering(j['pd'], 'u')}"]
        words += [f"{k}={v}" for k, v in self.others]
        return " ".join(words)


def check_two_terminal(line, where):
    words = line.split()
    if len(words) != 4 or not all(NAME.fullmatch(w) for w in words[:3]):
        raise NetlistError(f"{where}: expected NAME NODE NODE VALUE")
    value(words[3], where)


def merge(text, source="the extraction"):
    """Returns the merged netlist, the number of transistors read and the number written."""
    out = []
    merged = {}
    read = 0
    state = "before"
    for number, line in logical_lines(text):
        where = f"{source} line {number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".subckt":
            if state != "before" or len(words) < 2:
                raise NetlistError(f"{where}: only one subcircuit is read")
            state = "inside"
            out.append(line)
        elif head == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            state = "after"
            out.append(line)
        elif state != "inside":
            raise NetlistError(f"{where}: outside the subcircuit: {stripped!r}")
        elif head[0] == "x":
            name, nodes, model, params = split_instance(stripped, where)
            if model.lower() not in MOS_MODELS:
                out.append(line)
                continue
            device = Transistor(name, nodes, model, params, where)
            read += 1
            first = merged.get(device.key())
            if first is None:
                merged[device.key()] = device
                out.append(device)
            else:
                first.add(device)
        elif head[0] in "cr":
            check_two_terminal(stripped, where)
            out.append(line)
        else:
            raise NetlistError(f"{where}: cannot read {stripped!r}")
    if state != "after":
        raise NetlistError(f"{source}: no complete subcircuit")
    lines = [item.line() if isinstance(item, Transistor) else item for item in out]
    return "\n".join(lines) + "\n", read, len(merged)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    extracted, written = arguments
    try:
        with open(extracted) as handle:
            text, read, kept = merge(handle.read(), extracted)
    except (OSError, NetlistError) as error:
        print(f"layout/merge.py: {error}", file=sys.stderr)
        return 1
    with open(written, "w") as handle:
        handle.write(f"* Written by layout/merge.py from {extracted}, with parallel fingers merged. Do not edit.\n")
        handle.write(text)
    print(f"wrote {written}: {read} transistors merged into {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
