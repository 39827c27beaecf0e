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


def last_periods(rows, frequency, periods):
    """The evenly spaced rows that cover the last whole periods of a tone, both ends included."""
    if len(rows) < 2:
        raise spice.SimulationError("too few samples for a tone")
    step = (rows[-1][0] - rows[0][0]) / (len(rows) - 1)
    count = round(periods / frequency / step)
    if not 0 < count < len(rows):
        raise spice.SimulationError(f"the run is shorter than {periods} periods of {frequency:g} Hz")
    return rows[-count - 1:]


def vertex(rows, index):
    """Frequency and gain of the parabola through a point and its neighbours, in log frequency."""
    (f0, g0), (f1, g1), (f2, g2) = ((rows[each][0], rows[each][1]) for each in (index - 1, index, index + 1))
    x1, x2 = math.log(f1), math.log(f2)
    bend = (g0 - 2 * g1 + g2)
    if bend == 0:
        return f1, g1
    shift = 0.5 * (g0 - g2) / bend
    return math.exp(x1 + shift * (x2 - x1)), g1 - 0.25 * (g0 - g2) * shift


def peak(rows):
    """Frequency of the largest magnitude, refined by a parabola through its neighbours in log frequency."""
    if len(rows) < 3:
        raise spice.SimulationError("too few points for a peak")
    index = max(range(len(rows)), key=lambda each: rows[each][1])
    if index in (0, len(rows) - 1):
        raise spice.SimulationError("the largest magnitude sits at the edge of the sweep")
    return vertex(rows, index)[0]


def passband(rows, low, high, reference):
    """Largest gain from low to high and its frequency, and the gain at high, each relative to the gain
    at reference. rows are (frequency, gain in dB); a largest gain at either end is taken as it is."""
    if not rows or rows[0][0] > low * (1 + 1e-9) or rows[-1][0] < high * (1 - 1e-9):
        raise spice.SimulationError(f"the sweep does not span {low:g} to {high:g} Hz")
    ends = [(low, gain_at(rows, low)), (high, gain_at(rows, high))]
    inside = [index for index in range(1, len(rows) - 1) if low < rows[index][0] < high]
    candidates = ends + [vertex(rows, index) for index in inside
                         if rows[index][1] >= max(rows[index - 1][1], rows[index + 1][1])]
    frequency, gain = max(candidates, key=lambda each: each[1])
    level = gain_at(rows, reference)
    return gain - level, frequency, ends[1][1] - level


def gain_at(rows, frequency):
    """trim.gain_at, taking a frequency within a part in 1e9 of either end of the sweep as that end."""
    for row in (rows[0], rows[-1]):
        if abs(row[0] - frequency) <= 1e-9 * frequency:
            return row[1]
    return trim.gain_at(rows, frequency)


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
    rows = last_periods(spice.table(folder() / "twotone.txt"), 460e3, 2)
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
    rise, frequency, end = passband(hpf, 4.6e6, 100e6, 46e6)
    print(f"hpf_peak_db = {rise:.3f}")
    print(f"hpf_peak_mhz = {frequency / 1e6:.4f}")
    print(f"hpf_100mhz_db = {end:.3f}")


if __name__ == "__main__":
    try:
        {"separation": separation, "taps": taps}[sys.argv[1]]()
    except (spice.SimulationError, KeyError, IndexError) as error:
        sys.exit(f"spectrum: {error!r}")
