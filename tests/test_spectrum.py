import math

import pytest

from measure import spectrum, spice


def samples(tones, stop=2 / 460e3, points=4001):
    step = stop / (points - 1)
    return [(n * step, sum(a * math.sin(2 * math.pi * f * n * step + 0.3) for f, a in tones)) for n in range(points)]


def test_tone_amplitudes_of_a_known_pair():
    rows = samples([(460e3, 0.05), (18.4e6, 0.0005)])
    assert spectrum.tone(rows, 460e3) == pytest.approx(0.05, rel=1e-3)
    assert spectrum.tone(rows, 18.4e6) == pytest.approx(0.0005, rel=1e-2)


def test_tone_refuses_a_broken_window():
    rows = samples([(460e3, 0.05)])
    with pytest.raises(spice.SimulationError):
        spectrum.tone(rows[:-300], 460e3)
    uneven = rows[:10] + rows[11:]
    with pytest.raises(spice.SimulationError):
        spectrum.tone(uneven, 460e3)


def resonance(centre):
    frequencies = [1e5 * 10 ** (n / 40) for n in range(120)]
    return [(f, -10 * math.log10(1 + (4 * (f / centre - centre / f)) ** 2)) for f in frequencies]


def test_peak_of_a_resonance_both_sides():
    assert spectrum.peak(resonance(4.6e6)) == pytest.approx(4.6e6, rel=0.01)
    assert spectrum.peak(resonance(2.0e6)) == pytest.approx(2.0e6, rel=0.01)


def test_peak_refuses_an_edge_maximum():
    with pytest.raises(spice.SimulationError):
        spectrum.peak([(1e5, 0.0), (2e5, -1.0), (3e5, -2.0)])


def test_rising_f3db_of_a_first_order_high_pass():
    frequencies = [1e4 * 10 ** (n / 40) for n in range(200)]
    rows = [(f, -10 * math.log10(1 + (4.6e6 / f) ** 2)) for f in frequencies]
    assert spectrum.rising_f3db(rows, 0.0) == pytest.approx(4.6e6 / math.sqrt(10 ** 0.3 - 1), rel=0.002)


def test_last_periods_drops_the_settling():
    settled = samples([(460e3, 0.05)])
    step = settled[1][0]
    rows = [(n * step, 1.0) for n in range(3000)] + [(3000 * step + time, value) for time, value in settled]
    window = spectrum.last_periods(rows, 460e3, 2)
    assert len(window) == 4001
    assert spectrum.tone(window, 460e3) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        spectrum.last_periods(settled, 460e3, 3)


def test_separation_reads_the_settled_window(corner, capsys):
    settled = samples([(460e3, 0.05), (18.4e6, 0.0005)])
    step = settled[1][0]
    rows = [(n * step, 0.3) for n in range(600)] + [(600 * step + time, value) for time, value in settled]
    (corner / "twotone.txt").write_text("".join(f"{time:.12e} {value:.12e}\n" for time, value in rows))
    spectrum.separation()
    assert spice.values(capsys.readouterr().out, ["lpf_separation_db"])["lpf_separation_db"] == pytest.approx(40, abs=0.1)


def bump(frequencies):
    return [(f, 3.5 - 8 * math.log10(f / 9e6) ** 2) for f in frequencies]


def test_passband_of_a_known_bump():
    frequencies = [1e5 * 10 ** (n / 40) for n in range(121)]
    rise, frequency, end = spectrum.passband(bump(frequencies), 4.6e6, 100e6, 46e6)
    at_46 = 3.5 - 8 * math.log10(46 / 9) ** 2
    assert rise == pytest.approx(3.5 - at_46, abs=0.01)
    assert frequency == pytest.approx(9e6, rel=0.01)
    assert end == pytest.approx(3.5 - 8 * math.log10(100 / 9) ** 2 - at_46, abs=0.01)


def test_passband_takes_a_rising_edge_and_needs_its_span():
    frequencies = [1e5 * 10 ** (n / 40) for n in range(121)]
    rising = [(f, math.log10(f)) for f in frequencies]
    rise, frequency, end = spectrum.passband(rising, 4.6e6, 100e6, 46e6)
    assert frequency == pytest.approx(100e6)
    assert rise == pytest.approx(end) == pytest.approx(math.log10(100 / 46), abs=1e-3)
    with pytest.raises(spice.SimulationError):
        spectrum.passband(bump(frequencies[:109]), 4.6e6, 100e6, 46e6)
