import collections
import os
import re
from pathlib import Path

from . import spice, trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "filter_fixture.sp"
NODESETS = ROOT / "benches" / "nodeset"
AC_INPUT = ["vinp sp 0 dc {vicm} ac 0.5", "vinn sn 0 dc {vicm} ac 0.5 180"]
LPF = "v(lpp)-v(lpn)"
HPF = "v(hpp)-v(hpn)"
NODESET = re.compile(r'(?m)^\.include\s+"?benches/nodeset\.sp"?\s*$')

# a failed operating point ends after newton and gmin stepping. The transient fallback is off because on this
# netlist it runs for as long as the run is allowed, and source stepping is off because it found no operating
# point in any of the 180 runs that tried it in the fresh-clone CI run of commit 5e86ded, where it took about
# half of each lost point's time (a lost point at slow_cold, code 17: 45 s without it, 144 s with it)
QUICK_FAILURE = "optran 1 1 0 0 0 0"
STEPS = 4


def nodeset_file(corner, temp, vdd):
    """The generated starting point of one corner at one temperature and supply."""
    return NODESETS / f"{corner}_{temp:g}c_{vdd:g}v.sp"


def fixture(path=FIXTURE, nodeset=None):
    """The fixture with its includes made absolute, so that a deck runs from any folder. nodeset is a file that
    replaces the fixture's own starting point, or False for none, when the operating point starts from ngspice's
    own guess."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no fixture {path}")
    text = path.read_text()
    if nodeset is False:
        text = NODESET.sub("", text)
    elif nodeset is not None:
        text = NODESET.sub(f'.include "{nodeset}"', text)

    def absolute(match):
        target = Path(match[1])
        if not target.is_absolute():
            target = ROOT / target
        if not target.is_file():
            raise spice.SimulationError(f"the fixture includes {match[1]}, which is missing")
        return f'.include "{target}"'

    return re.sub(r'(?m)^\.include\s+"?([^"\s]+)"?', absolute, text)


def deck(title, control, sources=AC_INPUT, fixture_path=FIXTURE, nodeset=None, temp=None, vdd=None):
    return "\n".join([title, spice.header_text(temp, vdd), fixture(fixture_path, nodeset), *sources,
                      ".control", QUICK_FAILURE, "set wr_singlescale", *control, ".endc", ".end", ""])


# start is the one that found the state, which goes first for the next run of the same die: which start
# converges holds from code to code far more often than not
State = collections.namedtuple("State", "temp vdd code nodeset start", defaults=(None,))


def run_at(title, control, temp, vdd, code, name, fixture_path=FIXTURE, sources=AC_INPUT, state=None):
    """Runs the caller's lines on one code at the given temperature and supply, both set in the header, and
    returns ngspice's output and the state reached, from which a later run of the same die can start.

    Where the given state holds this condition at another code, the die is walked from it to this code in a short
    transient (walk) first, and the operating point starts from where it settled: in the trimmed runs of the last
    CI at tt and fast_hot, 27 C, ngspice's own guess at a new code took 10 to 49 s, with gmin stepping in every
    run and lost in about half of them, where the walk and the run from its end took 15 s without stepping. A
    start at another code holds the DAC and loop nodes at that code's values while Newton looks for this one's,
    and was lost at slow_cold for most codes. The starts that hold this very condition and code follow: the given
    state of the same die where it was reached at this code, temperature and supply, the generated nodeset, which
    holds code 16, and ngspice's own guess where the generated nodeset of the condition says that it converges
    alone. In the trimmed runs of the CI run of commit 1bc95a0, the search's first point at 27 C took 32 to 51 s
    from ngspice's own guess at tt and slow_cold, by gmin stepping, and it was lost for some seeds at fast_hot,
    where the generated nodeset found it in 8 to 9 s. Without a state of the same die here, the walk starts from
    that nodeset and comes after them: at fast_hot and 125 C ngspice's own guess found the response's point in
    15 s, where the walk from the nominal die's nodeset and the run from its end took 143 s, both by gmin
    stepping. The starts at another code or condition follow, then small steps of code, temperature and supply
    from the given state, ngspice's own guess, and the end of a supply ramp last. The start that found the given
    state, where it is one of these, goes first among them."""
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    path = nodeset_file(corner_name, temp, vdd)
    lines = trim.levels_control(trim.pin_levels(code, vdd, code, vdd, 1.0))
    from .nodeset import converges_alone

    same = state is not None and (state.temp, state.vdd) == (temp, vdd)
    exact, other = [], []
    if same and state.code == code:
        exact.append(state.nodeset)
    if path.is_file():
        (exact if code == trim.MIDSCALE else other).append(path)
    if converges_alone(path):
        exact.append(False)
    if state is not None and not (same and state.code == code):
        other.append(state.nodeset)
    if state is not None and state.start is not None and state.start in exact:
        exact.remove(state.start)
        exact.insert(0, state.start)
    base = (state.code, state.nodeset) if same else (trim.MIDSCALE, path) if path.is_file() else None

    def from_walk():
        if base is None or base[0] == code:
            return None
        seed = walk(title, base[1], base[0], code, temp, vdd, f"{name}_walk", fixture_path)
        return None if seed is None else attempt(title, lines, control, temp, vdd, code, f"{name}_walked",
                                                 fixture_path, sources, seed, together=True, settled=True)

    walk_first = same and state.code != code
    if walk_first and (found := from_walk()) is not None:
        return found
    for index, start in enumerate(exact):
        # ngspice's own guess is lost at some codes, so it finds its point apart and a loss costs one stepping
        found = attempt(title, lines, control, temp, vdd, code, f"{name}_start{index}", fixture_path, sources, start,
                        together=start is not False)
        if found is not None:
            return found
    if not walk_first and (found := from_walk()) is not None:
        return found
    for index, start in enumerate(other, len(exact)):
        found = attempt(title, lines, control, temp, vdd, code, f"{name}_start{index}", fixture_path, sources, start)
        if found is not None:
            return found
    if state is not None:
        guess = state.nodeset
        for step in range(1, STEPS):
            share = step / STEPS
            step_temp = state.temp + share * (temp - state.temp)
            step_vdd = state.vdd + share * (vdd - state.vdd)
            levels = trim.levels_control(trim.pin_levels(state.code, state.vdd, code, vdd, share))
            found = attempt(title, levels, [], step_temp, step_vdd, code, f"{name}_step{step}", fixture_path, sources, guess)
            if found is None:
                break
            guess = found[1].nodeset
        else:
            found = attempt(title, lines, control, temp, vdd, code, f"{name}_stepped", fixture_path, sources, guess)
            if found is not None:
                return found
    found = attempt(title, lines, control, temp, vdd, code, f"{name}_own_guess", fixture_path, sources, False)
    if found is None:
        seed = power_up(title, lines, temp, vdd, f"{name}_power_up", fixture_path)
        found = attempt(title, lines, control, temp, vdd, code, f"{name}_from_power_up", fixture_path, sources, seed)
    if found is None:
        raise spice.SimulationError(f"{name}: no operating point from any start, see {folder()}")
    return found


# the walk: the pins hold the start's code for WALK_HOLD, move to the new code over WALK_EDGE through the tester's
# 1 kohm driver, and the die settles until WALK_STOP. The slowest integrator at code 0 has a time constant of
# about 50 ns, so 3 us is some 60 of them; the state at its end sat within 5 mV of the operating point then
# found from it at slow_cold, code 16 to 17. reltol stays at its default: with 1e-4 the transient's own
# operating point was lost at slow_cold, code 19, from the state that code had just reached
WALK_HOLD = 100e-9
WALK_EDGE = 20e-9
WALK_STOP = 3e-6
WALK_STEP = 20e-9


def walk_control(start_code, code, vdd):
    """Control lines that hold the start's code at the operating point and move the pins to the new code in the
    transient."""
    held = trim.levels_control(trim.pin_levels(start_code, vdd, start_code, vdd, 1.0))
    moved = [f"alter @{pin}[pwl] = [ 0 {first:.6g} {WALK_HOLD:g} {first:.6g} {WALK_HOLD + WALK_EDGE:g} {last:.6g} ]"
             for (pin, first), (_, last) in zip(trim.pin_levels(start_code, vdd, start_code, vdd, 1.0),
                                                 trim.pin_levels(code, vdd, code, vdd, 1.0)) if first != last]
    return [*held, *moved, "option method=gear",
            f"tran {WALK_STEP:g} {WALK_STOP:g} {WALK_STOP - 2 * WALK_STEP:g} {WALK_STEP:g}"]


def walk(title, start, start_code, code, temp, vdd, name, fixture_path=FIXTURE):
    """The state that the die settles in after its pins move from a converged code to a new one, at one
    temperature and supply, as a nodeset; None where the start's operating point or the transient is lost.
    The inputs sit at their DC level, which every deck's sources share."""
    from .nodeset import read_raw, write_nodeset

    control = [*walk_control(start_code, code, vdd), "set filetype=ascii", f"write {name}.raw"]
    seed = folder() / f"{name}.nodeset"
    try:
        if spice.run_or_lost(deck(title, control, AC_INPUT, fixture_path, start, temp, vdd), folder(), name) is None:
            return None
        write_nodeset(read_raw(folder() / f"{name}.raw", last=True), seed)
    except spice.SimulationError:
        # a transient that stops (timestep too small) leaves the other starts to try; its log stays
        return None
    return seed


