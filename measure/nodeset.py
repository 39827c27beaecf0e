import os
import re

from . import filter, spice, trim

# nodes of the blocks and of the integrator level; the kit devices' inner nodes and the drawn core's are left out
KEPT = re.compile(r"^xdut\.(?:x[a-z0-9_]+\.)?[a-z0-9_]+$")
INJECTOR = "@n.xdut.xbias.xmsi.nsg13_hv_nmos[ids]"
CORE = "@n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]"
STAGES = 5
INJECTOR_SHARE_MAX = 0.01
LOOP_UNIT_MIN = 1e-9
ROW_TEMPS = (-40, 125)
CONTINUATION_STEPS = 4
ORIGIN = "* reached "
POWER_UP_RAMP = 10e-6
POWER_UP_STOP = 60e-6
POWER_UP_STEP = 20e-9


def loop_units():
    """The output and follower unit of each half of every integrator, outside the drawn core."""
    return [f"@q.xdut.xint{stage}.xq{device}{half}0.qnpn13g2[ic]"
            for stage in range(1, STAGES + 1) for device in (3, 4) for half in "pn"]


def read_raw(path, last=False):
    """Names and values of an ASCII raw file with one point, or of its last point."""
    if not path.is_file():
        raise spice.SimulationError(f"{path.name} was not written")
    text = path.read_text()
    head, _, body = text.partition("\nValues:\n")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    if not body or not match or "\nVariables:\n" not in head:
        raise spice.SimulationError(f"{path.name} is no ASCII raw file")
    count = int(match[1])
    names = []
    for line in head.split("\nVariables:\n", 1)[1].strip().split("\n"):
        words = line.split()
        if len(words) < 3:
            raise spice.SimulationError(f"{path.name}: unreadable variable line {line!r}")
        names.append(words[1].lower())
    numbers = body.split()
    points = len(numbers) // (count + 1) if count else 0
    if last and points > 1 and len(numbers) == points * (count + 1):
        numbers = numbers[-(count + 1):]
        numbers[0] = "0"
    if len(names) != count or len(numbers) != count + 1 or numbers[0] != "0":
        raise spice.SimulationError(f"{path.name} holds {len(names)} names and {len(numbers) - 1} values, not {count} of each")
    try:
        values = [float(word) for word in numbers[1:]]
    except ValueError as error:
        raise spice.SimulationError(f"{path.name}: unreadable value") from error
    return dict(zip(names, values))


def node_voltages(point):
    """Voltages of the kept nodes, by node name."""
    nodes = {}
    for name, value in point.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and KEPT.match(match[1]):
            nodes[match[1]] = value
    if not nodes:
        raise spice.SimulationError("no node of the filter in the operating point")
    return nodes


def current(point, device):
    name = f"i({device})"
    if name not in point:
        raise spice.SimulationError(f"the operating point holds no {device}")
    return point[name]


def refusal(point):
    """Why a converged state must not become a starting point, or None. The start-up injector must be off
    and every class-AB loop must conduct."""
    core = current(point, CORE)
    if not core > 0:
        return f"the ptat core carries {core:.3g} A"
    share = current(point, INJECTOR) / core
    if share > INJECTOR_SHARE_MAX:
        return f"the start-up injector carries {share:.2%} of the core current"
    for device in loop_units():
        unit = current(point, device)
        if unit < LOOP_UNIT_MIN:
            return f"{device} carries {unit:.3g} A, so its loop sits at zero current"
    return None


def largest_shift(first, second):
    """Largest node voltage difference between two operating points, over the nodes that both hold."""
    shared = set(first) & set(second)
    if not shared:
        raise spice.SimulationError("the operating points share no node")
    return max(abs(first[node] - second[node]) for node in shared)


# ngspice stops Newton once no node moves by more than reltol of its value, 2.6 mV at 2.6 V with the default
# 1e-3. At slow_cold, 27 C and 3.3 V its own guess stopped with the two halves of pickoff 5, a symmetric circuit
# without mismatch, 2.2 mV apart, where the run from the committed nodeset had them within 1 uV; Newton from each
# point at 1e-5 put both on the same state (0.0 uV apart). The two states are compared after that refinement, so
# that the row measures where the runs go and not where Newton stopped; a lost refinement fails the bench
REFINE_RELTOL = 1e-5


def refined(name, point, temp, vdd):
    """The operating point that Newton reaches at REFINE_RELTOL from a converged one, started from its nodes."""
    start = filter.folder() / f"{name}.nodeset"
    write_nodeset(point, start)
    found = operating_point(name, temp, vdd, start, [f"option reltol={REFINE_RELTOL:g}"])
    if found is None:
        raise spice.SimulationError(f"{name}: Newton at reltol {REFINE_RELTOL:g} lost the converged state")
    return found


def conditions(corner_name, vdd, temp):
    """The temperatures and supplies at which the benches of one corner find an operating point: the tester's
    27 C and 3.3 V, the corner's own, and both ends of the temperature range at the corner's supply."""
    found = [(trim.SEARCH_TEMP, trim.SEARCH_VDD), (temp, vdd)] + [(end, vdd) for end in ROW_TEMPS]
    unique = []
    for each in found:
        if each not in unique:
            unique.append(each)
    return unique


def operating_point(name, temp, vdd, nodeset, options=()):
    """One operating point at one temperature and supply, or None where ngspice finds none; options are
    .control lines ahead of the op."""
    probes = " ".join([INJECTOR, CORE, *loop_units()])
    control = [f"save all {probes}", *options, "op", "set filetype=ascii", f"write {name}.raw"]
    deck = filter.deck(f"operating point, {name}", control, nodeset=nodeset, temp=temp, vdd=vdd)
    if spice.run_or_lost(deck, filter.folder(), name) is None:
        return None
    return read_raw(filter.folder() / f"{name}.raw")


