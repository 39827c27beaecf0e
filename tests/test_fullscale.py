import math

import pytest

from measure import fullscale, spice

FREQUENCY = 4.6e6
STEP = 1 / FREQUENCY / 400
LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 2
THERMAL = fullscale.thermal_voltage(27)
SLOPE = fullscale.IDEALITY * THERMAL


def test_temperature_comes_from_the_log():
    assert fullscale.temperature(LOG.replace("27.000000 and", "-40.000000 and")) == -40
    with pytest.raises(spice.SimulationError):
        fullscale.temperature("no analysis\n")
    with pytest.raises(spice.SimulationError):
        fullscale.temperature(LOG + "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")


def test_extremes_of_a_known_diode_swing():
    volts = [0.65, 0.65 + SLOPE * math.log(3), 0.65 - SLOPE * math.log(5)]
    assert fullscale.extremes(fullscale.diode_current(volts, THERMAL)) == pytest.approx((3, 0.2), rel=1e-9)
    with pytest.raises(spice.SimulationError):
        fullscale.extremes([0.0, 1e-6])


def test_worst_error_in_both_orders():
    assert fullscale.worst({"lpf": 0.3, "hpf": -0.6}) == 0.6
    assert fullscale.worst({"lpf": -0.6, "hpf": 0.3}) == 0.6
    assert fullscale.worst({"lpf": 0.6, "hpf": -0.3}) == 0.6


def sweep(gains):
    """ac rows at the trim search's three points: input, then the six taps."""
    return [[frequency, 1.0] + [gain * (frequency / FREQUENCY) for gain in gains] for frequency in (1e3, 2.3e6, FREQUENCY)]


def transient(ratios, periods=9):
    """Fifteen columns after time: the drive, both taps as voltages, four pins and eight diodes.
    ratios scale each tap against the small-signal gains of sweep()."""
    rows = []
    for index in range(400 * periods + 1):
        time = index * STEP
        wave = math.sin(2 * math.pi * FREQUENCY * time)
        drive = 0.1 * wave
        row = [time, drive, ratios[0] * 0.5 * drive, ratios[1] * 0.25 * drive,
               3e-6 + 2.5e-6 * wave, 3e-6 - 2e-6 * wave, 16e-6 + 2e-6 * wave, 16e-6 - 3e-6 * wave]
        for tap, ratio in enumerate(ratios[2:]):
            swing = 0.05 * (tap + 1) * ratio * wave
            row += [0.6 + SLOPE * math.log(1 + swing), 0.6 + SLOPE * math.log(1 - swing)]
        rows.append(row)
    return rows


# small-signal diode voltage per volt of drive for a relative current swing of 0.1 (tap + 1) per volt
GAINS = [0.5, 0.25] + [SLOPE * 0.1 * (tap + 1) / 0.1 for tap in range(4)]


def test_trim_figures_of_known_taps():
    ratios = [0.9, 1.0, 10 ** (0.3 / 20), 10 ** (-0.6 / 20), 1.0, 1.0]
    figures = fullscale.trim_figures(sweep(GAINS), transient(ratios), 27)
    assert figures["lpf_error_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert figures["hpf_error_db"] == pytest.approx(0, abs=0.01)
    assert figures["bpf1_error_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["bpf2_error_db"] == pytest.approx(-0.6, abs=0.01)
    assert figures["tap_error_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert figures["int1_peak_p_ua"] == pytest.approx(144, rel=1e-3)
    assert figures["int1_peak_n_ua"] == pytest.approx(152, rel=1e-3)
    assert figures["lpf_peak_ratio"] == pytest.approx(5.5 / 3, rel=1e-3)
    assert figures["hpf_peak_ratio"] == pytest.approx(19 / 16, rel=1e-3)
    assert figures["bpf4_peak_ratio"] == pytest.approx(1.2, rel=1e-3)
    assert figures["int1_low_ua"] == pytest.approx(104, rel=1e-3)
    assert figures["lpf_floor_ratio"] == pytest.approx(0.5 / 3, rel=1e-3)
    assert figures["hpf_floor_ratio"] == pytest.approx(13 / 16, rel=1e-3)
    assert figures["bpf4_floor_ratio"] == pytest.approx(0.8, rel=1e-3)


def test_trim_figures_refuse_broken_inputs():
    good = transient([1.0] * 6)
    with pytest.raises(spice.SimulationError):
        fullscale.trim_figures(sweep(GAINS)[:2], good, 27)
    with pytest.raises(spice.SimulationError):
        fullscale.trim_figures(sweep(GAINS), transient([1.0] * 6, periods=3), 27)
    with pytest.raises(spice.SimulationError):
        fullscale.trim_figures(sweep(GAINS), transient([0.0] + [1.0] * 5), 27)


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_trim_tone_prints_every_figure(corner, capsys):
    write(corner / "tone_ac.txt", sweep(GAINS))
    write(corner / "tone_tran.txt", transient([1.0] * 6))
    (corner / "run.log").write_text(LOG)
    fullscale.trim_tone()
    printed = spice.values(capsys.readouterr().out, ["tap_error_db", "int1_peak_n_ua", "bpf3_peak_ratio"])
    assert printed["tap_error_db"] == pytest.approx(0, abs=0.01)
    assert printed["int1_peak_n_ua"] == pytest.approx(152, rel=1e-3)


def test_trim_tone_fails_on_a_garbled_file(corner):
    write(corner / "tone_ac.txt", sweep(GAINS))
    (corner / "tone_tran.txt").write_text("0 1 2\n1 2 oops\n")
    (corner / "run.log").write_text(LOG)
    with pytest.raises(spice.SimulationError):
        fullscale.trim_tone()
    (corner / "run.log").unlink()
    write(corner / "tone_tran.txt", transient([1.0] * 6))
    with pytest.raises(spice.SimulationError):
        fullscale.trim_tone()
