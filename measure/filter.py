import os
import re
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "filter_fixture.sp"
AC_INPUT = ["vinp sp 0 dc {vicm} ac 0.5", "vinn sn 0 dc {vicm} ac 0.5 180"]
LPF = "v(lpp)-v(lpn)"
HPF = "v(hpp)-v(hpn)"


def fixture(path=FIXTURE):
    """The fixture with its includes made absolute, so that a deck runs from any folder."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no fixture {path}")

    def absolute(match):
        target = Path(match[1])
        if not target.is_absolute():
            target = ROOT / target
        if not target.is_file():
            raise spice.SimulationError(f"the fixture includes {match[1]}, which is missing")
        return f'.include "{target}"'

    return re.sub(r'(?m)^\.include\s+"?([^"\s]+)"?', absolute, path.read_text())


# ngspice falls back to a transient operating point that can run for hours on this netlist; this shortens
# that fallback, and the caller's time bound ends a run that still does not converge
QUICK_FAILURE = "optran 1 1 1 1n 2n 0"


def deck(title, control, sources=AC_INPUT, fixture_path=FIXTURE):
    return "\n".join([title, spice.header_text(), fixture(fixture_path), *sources,
                      ".control", QUICK_FAILURE, "set wr_singlescale", *control, ".endc", ".end", ""])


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
