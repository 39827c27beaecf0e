import os

from . import filter, netlist, nodeset, spice, thd, trim

# the whole filter settles about 13 us after a fast ramp at slow_cold, so the hold leaves some margin over that
HOLD = 20e-6
LARGEST_STEP = 20e-9
SOURCES = ["vinp sp 0 dc {vicm}", "vinn sn 0 dc {vicm}"]


def state_probes():
    """The device currents that tell a running filter from a stalled one (nodeset.refusal)."""
    return [nodeset.INJECTOR, nodeset.CORE, *nodeset.loop_units()]


def ramp_control(ramp, vdd, vocm, nodes, probes):
    """Control lines that raise the supply, the converter's reference and the trim pins at code 16 together from
    0 V over the ramp, hold them, and write every collector and emitter and the state's probes."""
    rising = [("vsupply", vdd), ("vreference", vocm)]
    rising += [(pin, level) for pin, level in trim.pin_levels(trim.MIDSCALE, vdd, trim.MIDSCALE, vdd, 1.0) if level]
    waves = " ".join(f"v({node})" for node in nodes)
    return ["option method=gear reltol=1e-4",
            *[f"alter @{source}[pwl] = [ 0 0 {ramp:g} {level:.6g} ]" for source, level in rising],
            f"save {waves} {' '.join(probes)}",
            f"tran {LARGEST_STEP:g} {ramp + HOLD:g} 0 {LARGEST_STEP:g} uic",
            f"wrdata collectors.txt {waves}",
            f"wrdata probes.txt {' '.join(probes)}"]


def final_state(path, probes):
    """The probes' values at the end of the run, under the names that an operating point gives them."""
    last = spice.table(path, columns=len(probes) + 1)[-1]
    return {f"i({probe})": last[index + 1] for index, probe in enumerate(probes)}


def main(ramp, fixture_path=filter.FIXTURE):
    try:
        ramp = float(ramp)
        vocm = float(os.environ["SIGNOFF_VOCM"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError("a ramp in seconds and SIGNOFF_VOCM, the converter's reference, are needed") from error
    if not ramp > 0:
        raise spice.SimulationError(f"a ramp of {ramp:g} s")
    vdd, temp = filter.corner()
    fixture = filter.fixture(fixture_path, nodeset=False)
    npns, pairs, nodes = thd.collectors(fixture)
    probes = state_probes()
    control = ramp_control(ramp, vdd, vocm, nodes, probes)
    deck = filter.deck(f"power-up on a {ramp * 1e6:g} us ramp", control, SOURCES, fixture_path, False, temp, vdd)
    spice.run(deck, filter.folder(), "power_up")

    # a filter that never starts keeps its collectors low, so the run counts only if it ends running
    if reason := nodeset.refusal(final_state(filter.folder() / "probes.txt", probes)):
        raise spice.SimulationError(f"not running at the end of the hold: {reason}")
    found = netlist.extremes(thd.collector_waves(filter.folder() / "collectors.txt", nodes), pairs)
    highest = max(high for high, _ in found)
    worst = next(name for (name, _), (high, _) in zip(npns, found) if high == highest)
    print(f"vce_max_v = {highest:.4f}")
    print(f"npn_count = {len(npns)}")
    print(f"largest at {worst}")


if __name__ == "__main__":
    spice.command("power_up", main)
