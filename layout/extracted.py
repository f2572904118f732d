"""Writes the netlist that the benches simulate for the drawn core, from the one that Magic extracts.

Magic gives each rppd body a node of its own that touches no device, so its capacitance hangs on a
net with no path to any other. Those floating nets slowed a 10 us power-up at ss_cold more than
tenfold. Each body is labelled by the layout script, and its capacitance is split here between the
two ends of its own unit, as the kit's model card places the resistor's own capacitance. The kit's
npn13G2 also loses selft=0 in extraction, which is put back on every unit.
"""

import argparse
import re
import sys
from collections import defaultdict

BODY = re.compile(r"(?P<resistor>\w+?)_body_(?P<unit>\d+)$")


class NetlistError(Exception):
    pass


def parse(text):
    """The netlist's lines, joined across continuations."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def resistors(lines):
    """Every rppd unit as (name, first terminal, second terminal)."""
    units = []
    for line in lines:
        words = line.split()
        if len(words) >= 5 and words[0][0] in "Xx" and words[4].lower() == "rppd":
            units.append((words[0], words[1], words[2]))
    return units


def body_ends(body, units):
    """The two terminals of the unit that a labelled body belongs to.

    The layout script numbers the units of a resistor from 1 and the nodes between them from 1, so
    body k lies between nodes k - 1 and k, and the first and last units end on nets of the schematic.
    """
    found = BODY.match(body)
    resistor, digits = found.group("resistor"), found.group("unit")
    unit = int(digits)
    own = {f"{resistor}_node_{unit - 1:0{len(digits)}d}", f"{resistor}_node_{unit:0{len(digits)}d}"}
    chain = re.compile(rf"{re.escape(resistor)}_node_\d+$")
    # Of the two nodes, the first unit lacks the one before it and the last unit the one after it.
    present = own & {net for _, first, second in units for net in (first, second)}
    matches = [(first, second) for _, first, second in units
               if present and {net for net in (first, second) if chain.match(net)} == present]
    if len(matches) != 1:
        raise NetlistError(f"{body}: {len(matches)} rppd units end on its nodes")
    return matches[0]


def fold(lines):
    """Split each body's capacitors between its unit's two ends, and drop the body's float resistor."""
    units = resistors(lines)
    kept, capacitors = [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append(words)
        elif words and words[0].lower().startswith("rfloat") and BODY.match(words[1]):
            continue
        else:
            kept.append(line)
    ends = {}
    for words in capacitors:
        for net in words[1:3]:
            if BODY.match(net) and net not in ends:
                ends[net] = body_ends(net, units)
    if not ends:
        raise NetlistError("no labelled resistor body in the netlist")

    def spread(net):
        return [(end, 0.5) for end in ends[net]] if net in ends else [(net, 1.0)]

    folded = defaultdict(float)
    for name, first, second, value, *_ in capacitors:
        for a, share_a in spread(first):
            for b, share_b in spread(second):
                if a != b:
                    folded[tuple(sorted((a, b)))] += float(value) * share_a * share_b
    end = next(i for i in range(len(kept) - 1, -1, -1) if kept[i].strip().lower().startswith(".ends"))
    lines_out = kept[:end] + [f"Cf{i} {a} {b} {value:.6g}" for i, ((a, b), value) in enumerate(sorted(folded.items()))] + kept[end:]
    return lines_out, len(ends)


def npn(words):
    return len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() == "npn13g2"


def self_heating_off(lines):
    """selft=0 on every npn13G2, which extraction drops."""
    out, count = [], 0
    for line in lines:
        words = line.split()
        if npn(words):
            if not any(word.lower().startswith("selft=") for word in words):
                line += " selft=0"
            elif not any(word.lower() == "selft=0" for word in words):
                raise NetlistError(f"{words[0]}: self-heating set to other than 0")
            count += 1
        out.append(line)
    return out, count


def lacking_self_heating_off(lines):
    """The npn13G2 units that do not carry selft=0."""
    units = [line.split() for line in lines]
    return [words[0] for words in units if npn(words) and "selft=0" not in [word.lower() for word in words]]


def floating(lines):
    """Nets that only capacitors touch."""
    touched, devices = set(), set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0].lower().startswith("rfloat"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "Cc":
            touched.update(nets[:2])
        elif words[0][0] in "Xx":
            devices.update(nets[:-1])
        elif words[0][0] in "RrVvIiEeGgDdMmQq":
            devices.update(nets[:2])
    for line in lines:
        if line.lower().startswith(".subckt"):
            devices.update(line.split()[2:])
    return sorted(touched - devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        try:
            with open(arguments.extracted) as handle:
                lines = parse(handle.read())
        except OSError as error:
            raise NetlistError(str(error)) from None
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.extracted}: no subcircuit")
        lines, bodies = fold(lines)
        lines, units = self_heating_off(lines)
        if not units:
            raise NetlistError("no npn13G2 in the netlist")
        lacking = lacking_self_heating_off(lines)
        if lacking:
            raise NetlistError(f"{len(lacking)} npn13G2 units lack selft=0, first {lacking[0]}")
        left = floating(lines)
        if left:
            raise NetlistError(f"{len(left)} nets touch only capacitors, first {left[0]}")
    except NetlistError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by layout/extracted.py from {arguments.extracted}; do not edit.\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{bodies} resistor bodies folded onto their ends, selft=0 on {units} npn13G2 units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