def write_nodeset(point, path):
    """The kept nodes of an operating point as .nodeset lines."""
    nodes = node_voltages(point)
    path.write_text("\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(nodes.items())) + "\n")
    return nodes


def stepped(name, start, start_point, temp, vdd):
    """An operating point reached from a converged one by small steps of temperature and supply, each run
    starting from the one before. It stands in where ngspice's own guess finds none."""
    point = start_point
    for step in range(1, CONTINUATION_STEPS + 1):
        share = step / CONTINUATION_STEPS
        step_temp = start[0] + share * (temp - start[0])
        step_vdd = start[1] + share * (vdd - start[1])
        guess = filter.folder() / f"{name}_step{step}.nodeset"
        write_nodeset(point, guess)
        point = operating_point(f"{name}_step{step}", step_temp, step_vdd, nodeset=guess)
        if point is None:
            raise spice.SimulationError(f"{name}: no operating point at {step_temp:g} C and {step_vdd:g} V")
    return point


def borrowed(corner_name, condition):
    """Committed starting points of the other corners at the same condition, the typical corner first: the
    process moves the nodes by tens of millivolts only."""
    found = sorted(filter.NODESETS.glob(f"*_{condition[0]:g}c_{condition[1]:g}v.sp"), key=lambda path: not path.name.startswith("tt_"))
    return [path for path in found if not path.name.startswith(f"{corner_name}_")]


def starting_point(corner_name, name, condition, reached):
    """A converged state at one condition for a new nodeset: ngspice's own guess, then the committed nodeset of
    this condition or of another corner, made for an earlier circuit, then small steps from a condition already
    reached, then a power-up transient."""
    point = operating_point(f"{name}_fresh", *condition, nodeset=False)
    if point is not None:
        return point, "fresh"
    previous = filter.nodeset_file(corner_name, *condition)
    for other in ([previous] if previous.is_file() else []) + borrowed(corner_name, condition):
        point = operating_point(f"{name}_from_{other.stem}", *condition, nodeset=other)
        if point is not None:
            return point, f"from {other.stem}"
    if reached:
        start, start_point = min(reached, key=lambda each: abs(each[0][0] - condition[0]) + abs(each[0][1] - condition[1]))
        try:
            return stepped(name, start, start_point, *condition), f"stepped from {start[0]:g} C and {start[1]:g} V"
        except spice.SimulationError:
            pass
    seed = filter.power_up(f"power-up, {name}", [], *condition, f"{name}_power_up", filter.FIXTURE)
    point = operating_point(f"{name}_from_power_up", *condition, nodeset=seed)
    if point is None:
        raise spice.SimulationError(f"no operating point at {name}")
    return point, "from a power-up transient"


def converges_alone(path):
    """True where ngspice's own guess found this condition's state when its nodeset was written. From such a
    state as a nodeset the operating point was seen to fail, so those runs start from ngspice's own guess."""
    lines = path.read_text().split("\n")[:3] if path.is_file() else []
    return any(line == f"{ORIGIN}fresh" for line in lines)


def main(mode="check"):
    """check: every condition's committed nodeset converges to a state with the injector off and every loop
    conducting, and to the same node voltages as ngspice's own guess where that converges too.
    write: new nodesets for every condition, into the run folder."""
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise spice.SimulationError("SIGNOFF_CORNER is not set")
    if mode not in ("check", "write"):
        raise spice.SimulationError(f"no mode {mode}")
    vdd, temp = filter.corner()
    written = filter.folder() / "nodeset"
    written.mkdir(exist_ok=True)
    shares, units, shifts, counts, reached = [], [], [], [], []
    for condition in conditions(corner_name, vdd, temp):
        committed = filter.nodeset_file(corner_name, *condition)
        name = committed.stem
        if mode == "write":
            point, origin = starting_point(corner_name, name, condition, reached)
            print(f"{name}: {origin}")
            reached.append((condition, point))
            write_nodeset(point, written / committed.name)
            (written / committed.name).write_text(f"{ORIGIN}{origin}\n" + (written / committed.name).read_text())
        else:
            if not committed.is_file():
                raise spice.SimulationError(f"no committed nodeset {committed.name}; make nodeset writes it")
            fresh = operating_point(f"{name}_fresh", *condition, nodeset=False)
            point = operating_point(f"{name}_started", *condition, nodeset=committed)
            if point is None and converges_alone(committed):
                point = fresh
            elif point is not None and fresh is not None:
                shifts.append(largest_shift(node_voltages(refined(f"{name}_fresh_refined", fresh, *condition)),
                                            node_voltages(refined(f"{name}_started_refined", point, *condition))))
            if point is None:
                raise spice.SimulationError(f"{name}: no operating point from the committed nodeset or from ngspice's own guess")
        if reason := refusal(point):
            raise spice.SimulationError(f"{name}: {reason}")
        shares.append(current(point, INJECTOR) / current(point, CORE))
        units.append(min(current(point, device) for device in loop_units()))
        counts.append(len(node_voltages(point)))
    print(f"conditions = {len(counts)}")
    print(f"nodes = {min(counts)}")
    print(f"injector_share_pct = {100 * max(shares):.4g}")
    print(f"loop_unit_min_na = {1e9 * min(units):.4g}")
    if mode == "check":
        if not shifts:
            raise spice.SimulationError("no condition converged without the nodeset, so nothing shows that it does not choose the answer")
        print(f"fresh_conditions = {len(shifts)}")
        print(f"shift_max_uv = {1e6 * max(shifts):.4g}")


if __name__ == "__main__":
    spice.command("nodeset", main)
