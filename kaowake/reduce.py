"""Parallel MOS units of an extracted netlist merged: python3 -m kaowake.reduce IN OUT."""

import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
# The kit's lv models take cfrw (F per um of finger width) divided by ng, so a device of ng
# fingers holds 1/ng of the outer fringe that its fingers hold as separate devices. We put
# the difference back from the gate to drain and to source.
FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A line of the netlist that the merge cannot read."""


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with their + continuations joined, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {index}: a continuation with no element before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((index, raw.rstrip()))
    return lines


class Device:
    def __init__(self, line_number, line, words):
        self.line = line
        self.name = words[0]
        positional = []
        self.params = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value or "=" in value:
                    raise NetlistError(f"line {line_number}: cannot read the parameter '{word}'")
                try:
                    parsed = number(value)
                except ValueError:
                    raise NetlistError(f"line {line_number}: '{word}' is not a number") from None
                self.params.append((key, value, parsed))
            elif self.params:
                raise NetlistError(f"line {line_number}: '{word}' follows the parameters")
            else:
                positional.append(word)
        if len(positional) < 3:
            raise NetlistError(f"line {line_number}: {self.name} has too few terminals")
        self.nets = positional[:-1]
        self.model = positional[-1]
        self.values = {key.lower(): parsed for key, _, parsed in self.params}
        if len(self.values) != len(self.params):
            raise NetlistError(f"line {line_number}: {self.name} repeats a parameter")
        self.is_mos = bool(MOS.match(self.model))
        if self.is_mos:
            if len(self.nets) != 4:
                raise NetlistError(f"line {line_number}: {self.name} is a MOS with "
                                   f"{len(self.nets)} terminals")
            for key in ("w", "l"):
                if key not in self.values:
                    raise NetlistError(f"line {line_number}: {self.name} has no {key}")

    def net(self, index):
        return self.nets[index].lower()

    def shorted(self):
        return len({self.net(index) for index in range(4)}) == 1

    def key(self):
        drain, gate, source, bulk = (self.net(index) for index in range(4))
        others = tuple(sorted((key, round(value, 18)) for key, value in self.values.items()
                              if key not in SUMMED))
        return (self.model.lower(), gate, bulk, frozenset((drain, source)), others)


def check_element(line_number, words):
    kind = words[0][0].lower()
    if kind in "cr":
        if len(words) < 4:
            raise NetlistError(f"line {line_number}: {words[0]} has no value")
        try:
            number(words[3])
        except ValueError:
            raise NetlistError(f"line {line_number}: {words[0]} value '{words[3]}' "
                               "is not a number") from None
        for word in words[4:]:
            if "=" not in word or word.startswith("=") or word.endswith("="):
                raise NetlistError(f"line {line_number}: cannot read '{word}' of {words[0]}")
    else:
        raise NetlistError(f"line {line_number}: unknown element {words[0]}")


def merged_line(group):
    """One device for a group of parallel units, drain and source as the first unit has them.

    The kit draws the mismatch of w, l, delvto and factuo once per instance, so a merged
    group shares one draw. Its delvto and factuo spread as the mean of the units' draws
    would, since their sigma scales with the total width, but l keeps the sigma of one unit.
    """
    first = group[0]
    if len(group) == 1:
        return first.line
    model = first.model.lower()
    if model not in FRINGE or first.values.get("rfmode", 0) != 0:
        raise NetlistError(f"no outer fringe figure for {first.model} with rfmode "
                           f"{first.values.get('rfmode', 0):g}, so the group "
                           f"{' '.join(u.name for u in group)} cannot be merged")
    for unit in group:
        if not all(unit.values.get(key, 0) > 0 for key in JUNCTION):
            raise NetlistError(f"{unit.name} has no junction areas, so its group "
                               f"{' '.join(u.name for u in group)} cannot be merged")

    totals = {"w": 0.0, "ng": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    finger_widths = 0.0
    for unit in group:
        totals["w"] += unit.values["w"]
        totals["ng"] += unit.values.get("ng", 1)
        finger_widths += unit.values["w"] / unit.values.get("ng", 1)

        # junction areas on the side where each unit's terminal lies
        same_way = unit.net(0) == first.net(0)
        totals["ad"] += unit.values["ad" if same_way else "as"]
        totals["as"] += unit.values["as" if same_way else "ad"]
        totals["pd"] += unit.values["pd" if same_way else "ps"]
        totals["ps"] += unit.values["ps" if same_way else "pd"]

    text = {"w": f"{totals['w'] * 1e6:.10g}u", "ng": f"{totals['ng']:.10g}",
            "ad": f"{totals['ad'] * 1e12:.10g}p", "as": f"{totals['as'] * 1e12:.10g}p",
            "pd": f"{totals['pd'] * 1e6:.10g}u", "ps": f"{totals['ps'] * 1e6:.10g}u"}
    params = []
    for key, value, _ in first.params:
        params.append(f"{key}={text.get(key.lower(), value)}")
        if key.lower() == "w" and "ng" not in first.values:
            params.append(f"ng={text['ng']}")
    names = " ".join(unit.name for unit in group)
    lines = [f"* {names} merged", " ".join([first.name, *first.nets, first.model, *params])]

    # outer fringe restored
    drain, gate, source = first.nets[:3]
    copies = first.values.get("m", 1)
    fringe = FRINGE[model] * 1e6 * copies * (finger_widths - totals["w"] / totals["ng"])
    for side, net in (("d", drain), ("s", source)):
        if net.lower() != gate.lower():
            lines.append(f"Cfringe_{first.name}_{side} {gate} {net} {fringe:.6g}")
    return "\n".join(lines)


def reduce(text, source):
    """The merged netlist and its counts; NetlistError for a line that cannot be read."""
    entries = []
    groups = {}
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "fringe": 0, "kept": {}}
    scope = 0
    for line_number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            entries.append(line)
            continue
        first = words[0].lower()
        if first.startswith("."):
            if first == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"line {line_number}: .subckt with no name")
                scope += 1
            entries.append(line)
            continue

        # elements other than kit devices
        if not first[0].isalpha() or "=" in first:
            raise NetlistError(f"line {line_number}: cannot read '{line}'")
        if first[0] != "x":
            check_element(line_number, words)
            kind = first[0].upper()
            counts["kept"][kind] = counts["kept"].get(kind, 0) + 1
            entries.append(line)
            continue


        # kit devices, MOS grouped where they are parallel
        device = Device(line_number, line, words)
        if not device.is_mos:
            kind = device.model.lower()
            counts["kept"][kind] = counts["kept"].get(kind, 0) + 1
            entries.append(line)
            continue
        counts["mos_in"] += 1
        if device.shorted():
            counts["dummies"] += 1
            continue
        key = (scope, device.key())
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            entries.append(groups[key])

    lines = [f"* Generated by kaowake.reduce from {source}; do not edit"]
    for entry in entries:
        if isinstance(entry, list):
            counts["mos_out"] += 1
            text = merged_line(entry)
            counts["fringe"] += text.count("\nCfringe_")
            lines.append(text)
        else:
            lines.append(entry)
    return "\n".join(lines) + "\n", counts


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kaowake.reduce IN OUT", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, counts = reduce(text, source)
    except (OSError, NetlistError) as error:
        print(f"kaowake.reduce: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    kept = ", ".join(f"{count} {kind}" for kind, count in sorted(counts["kept"].items()))
    print(f"{target}: {counts['mos_in']} MOS in, {counts['mos_out']} out, "
          f"{counts['dummies']} shorted dummies dropped, {counts['fringe']} fringe capacitors "
          f"added; kept {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
