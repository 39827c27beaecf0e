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
