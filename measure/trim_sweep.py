from concurrent.futures import ThreadPoolExecutor

from . import filter, spice, trim
from .trimmed import response

# the -3 dB interpolation needs the 1 kHz reference and the band that every code's cutoff falls in: code 31 at
# fast_hot, 27 C and 3.6 V has its -3 dB point just above 8 MHz, so the band ends at 12 MHz, in 100 kHz steps
SWEEP = "ac lin 121 1k 12.001meg"

# four chains of eight codes side by side, each passing its state from code to code, two outward from the
# middle code and two from codes 24 and 7, which walk there from the committed state of code 16. At fast_hot and
# 125 C every operating point needs gmin stepping, even from the state of the code before, and a code took about
# 3 minutes there; two chains of sixteen took 70 minutes
CHAINS = (range(trim.MIDSCALE, 24), range(24, trim.CODES), range(trim.MIDSCALE - 1, 7, -1), range(7, -1, -1))


def chain(codes, fixture_path):
    cutoffs, state = {}, None
    for code in codes:
        state = response(code, ["save v(lpp) v(lpn)", SWEEP, f"let gain = db({filter.LPF})", f"wrdata code{code} gain"],
                         f"code{code}", fixture_path, state)
        cutoffs[code] = trim.f3db(spice.table(filter.folder() / f"code{code}"))
    return cutoffs


def main(fixture_path=filter.FIXTURE):
    cutoffs = {}
    with ThreadPoolExecutor(len(CHAINS)) as pool:
        for found in pool.map(chain, CHAINS, [fixture_path] * len(CHAINS)):
            cutoffs.update(found)
    ordered = [cutoffs[code] for code in range(trim.CODES)]
    for code in (0, trim.MIDSCALE, trim.CODES - 1):
        print(f"f3db_code{code}_mhz = {ordered[code] / 1e6:.5f}")
    for name, value in trim.sweep_metrics(ordered).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    spice.command("trim sweep", main)
