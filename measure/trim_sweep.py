from . import filter, spice, trim
from .trimmed import response

# the -3 dB interpolation needs the 1 kHz reference and the band that every code's cutoff falls in: code 31 at
# fast_hot, 27 C and 3.6 V has its -3 dB point just above 8 MHz, so the band ends at 12 MHz, in 100 kHz steps
SWEEP = "ac lin 121 1k 12.001meg"


def main(fixture_path=filter.FIXTURE):
    ordered, state = [], None
    for code in range(trim.CODES):
        state = response(code, ["save v(lpp) v(lpn)", SWEEP, f"let gain = db({filter.LPF})", f"wrdata code{code} gain"],
                         f"code{code}", fixture_path, state)
        ordered.append(trim.f3db(spice.table(filter.folder() / f"code{code}")))
    for code in (0, trim.MIDSCALE, trim.CODES - 1):
        print(f"f3db_code{code}_mhz = {ordered[code] / 1e6:.5f}")
    for name, value in trim.sweep_metrics(ordered).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    spice.command("trim sweep", main)
