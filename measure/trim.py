import math

from .spice import SimulationError

CODES = 32
MIDSCALE = 16
TRIM_FREQUENCY = 4.6e6
TARGET_DB = -3.0
SEARCH_VDD = 3.3
SEARCH_TEMP = 27
PINS = ("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0")


def code_bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"no trim code {code}")
    return [(int(code) >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def pins_control(vector, high):
    """Control lines that drive the trim pins with the code held in a vector."""
    lines = [f"let trim_rest = {vector}"]
    for pin, weight in zip(PINS, (16, 8, 4, 2, 1)):
        lines += [f"let trim_bit = floor(trim_rest / {weight})",
                  f"let trim_rest = trim_rest - {weight} * trim_bit",
                  f"let trim_level = trim_bit * {high}",
                  f"alter {pin} dc = $&trim_level"]
    return lines


def search_control(output):
    """Successive approximation on the trim pins at the trim frequency, then the nearer of the two codes
    around the target. The code is kept in a shell variable because each ac run opens a new plot."""
    drop = [f"ac lin 3 1k {TRIM_FREQUENCY:g}",  # ngspice gives a lone point for lin 2
            f"let response = db({output})",
            "let drop = response[2] - response[0]"]
    lines = ["save v(lpp) v(lpn) v(hpp) v(hpn)", f"alter vsupply dc = {SEARCH_VDD}", f"option temp = {SEARCH_TEMP}",
             "set trim_code = 0", "set trim_weight = 16", "repeat 5",
             "let trial = $trim_code + $trim_weight", 'set trim_trial = "$&trial"',
             *pins_control("trial", SEARCH_VDD), *drop,
             'echo "search code $trim_trial drop $&drop"',
             f"if drop < {TARGET_DB}", "set trim_code = $trim_trial", "end",
             "let half = $trim_weight / 2", 'set trim_weight = "$&half"', "destroy all", "end"]
    for name in ("low", "high"):
        offset = 0 if name == "low" else 1
        lines += [f"let trial = min($trim_code + {offset}, {CODES - 1})", f'set trim_{name} = "$&trial"',
                  *pins_control("trial", SEARCH_VDD), *drop, f'set drop_{name} = "$&drop"', "destroy all"]
    lines += ['echo "search_low = $trim_low"', 'echo "search_low_drop = $drop_low"',
              'echo "search_high = $trim_high"', 'echo "search_high_drop = $drop_high"']
    return lines


def closest(low_code, low_drop, high_code, high_drop):
    """The code whose drop at the trim frequency sits nearer the target; the lower one on a tie."""
    if abs(high_drop - TARGET_DB) < abs(low_drop - TARGET_DB):
        return int(high_code)
    return int(low_code)


def f3db(rows, reference=None):
    """First falling crossing of the reference gain less 3 dB, interpolated in log frequency.
    rows are (frequency, gain in dB); the reference defaults to the first row's gain."""
    if len(rows) < 2:
        raise SimulationError("a response needs at least two points")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise SimulationError("the response's frequencies do not rise")
    reference = rows[0][1] if reference is None else reference
    level = reference + TARGET_DB
    if rows[0][1] < level:
        raise SimulationError("the response starts below its -3 dB level")
    for (f1, g1), (f2, g2) in zip(((row[0], row[1]) for row in rows), ((row[0], row[1]) for row in rows[1:])):
        if g1 >= level > g2:
            share = (g1 - level) / (g1 - g2)
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise SimulationError("the response never falls 3 dB")


def gain_at(rows, frequency):
    """Gain in dB at one frequency, interpolated in log frequency."""
    for (f1, g1), (f2, g2) in zip(((row[0], row[1]) for row in rows), ((row[0], row[1]) for row in rows[1:])):
        if f1 <= frequency <= f2:
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return g1 + share * (g2 - g1)
    raise SimulationError(f"{frequency:g} Hz lies outside the response")


def sweep_metrics(cutoffs):
    """Monotonicity, largest step and span of the -3 dB points of codes 0 to 31."""
    if len(cutoffs) != CODES or any(not value > 0 for value in cutoffs):
        raise SimulationError(f"a trim sweep needs {CODES} positive cutoffs")
    steps = [(upper - lower) / lower * 100 for lower, upper in zip(cutoffs, cutoffs[1:])]
    middle = cutoffs[MIDSCALE]
    return {"monotonic": int(all(step > 0 for step in steps)),
            "step_max_pct": max(abs(step) for step in steps),
            "span_down_pct": (middle - cutoffs[0]) / middle * 100,
            "span_up_pct": (cutoffs[-1] - middle) / middle * 100}
