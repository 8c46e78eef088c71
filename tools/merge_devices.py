#!/usr/bin/env python3
"""Merge the fingers and resistor bodies of an extracted netlist"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")

# Only long chains cost run time. A short one, such as a self-bias resistor at a buffer's input,
# stays as drawn, so its inner capacitance stays spread along it.
LONG_CHAIN = 16
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(words, line):
    found = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        match = VALUE.match(value)
        if not match:
            raise NetlistError(f"parameter {name} is not a number in {line!r}")
        scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
        found[name.lower()] = float(match.group(1)) * scale
    return found


def number(value):
    return f"{value:.6g}"


def merge_series(text):
    """The netlist with every long chain of resistor bodies in series as one body of their lengths summed.

    A node joins two bodies when both are of one model and substrate and nothing but capacitors and
    those two bodies touch it, and it is no port. Its capacitors move to the end of the chain that
    lies nearer along it, and one that would join an end to itself is dropped.
    """
    lines = text.splitlines()
    ports, bodies, touched = set(), {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
            continue
        if words[0][:1] in "*+.Cc":
            continue
        if words[0][:1] not in "Xx":
            raise NetlistError(f"an element that is neither a subcircuit nor a capacitor: {line!r}")
        model = next((word for word in words if MOS.match(word) or RESISTOR.match(word)), None)
        if model is None:
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nodes = words[1:words.index(model)]
        for node in nodes:
            touched.setdefault(node, []).append(index)
        if model is not None and RESISTOR.match(model):
            if len(nodes) != 3:
                raise NetlistError(f"a resistor needs three nodes: {line!r}")
            values = parameters(words[words.index(model) + 1:], line)
            if "l" not in values:
                raise NetlistError(f"a resistor without l: {line!r}")
            bodies[index] = {"name": words[0], "ends": nodes[:2], "sub": nodes[2], "model": model,
                             "l": values["l"], "rest": [word for word in words[words.index(model) + 1:]
                                                         if not word.lower().startswith("l=")]}

    # find inner nodes of chains
    inner = set()
    for node, users in touched.items():
        if node in ports or len(users) != 2 or not all(user in bodies for user in users):
            continue
        first, second = (bodies[user] for user in users)
        if (first["model"], first["sub"], first["rest"]) == (second["model"], second["sub"], second["rest"]):
            inner.add(node)

    # walk each chain from one of its outer ends
    moved, merged_lines, dropped, seen = {}, {}, set(), set()
    for index, body in bodies.items():
        outer = [end for end in body["ends"] if end not in inner]
        if index in seen or len(outer) != 1:
            continue
        chain, nodes, current = [index], [outer[0]], index
        node = body["ends"][1] if body["ends"][0] == outer[0] else body["ends"][0]
        while node in inner:
            nodes.append(node)
            current = next(user for user in touched[node] if user != current)
            chain.append(current)
            ends = bodies[current]["ends"]
            node = ends[1] if ends[0] == node else ends[0]
        nodes.append(node)
        seen.update(chain)
        if len(chain) < LONG_CHAIN:
            continue

        # move inner capacitors to the nearer end
        lengths = [bodies[item]["l"] for item in chain]
        walked = 0.0
        for position, between in enumerate(nodes[1:-1]):
            walked += lengths[position]
            moved[between] = nodes[0] if walked < sum(lengths) / 2 else nodes[-1]
        head = bodies[chain[0]]
        merged_lines[chain[0]] = " ".join([head["name"], nodes[0], nodes[-1], head["sub"], head["model"],
                                           f"l={number(sum(lengths))}"] + head["rest"])
        dropped.update(chain[1:])

    written = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in merged_lines:
            written.append(merged_lines[index])
            continue
        words = line.split()
        if words and words[0][:1] in "Cc" and len(words) >= 4 and (words[1] in moved or words[2] in moved):
            first, second = moved.get(words[1], words[1]), moved.get(words[2], words[2])
            if first == second:
                continue
            words[1], words[2] = first, second
            line = " ".join(words)
        written.append(line)
    return "\n".join(written) + "\n", len(merged_lines)


def merge(text):
    """The netlist with every set of parallel MOS fingers as one device of w and nf summed.

    Fingers join when model, gate, bulk, length and finger width agree and their drain and source
    are the same two nets in either order. A reversed finger gives its drain junction to the source.
    """
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words if MOS.match(word)), None)
        if not words or words[0][:1] not in "Xx" or model is None:
            lines.append(line)
            continue
        at = words.index(model)
        nodes = words[1:at]
        if len(nodes) != 4:
            raise NetlistError(f"a MOS needs four nodes: {line!r}")
        values = parameters(words[at + 1:], line)
        for name in ("w", "l") + JUNCTIONS:
            if name not in values:
                raise NetlistError(f"a MOS without {name}: {line!r}")
        fingers = values.get("nf", 1)
        drain, gate, source, bulk = nodes

        # key on the unordered pair of drain and source
        key = (model, gate, bulk, values["l"], values["w"] / fingers, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                           **{name: 0.0 for name in JUNCTIONS}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        if drain != group["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        group["w"] += values["w"]
        group["nf"] += fingers
        for name in JUNCTIONS:
            group[name] += values[name]

    written = []
    for line in lines:
        if isinstance(line, tuple):
            group = groups[line]
            model, gate, bulk, length = line[0], line[1], line[2], line[3]
            written.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                           f"w={number(group['w'])} l={number(length)} nf={int(round(group['nf']))} "
                           + " ".join(f"{name}={number(group[name])}" for name in JUNCTIONS))
        else:
            written.append(line)
    return "\n".join(written) + "\n", len(order)


def devices(text):
    return sum(1 for line in text.splitlines()
               if line[:1] in "Xx" and any(MOS.match(word) for word in line.split()))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_devices.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_devices: {source} does not exist")
    text = source.read_text()
    before = devices(text)
    merged, _ = merge(text)
    after = devices(merged)
    merged, chains = merge_series(merged)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by tools/merge_devices.py from {source.name}: parallel MOS fingers and "
                      "resistor bodies in series merged\n" + merged)
    print(f"merge_devices: {before} MOS fingers of {source} into {after} devices, {chains} long resistor chains "
          f"into one body each, in {target}")


if __name__ == "__main__":
    main()
