import math
import re
import sys

from . import spectrum, spice, thd, trim

# nf of the npn13G2 card at tnom; its tnf of 1.5e-4 per K is left out, which moves a peak
# ratio of ten by about -2% at -40 C and +3% at 125 C
IDEALITY = 1.018
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the hpf pins carry an eighth of each half of the integrator 1 input current
REPLICA = 8

TRIM_PERIODS = 4
TAPS = ("lpf", "hpf", "bpf1", "bpf2", "bpf3", "bpf4")
TRAN_COLUMNS = ("input", "lpf", "hpf", "lpp_pin", "lpn_pin", "hpp_pin", "hpn_pin",
                "in2p", "in2n", "in3p", "in3n", "in4p", "in4n", "in5p", "in5n")


def read(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path.name} was not written")
    return path.read_text()


def temperature(text):
    """The temperature that ngspice reports for its analyses, in C; every analysis must agree."""
    found = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({spice.NUMBER})", text)}
    if len(found) != 1:
        raise spice.SimulationError(f"the log reports {len(found)} analysis temperatures")
    return found.pop()


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def diode_current(volts, thermal):
    """Current of a diode over its quiescent value, the first sample taken as quiescent."""
    return [math.exp((volt - volts[0]) / (IDEALITY * thermal)) for volt in volts]


def extremes(values):
    """Largest and smallest sample over the first, which is the operating point."""
    if not values[0] > 0:
        raise spice.SimulationError(f"a quiescent value of {values[0]:g}")
    return max(values) / values[0], min(values) / values[0]


def error_db(transient, small):
    if not (transient > 0 and small > 0):
        raise spice.SimulationError("a tap has no tone")
    return 20 * math.log10(transient / small)


def worst(errors):
    """Largest magnitude of the errors."""
    if not errors:
        raise spice.SimulationError("no taps to compare")
    return max(abs(value) for value in errors.values())


def ac_row(rows, frequency):
    hits = [row for row in rows if abs(row[0] - frequency) <= 1e-6 * frequency]
    if len(hits) != 1:
        raise spice.SimulationError(f"the ac sweep has {len(hits)} points at {frequency:g} Hz")
    return dict(zip(("input",) + TAPS, hits[0][1:]))


def trim_figures(ac_rows, tran_rows, celsius):
    """Tap gains of the full-scale transient against .ac at the trim frequency, integrator 1's peak
    and lowest input current, and the largest and smallest current over quiescent of every tap."""
    frequency = trim.TRIM_FREQUENCY
    thermal = thermal_voltage(celsius)
    small = ac_row(ac_rows, frequency)
    waves = {name: [row[index + 1] for row in tran_rows] for index, name in enumerate(TRAN_COLUMNS)}
    times = [row[0] for row in tran_rows]
    for stage in range(2, 6):
        for half in "pn":
            waves[f"bpf{stage - 1}{half}"] = diode_current(waves[f"in{stage}{half}"], thermal)
    for tap in TAPS[2:]:
        waves[tap] = [plus - minus for plus, minus in zip(waves[tap + "p"], waves[tap + "n"])]
        small[tap] /= IDEALITY * thermal

    def amplitude(name):
        return spectrum.tone(spectrum.last_periods(list(zip(times, waves[name])), frequency, TRIM_PERIODS), frequency)

    drive = amplitude("input")
    figures = {f"{tap}_error_db": error_db(amplitude(tap) / drive, small[tap] / small["input"]) for tap in TAPS}
    figures["tap_error_db"] = worst(figures)
    for half in "pn":
        figures[f"int1_peak_{half}_ua"] = REPLICA * max(waves[f"hp{half}_pin"]) * 1e6
    figures["int1_low_ua"] = REPLICA * min(min(waves[f"hp{half}_pin"]) for half in "pn") * 1e6
    for tap in TAPS:
        names = [f"{tap[:2]}{half}_pin" for half in "pn"] if tap in ("lpf", "hpf") else [tap + half for half in "pn"]
        ratios = [extremes(waves[name]) for name in names]
        figures[f"{tap}_peak_ratio"] = max(high for high, _ in ratios)
        figures[f"{tap}_floor_ratio"] = min(low for _, low in ratios)
    return figures


def trim_tone():
    folder = spectrum.folder()
    ac_rows = spice.table(folder / "tone_ac.txt", columns=len(TAPS) + 2)
    tran_rows = spice.table(folder / "tone_tran.txt", columns=len(TRAN_COLUMNS) + 1)
    celsius = temperature(read(folder / "run.log"))
    for name, value in trim_figures(ac_rows, tran_rows, celsius).items():
        print(f"{name} = {value:.5g}")


def mismatch():
    text = read(spectrum.folder() / "run.log")
    print(f"lpf_hd2_db = {thd.harmonic_db(text, 'lpfdiff', 2):.3f}")
    print(f"lpf_thd_db = {thd.thd_db(text, 'lpfdiff'):.3f}")


if __name__ == "__main__":
    try:
        {"trim": trim_tone, "mismatch": mismatch}[sys.argv[1]]()
    except (spice.SimulationError, KeyError, IndexError) as error:
        sys.exit(f"fullscale: {error!r}")
