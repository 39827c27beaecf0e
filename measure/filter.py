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


def sample_die():
    """True for a mismatch sample, whose header takes the kit's mismatch sections."""
    path = os.environ.get("SIGNOFF_HEADER")
    return bool(path) and Path(path).is_file() and "_mismatch" in Path(path).read_text()


State = collections.namedtuple("State", "temp vdd code nodeset")


def run_at(title, control, temp, vdd, code, name, fixture_path=FIXTURE, sources=AC_INPUT, state=None):
    """Runs the caller's lines on one code at the given temperature and supply, both set in the header, and
    returns ngspice's output and the state reached, from which a later run of the same die can start.

    The starts are tried in turn: the generated nodeset of that condition, which holds the nominal die at code 16,
    and ngspice's own guess; a mismatch sample moves the class-AB splits far enough that its own guess goes first.
    Where neither converges and a state of the same die is given, the run walks to the new code, temperature and
    supply from that state in small steps, each starting from the one before, because Newton converges from a
    near state where gmin and source stepping fail."""
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    path = nodeset_file(corner_name, temp, vdd)
    starts = [path, False] if path.is_file() else [False]
    if sample_die():
        starts.reverse()
    lines = trim.levels_control(trim.pin_levels(code, vdd, code, vdd, 1.0))
    for index, start in enumerate(starts):
        label = name if index == 0 else f"{name}_retry"
        found = attempt(title, lines, control, temp, vdd, code, label, fixture_path, sources, start)
        if found is not None:
            return found
    if state is None:
        raise spice.SimulationError(f"{name}: no operating point, see {folder() / name}.log")
    for step in range(1, STEPS):
        share = step / STEPS
        step_temp = state.temp + share * (temp - state.temp)
        step_vdd = state.vdd + share * (vdd - state.vdd)
        levels = trim.levels_control(trim.pin_levels(state.code, state.vdd, code, vdd, share))
        found = attempt(title, levels, [], step_temp, step_vdd, code, f"{name}_step{step}", fixture_path, sources,
                        state.nodeset)
        if found is None:
            raise spice.SimulationError(f"{name}: no operating point on the way from code {state.code}, see {folder()}")
        state = found[1]
    found = attempt(title, lines, control, temp, vdd, code, f"{name}_stepped", fixture_path, sources, state.nodeset)
    if found is None:
        raise spice.SimulationError(f"{name}: no operating point after the steps, see {folder()}")
    return found


def attempt(title, levels, control, temp, vdd, code, label, fixture_path, sources, start):
    """One run from one start: ngspice's output and the state reached, or None where the operating point is lost."""
    from .nodeset import read_raw, write_nodeset

    lines = [*levels, "op", "set filetype=ascii", f"write {label}_op.raw", *control]
    try:
        text = spice.run(deck(title, lines, sources, fixture_path, start, temp, vdd), folder(), label)
    except spice.SimulationError as error:
        log = folder() / f"{label}.log"
        if log.is_file() and "could not be simulated successfully" in log.read_text():
            return None
        raise error
    point = read_raw(folder() / f"{label}_op.raw")
    reached = folder() / f"{label}.nodeset"
    if any(key.startswith("v(xdut.") for key in point):
        write_nodeset(point, reached)
        return text, State(temp, vdd, code, reached)
    return text, None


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
