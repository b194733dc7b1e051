"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
DIRECTIVES = (".end", ".option", ".param", ".global", ".include", ".lib", ".model")


class NetlistError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def format_number(value):
    return f"{value:.6g}"


def logical_lines(text):
    """Join continuation lines, keeping the number of the first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


class Mosfet:
    def __init__(self, number, name, nets, model, params):
        self.number = number
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.params = params
        where = f"line {number} ({name})"
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: no {key}")
        self.fingers = int(round(parse_number(params.get("nf", "1"), where)))
        self.width = parse_number(params["w"], where)
        self.length = parse_number(params["l"], where)
        self.junctions = {key: parse_number(params.get(key, "0"), where) for key in JUNCTION_KEYS}

    def key(self):
        # Finger width is part of the key, so that no merge moves a finger into another bin
        finger_width = format_number(self.width / self.fingers)
        pair = frozenset((self.drain, self.source))
        return (self.model.lower(), format_number(self.length), finger_width, self.gate, self.bulk, pair)


def parse_device(number, line):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    params = OrderedDict()
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: garbled parameter '{token}'")
            params[key.lower()] = value
    if len(positional) != 6:
        raise NetlistError(f"line {number}: expected name, four nets and a model, got '{line}'")
    name, drain, gate, source, bulk, model = positional
    if "fet" not in model.lower():
        raise NetlistError(f"line {number}: '{model}' is not a MOSFET model")
    return Mosfet(number, name, (drain, gate, source, bulk), model, params)


def merge_netlist(text):
    """Return the merged netlist text, and the device count before and after."""
    output = []
    scope = {}
    device_count = 0
    subckt_open = False

    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if subckt_open:
                raise NetlistError(f"line {number}: nested .subckt")
            subckt_open = True
            scope = {}
            output.append(line)
        elif lowered.startswith(".ends"):
            if not subckt_open:
                raise NetlistError(f"line {number}: .ends without .subckt")
            subckt_open = False
            scope = {}
            output.append(line)
        elif not line or line.startswith("*") or lowered.startswith(DIRECTIVES):
            output.append(line)
        elif lowered[0] in "xm":
            device = parse_device(number, line)
            device_count += 1
            key = device.key()
            if key not in scope:
                # The merged device stands where its first finger stood
                scope[key] = []
                output.append(scope[key])
            scope[key].append(device)
        elif lowered[0] in "cr":
            fields = line.split()
            if len(fields) < 4:
                raise NetlistError(f"line {number}: garbled element '{line}'")
            parse_number(fields[3], f"line {number}")
            output.append(line)
        else:
            raise NetlistError(f"line {number}: can't read '{line}'")

    if subckt_open:
        raise NetlistError("netlist ends inside a .subckt")
    if device_count == 0:
        raise NetlistError("no MOSFET in the netlist")

    lines = [item if isinstance(item, str) else merged_device(item) for item in output]
    merged_count = sum(1 for item in output if not isinstance(item, str))
    return "\n".join(lines) + "\n", device_count, merged_count


def merged_device(fingers):
    first = fingers[0]
    drain, source = first.drain, first.source
    width = sum(finger.width for finger in fingers)
    count = sum(finger.fingers for finger in fingers)
    totals = dict.fromkeys(JUNCTION_KEYS, 0.0)
    for finger in fingers:
        # Magic turns every second finger round, so its drain is our source
        turned = finger.drain != drain
        totals["ad"] += finger.junctions["as" if turned else "ad"]
        totals["as"] += finger.junctions["ad" if turned else "as"]
        totals["pd"] += finger.junctions["ps" if turned else "pd"]
        totals["ps"] += finger.junctions["pd" if turned else "ps"]
    params = OrderedDict(first.params)
    params["w"] = format_number(width)
    params["nf"] = str(count)
    for key in JUNCTION_KEYS:
        params[key] = format_number(totals[key])
    values = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{first.name} {drain} {first.gate} {source} {first.bulk} {first.model} {values}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as source:
            text = source.read()
        merged, before, after = merge_netlist(text)
    except (OSError, NetlistError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as target:
        target.write(merged)
    print(f"merge: {before} devices into {after}, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
