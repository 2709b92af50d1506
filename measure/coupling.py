#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class NetlistError(ValueError):
    pass


# NUMBERS
def farads(word):
    """A SPICE value such as 1.5f, 0.2p, 3e-15 or 2fF, in farads. Other letters after the scale are refused."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"'{word}' is not a capacitance")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"'{word}' is not a capacitance")
    return value


# NETLIST
def statements(text):
    """The netlist's lines with continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line starts the netlist: '{line.strip()}'")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(lines):
    """{name: (ports, body)} in lower case. ngspice keeps the first definition of a name, and so does this."""
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} is not closed before '{line}'")
            if len(words) < 2:
                raise NetlistError(f"a subcircuit has no name: '{line}'")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"'{line}' closes no subcircuit")
            found.setdefault(current[0], current[1:])
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is never closed")
    return found


def instance_model(words):
    names = [word for word in words[1:] if "=" not in word and word != "params:"]
    return names[-1] if names else ""


def is_piece(node, net):
    """Whether a node is the net itself, or one of the pieces that a resistance extraction names NET__n."""
    return node == net or node.startswith(net + "__")


# COUPLING
def coupling(text, cell, sources, targets):
    """Farads between each source and target net of a flat cell, from its C elements alone.

    Returns None where the cell instantiates subcircuits of its own, as a schematic does.
    """
    lines = statements(text)
    for line in lines:
        if line.lower().split()[0] in (".include", ".inc", ".lib"):
            raise NetlistError(f"the netlist reads another file ('{line}'), so its subcircuits are not all here")
    cells = subcircuits(lines)
    cell, sources, targets = cell.lower(), [net.lower() for net in sources], [net.lower() for net in targets]
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]

    if any(words[0].startswith("x") and instance_model(words) in cells for words in body):
        return None

    nodes = set(ports)
    totals = {(source, target): 0.0 for source in sources for target in targets}
    for words in body:
        if words[0].startswith("."):
            continue
        nodes.update(word for word in words[1:] if "=" not in word)
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor '{' '.join(words)}' has no value")
        settings = dict(word.split("=", 1) for word in words[3:] if "=" in word)
        value = settings["c"] if words[3].startswith("c=") else words[3]
        capacitance = farads(value) * farads(settings.get("m", "1"))
        for source, target in totals:
            if any(is_piece(a, source) and is_piece(b, target) for a, b in ((words[1], words[2]), (words[2], words[1]))):
                totals[source, target] += capacitance

    missing = [net for net in dict.fromkeys(sources + targets) if not any(is_piece(node, net) for node in nodes)]
    if missing:
        raise NetlistError(f"net {', '.join(missing)} is not in subcircuit {cell}")
    return totals


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance between nets of a flat SPICE cell, in fF.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--from", dest="sources", nargs="+", required=True, metavar="NET")
    parser.add_argument("--to", dest="targets", nargs="+", required=True, metavar="NET")
    parser.add_argument("--allow-schematic", action="store_true",
                        help="print nothing, and succeed, where the cell is a hierarchical schematic")
    options = parser.parse_args(argv)

    try:
        totals = coupling(options.netlist.read_text(), options.cell, options.sources, options.targets)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A schematic has no drawn wiring, and a zero would read as a measured coupling.
    if totals is None:
        if not options.allow_schematic:
            print(f"error: {options.cell} is a hierarchical schematic, with no extracted coupling", file=sys.stderr)
            return 1
        print(f"note: {options.cell} is a hierarchical schematic, so no coupling is printed", file=sys.stderr)
        return 0

    for (source, target), capacitance in totals.items():
        print(f"coupling_{source}_{target}_ff = {capacitance * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
