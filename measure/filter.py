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

# a failed operating point ends after newton, gmin and source stepping; the transient fallback is off
# because on this netlist it runs for as long as the run is allowed
QUICK_FAILURE = "optran 1 1 1 0 0 0"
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

    The starts are tried in turn: the generated nodeset of that condition, which holds the nominal die at code 16
    and brings a mismatch sample there too within seconds, and the given state of the same die. Where neither
    converges, the run walks to the new code, temperature and supply from that state in small steps, each starting
    from the one before, because Newton converges from a near state where gmin and source stepping fail. ngspice's
    own guess comes next, and the end of a supply ramp last. The start that found the given state, where it is one of these, goes first."""
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    path = nodeset_file(corner_name, temp, vdd)
    lines = trim.levels_control(trim.pin_levels(code, vdd, code, vdd, 1.0))
    from .nodeset import converges_alone

    starts = [path] if path.is_file() else []
    if state is not None:
        starts.append(state.nodeset)
    if converges_alone(path):
        starts.insert(0, False)
    if state is not None and state.start is not None and state.start in starts:
        starts.remove(state.start)
        starts.insert(0, state.start)
    for index, start in enumerate(starts):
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


def attempt(title, levels, control, temp, vdd, code, label, fixture_path, sources, start):
    """One start: ngspice's output and the state reached, or None where the operating point is lost. The operating
    point is found in a run of its own, so that a lost one costs one round of stepping, and the caller's lines then
    run from that state, which Newton converges from at once."""
    from .nodeset import read_raw, write_nodeset

    found_lines = [*levels, "op", "set filetype=ascii", f"write {label}_op.raw"]
    if spice.run_or_lost(deck(title, found_lines, sources, fixture_path, start, temp, vdd), folder(), f"{label}_op") is None:
        return None
    point = read_raw(folder() / f"{label}_op.raw")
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
