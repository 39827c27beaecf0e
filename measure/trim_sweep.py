from concurrent.futures import ThreadPoolExecutor

from . import filter, spice, trim
from .trimmed import response

# the -3 dB interpolation needs the 1 kHz reference and the band that every code's cutoff falls in: code 31 at
# fast_hot, 27 C and 3.6 V has its -3 dB point just above 8 MHz, so the band ends at 12 MHz, in 100 kHz steps
SWEEP = "ac lin 121 1k 12.001meg"

# eight chains of four codes side by side, each passing its state from code to code, one outward from the middle
# code and the others from codes 20, 24, 28, 15, 11, 7 and 3, which walk there from the committed state of
# code 16. At fast_hot and 125 C every operating point needs gmin stepping, even from the state of the code
# before: two chains of sixteen took 70 minutes, and four chains of eight were the last bench of the CI run of
# commit 1bc95a0 to finish, after some 50 minutes
CHAINS = tuple(range(start, start + 4) for start in range(trim.MIDSCALE, trim.CODES, 4)) + \
    tuple(range(start, start - 4, -1) for start in range(trim.MIDSCALE - 1, -1, -4))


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
