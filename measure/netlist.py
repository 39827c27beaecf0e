import re

from .spice import SimulationError

GROUNDS = {"0", "gnd", "gnd!"}


def logical_lines(text):
    """Lines with continuations joined, comments dropped and case lowered, as ngspice reads them."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"(\s;|\$\s).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def _words(line):
    words = line.split()
    for index, word in enumerate(words):
        if word == "params:" or "=" in word:
            return words[:index]
    return words


def subcircuits(text):
    """Each .subckt's ports and instance lines."""
    found, current = {}, None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            words = _words(line)
            if len(words) < 2:
                raise SimulationError(f"a .subckt with no name: {line!r}")
            current = words[1]
            found[current] = (words[2:], [])
        elif line.startswith(".ends"):
            current = None
        elif current and line[0] == "x":
            found[current][1].append(line)
    return found


def devices(text, top, kind="npn13g2"):
    """The terminals of every instance of one kit subcircuit below the top-level instance lines, by ngspice's
    hierarchical node names: (instance path, its nodes in port order)."""
    cells = subcircuits(text)
    found = []

    def expand(line, prefix, mapping):
        words = _words(line)
        if len(words) < 2:
            raise SimulationError(f"an instance with no subcircuit: {line!r}")
        name, nodes, cell = words[0], words[1:-1], words[-1]

        def node(local):
            if local in GROUNDS:
                return "0"
            return mapping.get(local, f"{prefix}{local}")

        path = f"{prefix}{name}"
        if cell == kind:
            found.append((path, [node(each) for each in nodes]))
        elif cell in cells:
            ports, body = cells[cell]
            if len(ports) != len(nodes):
                raise SimulationError(f"{path} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
            inner = dict(zip(ports, (node(each) for each in nodes)))
            for child in body:
                expand(child, f"{path}.", inner)

    for line in logical_lines(top):
        if line[0] == "x":
            expand(line, "", {})
    if not found:
        raise SimulationError(f"no {kind} found below the top level")
    return found


def extremes(waves, pairs):
    """Largest and smallest difference over time of each (plus, minus) node pair, in the order of the pairs;
    waves maps node to samples."""
    found = []
    for plus, minus in pairs:
        for node in (plus, minus):
            if node != "0" and node not in waves:
                raise SimulationError(f"no waveform for node {node}")
        top = [0.0] * len(next(iter(waves.values()))) if plus == "0" else waves[plus]
        bottom = [0.0] * len(top) if minus == "0" else waves[minus]
        differences = [a - b for a, b in zip(top, bottom)]
        found.append((max(differences), min(differences)))
    if not found:
        raise SimulationError("no node pairs to compare")
    return found


def worst(waves, pairs):
    """Largest and smallest difference over time of any (plus, minus) node pair."""
    found = extremes(waves, pairs)
    return max(high for high, _ in found), min(low for _, low in found)
