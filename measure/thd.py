import math
import os
import re
from pathlib import Path

from . import filter, netlist, spice, trim

TONE = 1e6
AMPLITUDE = 0.05
STOP = 6e-6


def thd_db(text, vector):
    """THD of ngspice's fourier report for one vector, in dB."""
    match = re.search(rf"Fourier analysis for {re.escape(vector)}:\s*\n\s*No\. Harmonics: \d+, THD: ({spice.NUMBER}) %", text)
    if not match:
        raise spice.SimulationError(f"no fourier report for {vector}")
    percent = float(match[1])
    if not percent > 0:
        raise spice.SimulationError(f"fourier gave a THD of {percent} %")
    return 20 * math.log10(percent / 100)


def harmonic_db(text, vector, harmonic):
    """One harmonic of ngspice's fourier report for one vector, over the fundamental, in dB."""
    start = re.search(rf"Fourier analysis for {re.escape(vector)}:", text)
    if not start:
        raise spice.SimulationError(f"no fourier report for {vector}")
    report = text[start.end():]
    if following := re.search(r"Fourier analysis for ", report):
        report = report[:following.start()]
    rows = {}
    for line in report.split("\n"):
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            try:
                rows[int(words[0])] = float(words[4])
            except ValueError as error:
                raise spice.SimulationError(f"unreadable fourier line {line.strip()!r}") from error
    if rows.get(1) != 1.0 or harmonic not in rows:
        raise spice.SimulationError(f"the fourier report for {vector} has no harmonic {harmonic}")
    if not rows[harmonic] > 0:
        raise spice.SimulationError(f"fourier gave harmonic {harmonic} of {vector} as {rows[harmonic]}")
    return 20 * math.log10(rows[harmonic])


def design_text(fixture_text):
    """The project's subcircuits that the deck simulates: the cells signoff hands over and the fixture's includes."""
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    parts += [Path(path).read_text() for path in re.findall(r'(?m)^\.include "([^"]+)"', fixture_text)]
    return "\n".join(parts)


def collectors(fixture):
    """Every npn13G2 below the fixture's top level, its (collector, emitter) node pairs and the nodes to save."""
    npns = netlist.devices(design_text(fixture), fixture)
    pairs = [(nodes[0], nodes[2]) for _, nodes in npns]
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    return npns, pairs, nodes


def collector_waves(path, nodes):
    """The node voltages that 'wrdata' wrote for the given nodes, by node."""
    rows = spice.table(path, columns=len(nodes) + 1)
    return {node: [row[index + 1] for row in rows] for index, node in enumerate(nodes)}


def main(fixture_path=filter.FIXTURE, amplitude=AMPLITUDE):
    fixture = filter.fixture(fixture_path)
    npns, pairs, nodes = collectors(fixture)
    sources = [f"vinp sp 0 dc {{vicm}} sin({{vicm}} {amplitude:g} {TONE:g})",
               f"vinn sn 0 dc {{vicm}} sin({{vicm}} {-amplitude:g} {TONE:g})"]
    control = ["save v(lpp) v(lpn) " + " ".join(f"v({node})" for node in nodes),
               f"tran 0.5n {STOP:g} 0 0.5n",
               "wrdata collectors.txt " + " ".join(f"v({node})" for node in nodes),
               "let lpfdiff = v(lpp) - v(lpn)", "linearize lpfdiff", "set fourgridsize = 1024",
               f"fourier {TONE:g} lpfdiff"]
    vdd, temp = filter.corner()
    text, _ = filter.run_at("full-scale tone", control, temp, vdd, trim.MIDSCALE, "thd", fixture_path, sources)
    highest, lowest = netlist.worst(collector_waves(filter.folder() / "collectors.txt", nodes), pairs)
    print(f"lpf_thd_db = {thd_db(text, 'lpfdiff'):.3f}")
    print(f"vce_max_v = {highest:.4f}")
    print(f"vce_min_v = {lowest:.4f}")
    print(f"npn_count = {len(npns)}")


if __name__ == "__main__":
    spice.command("thd", main)
