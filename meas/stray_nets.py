"""Nets of an extracted cell that reach no device, no port and no ground: metal with no net of its own."""

import sys
from pathlib import Path

# the extraction ties a net that only capacitors reach to ground through a leak of this order
# (1e15 ohm), which is no connection
LEAK_OHMS = 1e9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"unreadable value {text!r}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The ports and element lines of one .subckt."""
    ports = None
    body = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            return ports, body
        if keyword.startswith("."):
            raise NetlistError(f"{line!r} inside subckt {name}")
        body.append(words)
    if ports is None:
        raise NetlistError(f"no subckt {name}")
    raise NetlistError(f"subckt {name} has no .ends")


def element_nets(words):
    """(nets, joins): the element's terminals, and which of them it joins at dc."""
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4:
            raise NetlistError(f"short capacitor line {' '.join(words)!r}")
        return [], []
    if kind == "r":
        if len(words) < 4:
            raise NetlistError(f"short resistor line {' '.join(words)!r}")
        if value(words[3]) >= LEAK_OHMS:
            return [], []
        return [], [words[1:3]]
    if kind == "x":
        terminals = [word for word in words[1:] if "=" not in word][:-1]
    elif kind == "m":
        terminals = words[1:5]
    elif kind in "dvil":
        terminals = words[1:3]
    else:
        raise NetlistError(f"unknown element {words[0]!r}")
    if not terminals:
        raise NetlistError(f"element with no terminal {' '.join(words)!r}")
    return terminals, [terminals]


def stray_nets(text, name):
    """Nets of the subckt that no device, port or ground reaches, leaks and capacitors aside."""
    ports, body = subcircuit(text, name)
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    anchored = set(ports) | {"0"}
    nets = set()
    for words in body:
        kind = words[0][0].lower()
        if kind in "cr":
            nets.update(words[1:3])
        terminals, joins = element_nets(words)
        anchored.update(terminals)
        nets.update(terminals)
        for group in joins:
            for net in group[1:]:
                parent[root(net)] = root(group[0])

    held = {root(net) for net in anchored}
    return sorted(net for net in nets if root(net) not in held)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m meas.stray_nets NETLIST SUBCKT", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_file():
        print(f"stray_nets: no netlist at {path}", file=sys.stderr)
        return 1
    try:
        found = stray_nets(path.read_text(), argv[1])
    except NetlistError as error:
        print(f"stray_nets: {path}: {error}", file=sys.stderr)
        return 1
    for net in found:
        print(f"stray net {net}")
    print(f"stray_nets = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