def power_up(title, levels, temp, vdd, name, fixture_path):
    """The state that the die reaches at the end of a supply ramp, as a nodeset: the last start, because the
    transient takes minutes where an operating point takes seconds. The inputs sit at their DC level, which
    every deck's sources share."""
    from .nodeset import POWER_UP_RAMP, POWER_UP_STEP, POWER_UP_STOP, read_raw, write_nodeset

    # no operating point is solved at the start (uic): with the supply at 0 and the pins and inputs driven, it
    # was lost as well at slow_cold
    control = [*levels, "option method=gear reltol=1e-4", f"alter @vsupply[pwl] = [ 0 0 {POWER_UP_RAMP:g} {vdd:g} ]",
               f"tran {POWER_UP_STEP:g} {POWER_UP_STOP:g} {POWER_UP_STOP - 2 * POWER_UP_STEP:g} {POWER_UP_STEP:g} uic",
               "set filetype=ascii", f"write {name}.raw"]
    spice.run(deck(title, control, AC_INPUT, fixture_path, False, temp, vdd), folder(), name)
    seed = folder() / f"{name}.nodeset"
    write_nodeset(read_raw(folder() / f"{name}.raw", last=True), seed)
    return seed


def attempt(title, levels, control, temp, vdd, code, label, fixture_path, sources, start, together=False,
            settled=False):
    """One start: ngspice's output and the state reached, or None where the operating point is lost.

    Settled, for the state that a walk settled in at this very code and condition, the caller's lines run alone
    from it, and it stands as the state reached: writing the operating point first solved it once more, which
    at fast_hot and 125 C cost one more round of gmin stepping on every code of the trim sweep.

    Apart, the operating point is found in a run of its own, so that a lost one costs one round of stepping, and
    the caller's lines then run from that state, which Newton converges from at once. Together, for a start that
    holds this code and condition, the point is written and the caller's lines run in the same run, which saves
    reading the netlist again; a lost point there costs its stepping twice, once more in the caller's analysis."""
    from .nodeset import read_raw, write_nodeset

    if settled and control:
        text = spice.run_or_lost(deck(title, [*levels, *control], sources, fixture_path, start, temp, vdd), folder(),
                                 label)
        return None if text is None else (text, State(temp, vdd, code, start, start))
    raw = folder() / f"{label}_op.raw"
    raw.unlink(missing_ok=True)
    found_lines = [*levels, "op", "set filetype=ascii", f"write {raw.name}"]
    if together and control:
        text = spice.run_or_lost(deck(title, [*found_lines, "set filetype=binary", *control], sources, fixture_path,
                                      start, temp, vdd), folder(), label)
        if not raw.is_file():
            return None
        point = read_raw(raw)
        if not any(key.startswith("v(xdut.") for key in point):
            return (text, None) if text is not None else None
        reached = folder() / f"{label}.nodeset"
        write_nodeset(point, reached)
        if text is not None:
            return text, State(temp, vdd, code, reached, start)
        # the point was found and the caller's analysis lost it: once more from the reached state
        text = spice.run_or_lost(deck(title, [*levels, *control], sources, fixture_path, reached, temp, vdd), folder(),
                                 f"{label}_again")
        return (text, State(temp, vdd, code, reached, start)) if text is not None else None
    if spice.run_or_lost(deck(title, found_lines, sources, fixture_path, start, temp, vdd), folder(), f"{label}_op") is None:
        return None
    point = read_raw(raw)
    if not control:
        reached = folder() / f"{label}.nodeset"
        write_nodeset(point, reached)
        return "", State(temp, vdd, code, reached, start)
    if not any(key.startswith("v(xdut.") for key in point):
        return spice.run(deck(title, [*levels, *control], sources, fixture_path, start, temp, vdd), folder(), label), None
    reached = folder() / f"{label}.nodeset"
    write_nodeset(point, reached)
    # the start that found the state runs the caller's lines first, because each analysis takes the same path
    # from it, where the nodeset of the reached state (249 of some 3,900 nodes) lost it in the noise run at fast_hot
    for begin, name in ((start, label), (reached, f"{label}_again")):
        text = spice.run_or_lost(deck(title, [*levels, *control], sources, fixture_path, begin, temp, vdd), folder(), name)
        if text is not None:
            return text, State(temp, vdd, code, reached, start)
    return None


def corner():
    """The corner's supply and temperature, as signoff sets them for a command."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError("SIGNOFF_VDD and SIGNOFF_TEMP must name the corner") from error


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    return Path(path)
