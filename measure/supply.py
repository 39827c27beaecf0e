from . import filter, spice
from .trimmed import tester_search

# the supply ramps from 0 to vdd in 10 us, and the current is averaged once everything has settled
RAMP = 10e-6
SETTLED = (30e-6, 40e-6)


def main(fixture_path=filter.FIXTURE):
    vdd, temp = filter.corner()
    code, state = tester_search(fixture_path)
    control = ["option method=gear reltol=1e-4", f"alter @vsupply[pwl] = [ 0 0 {RAMP:g} {vdd:g} ]",
               f"tran 20n {SETTLED[1]:g}", f"meas tran idd avg i(vsupply) from={SETTLED[0]:g} to={SETTLED[1]:g}",
               "let idd_ma = -idd * 1e3", "print idd_ma"]
    text, _ = filter.run_at(f"supply, code {code}", control, temp, vdd, code, "supply", fixture_path, state=state)
    print(f"code = {code}")
    print(f"idd_ma = {spice.values(text, ['idd_ma'])['idd_ma']:.5g}")


if __name__ == "__main__":
    spice.command("supply", main)
