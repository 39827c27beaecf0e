import cmath
import math
import os
import sys
from pathlib import Path

from . import spice, trim


def tone(rows, frequency):
    """Amplitude of one tone in uniformly spaced samples that span a whole number of its periods.
    rows are (time, value); the last sample closes the window and is left out."""
    if len(rows) < 8:
        raise spice.SimulationError("too few samples for a tone")
    times = [row[0] for row in rows]
    step = (times[-1] - times[0]) / (len(times) - 1)
    if any(abs((later - earlier) - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise spice.SimulationError("the samples are not evenly spaced")
    cycles = (times[-1] - times[0]) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise spice.SimulationError(f"the window holds {cycles:.4f} periods of {frequency:g} Hz")
    total = sum(row[1] * cmath.exp(-2j * math.pi * frequency * (row[0] - times[0])) for row in rows[:-1])
    return 2 * abs(total) / (len(rows) - 1)


def peak(rows):
    """Frequency of the largest magnitude, refined by a parabola through its neighbours in log frequency."""
    if len(rows) < 3:
        raise spice.SimulationError("too few points for a peak")
    index = max(range(len(rows)), key=lambda each: rows[each][1])
    if index in (0, len(rows) - 1):
        raise spice.SimulationError("the largest magnitude sits at the edge of the sweep")
    (f0, g0), (f1, g1), (f2, g2) = ((rows[each][0], rows[each][1]) for each in (index - 1, index, index + 1))
    x0, x1, x2 = math.log(f0), math.log(f1), math.log(f2)
    bend = (g0 - 2 * g1 + g2)
    shift = 0.0 if bend == 0 else 0.5 * (g0 - g2) / bend * (x2 - x1)
    return math.exp(x1 + shift)


def rising_f3db(rows, reference):
    """First rising crossing of reference less 3 dB, for a high pass."""
    mirrored = [(1 / row[0], row[1]) for row in reversed(rows)]
    return 1 / trim.f3db(mirrored, reference)


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    return Path(path)


def separation():
    rows = spice.table(folder() / "twotone.txt")
    low, high = tone(rows, 460e3), tone(rows, 18.4e6)
    if not high > 0:
        raise spice.SimulationError("no 18.4 MHz tone at the output")
    print(f"lpf_tone_low_mv = {low * 1e3:.5g}")
    print(f"lpf_tone_high_mv = {high * 1e3:.5g}")
    print(f"lpf_separation_db = {20 * math.log10(low / high):.3f}")


def taps():
    rows = spice.table(folder() / "taps.txt", columns=6)
    decibels = [[row[0]] + [20 * math.log10(value) if value > 0 else -400.0 for value in row[1:]] for row in rows]
    hpf = [(row[0], row[1]) for row in decibels]
    band = [index for index, (frequency, _) in enumerate(hpf) if 9.2e6 <= frequency <= 46e6]
    if not band:
        raise spice.SimulationError("the sweep does not reach the HPF passband")
    top = max(band, key=lambda index: hpf[index][1])
    print(f"hpf_f3db_mhz = {rising_f3db(hpf[:top + 1], hpf[top][1]) / 1e6:.4f}")
    for tap in range(1, 5):
        print(f"bpf{tap}_peak_mhz = {peak([(row[0], row[tap + 1]) for row in decibels]) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        {"separation": separation, "taps": taps}[sys.argv[1]]()
    except (spice.SimulationError, KeyError, IndexError) as error:
        sys.exit(f"spectrum: {error!r}")
