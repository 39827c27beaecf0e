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


def pin_levels(start_code, start_high, code, high, share):
    """Trim pin levels a share of the way from one code and high level to another, as analog levels."""
    return [(pin, first * start_high + share * (last * high - first * start_high))
            for pin, first, last in zip(PINS, code_bits(start_code), code_bits(code))]


def levels_control(levels):
    return [f"alter {pin} dc = {level:.6g}" for pin, level in levels]


def drop_control(output):
    """Control lines that print the drop of the output at the trim frequency below 1 kHz."""
    return ["save v(lpp) v(lpn) v(hpp) v(hpn)", f"ac lin 3 1k {TRIM_FREQUENCY:g}",  # ngspice gives a lone point for lin 2
            f"let response = db({output})", "let drop = response[2] - response[0]", 'echo "drop = $&drop"']


def search(drop_at):
    """The tester's successive approximation on the trim pins, MSB first: keep each bit whose code still lies
    more than 3 dB down at the trim frequency, then take the nearer of that code and the next one to -3 dB.
    drop_at(code) gives the drop in dB; each code is asked for once. Returns the code and the drops seen."""
    drops = {}

    def drop(code):
        if code not in drops:
            drops[code] = drop_at(code)
        return drops[code]

    code = 0
    for weight in (16, 8, 4, 2, 1):
        if drop(code + weight) < TARGET_DB:
            code += weight
    high = min(code + 1, CODES - 1)
    return closest(code, drop(code), high, drop(high)), drops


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
