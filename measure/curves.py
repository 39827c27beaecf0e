import os

from . import filter, spice, thd, trim
from .trimmed import response as run_code

CODES = (0, trim.MIDSCALE, trim.CODES - 1)
SWEEP = "ac dec 40 10k 100meg"


def parameter(name):
    """A parameter that signoff sets for a command, from --at or the corner."""
    variable = f"SIGNOFF_{name.upper()}"
    try:
        return float(os.environ[variable])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"{variable} must be set to a number, for example by --at {name}=200") from error


def response(fixture_path=filter.FIXTURE):
    state = None
    for code in CODES:
        control = ["save v(lpp) v(lpn) v(hpp) v(hpn)", SWEEP, f"let lpf = db({filter.LPF})", f"let hpf = db({filter.HPF})",
                   f"wrdata response_code{code}.txt lpf hpf"]
        state = run_code(code, control, f"code{code}", fixture_path, state)
        rows = spice.table(filter.folder() / f"response_code{code}.txt", columns=3)
        print(f"lpf_f3db_code{code}_mhz = {trim.f3db([(row[0], row[1]) for row in rows]) / 1e6:.5f}")


def distortion(fixture_path=filter.FIXTURE):
    millivolts = parameter("input_mvpp")
    if not 0 < millivolts <= 1000:
        raise spice.SimulationError(f"an input of {millivolts:g} mVpp is outside the filter's range")
    print(f"input_mvpp = {millivolts:g}")

    # each input carries a quarter of the differential peak-to-peak amplitude, as in the thd bench
    thd.main(fixture_path, amplitude=millivolts / 4000)


if __name__ == "__main__":
    import sys
    benches = {"response": response, "distortion": distortion}
    if len(sys.argv) < 2 or sys.argv[1] not in benches:
        sys.exit(f"curves: name one of {', '.join(benches)}")
    spice.command(f"curves {sys.argv[1]}", benches[sys.argv.pop(1)])
