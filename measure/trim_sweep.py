import sys

from . import filter, spice, trim


def main(fixture_path=filter.FIXTURE):
    vdd, _ = filter.corner()
    control = ["save v(lpp) v(lpn)", "set sweep_code = 0", f"repeat {trim.CODES}",
               "let trial = $sweep_code", *trim.pins_control("trial", vdd),
               "ac dec 40 1k 40meg", f"let gain = db({filter.LPF})", "wrdata code$sweep_code gain",
               "let next = $sweep_code + 1", 'set sweep_code = "$&next"', "destroy all", "end"]
    spice.run(filter.deck("trim sweep", control, fixture_path=fixture_path), filter.folder(), "sweep")
    cutoffs = [trim.f3db(spice.table(filter.folder() / f"code{code}")) for code in range(trim.CODES)]
    for code in (0, trim.MIDSCALE, trim.CODES - 1):
        print(f"f3db_code{code}_mhz = {cutoffs[code] / 1e6:.5f}")
    for name, value in trim.sweep_metrics(cutoffs).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except spice.SimulationError as error:
        sys.exit(f"trim sweep: {error}")
