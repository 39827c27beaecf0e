import math

import pytest

from measure import spice, trim


def first_order(cutoff, points=40):
    frequencies = [1e3 * 10 ** (decade / points) for decade in range(0, 5 * points)]
    return [(f, -10 * math.log10(1 + (f / cutoff) ** 2)) for f in frequencies]


def test_f3db_of_a_known_pole():
    exact = math.sqrt(10 ** 0.3 - 1)
    assert trim.f3db(first_order(4.6e6)) == pytest.approx(4.6e6 * exact, rel=0.001)
    assert trim.f3db(first_order(2.3e6)) == pytest.approx(2.3e6 * exact, rel=0.001)


def test_f3db_uses_the_given_reference():
    rows = [(f, gain + 6) for f, gain in first_order(4.6e6)]
    assert trim.f3db(rows, reference=6) == pytest.approx(4.6e6 * math.sqrt(10 ** 0.3 - 1), rel=0.001)


def test_f3db_rejects_a_rising_response_and_garbage():
    rising = [(f, -gain) for f, gain in first_order(4.6e6)]
    with pytest.raises(spice.SimulationError):
        trim.f3db(rising)
    with pytest.raises(spice.SimulationError):
        trim.f3db([(1e3, 0.0)])
    with pytest.raises(spice.SimulationError):
        trim.f3db([(2e3, 0.0), (1e3, -10.0)])


def test_gain_at_interpolates():
    rows = first_order(4.6e6)
    assert trim.gain_at(rows, 4.6e6) == pytest.approx(-3.0103, abs=0.01)
    with pytest.raises(spice.SimulationError):
        trim.gain_at(rows, 1e12)


def test_closest_in_both_orders():
    assert trim.closest(5, -3.08, 6, -2.97) == 6
    assert trim.closest(5, -2.97, 6, -3.08) == 5
    assert trim.closest(5, -3.05, 6, -2.95) == 5


def test_code_bits():
    assert trim.code_bits(22) == [1, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        trim.code_bits(32)


def ideal_sweep():
    return [4.6e6 * (36 + code) / 50 for code in range(32)]


def test_sweep_metrics_of_the_ideal_dac():
    figures = trim.sweep_metrics(ideal_sweep())
    assert figures["monotonic"] == 1
    assert figures["step_max_pct"] == pytest.approx(100 / 36, rel=1e-6)
    assert figures["span_down_pct"] == pytest.approx(100 * 16 / 52, rel=1e-6)
    assert figures["span_up_pct"] == pytest.approx(100 * 15 / 52, rel=1e-6)


def test_sweep_metrics_catch_a_reversed_step_in_either_place():
    for code in (3, 27):
        cutoffs = ideal_sweep()
        cutoffs[code], cutoffs[code + 1] = cutoffs[code + 1], cutoffs[code]
        figures = trim.sweep_metrics(cutoffs)
        assert figures["monotonic"] == 0


def test_sweep_metrics_find_the_largest_step_wherever_it_is():
    for code in (2, 29):
        cutoffs = ideal_sweep()
        cutoffs[code + 1:] = [value * 1.05 for value in cutoffs[code + 1:]]
        assert trim.sweep_metrics(cutoffs)["step_max_pct"] > 5


def test_sweep_metrics_refuse_short_or_empty_sweeps():
    with pytest.raises(spice.SimulationError):
        trim.sweep_metrics(ideal_sweep()[:31])
    with pytest.raises(spice.SimulationError):
        trim.sweep_metrics([0.0] * 32)


def one_pole_drops(cutoff_code_16, asked):
    """Drops at 4.6 MHz of a one-pole stand-in whose cutoff goes as (36 + code)."""

    def drop_at(code):
        asked.append(code)
        cutoff = cutoff_code_16 * (36 + code) / 52
        return -10 * math.log10(1 + (trim.TRIM_FREQUENCY / cutoff) ** 2)

    return drop_at


def test_search_finds_the_code_nearest_minus_3_db():
    asked = []
    code, drops = trim.search(one_pole_drops(4.6e6 * 52 / 41.3, asked))
    assert code == 5
    assert len(asked) == len(set(asked)) == len(drops)
    assert asked[:5] == [16, 8, 4, 6, 5]


def test_search_takes_the_next_code_when_it_is_nearer():
    code, _ = trim.search(one_pole_drops(4.6e6 * 52 / 41.8, []))
    assert code == 6


def test_search_ends_at_the_range():
    assert trim.search(one_pole_drops(1e6, []))[0] == trim.CODES - 1
    assert trim.search(one_pole_drops(1e9, []))[0] == 0


def test_pin_levels_walk_from_one_code_to_another():
    assert trim.pin_levels(16, 3.3, 16, 3.3, 1.0) == [(pin, level) for pin, level in zip(trim.PINS, (3.3, 0, 0, 0, 0))]
    halfway = dict(trim.pin_levels(16, 3.3, 8, 3.0, 0.5))
    assert halfway["vtrim4"] == pytest.approx(1.65)
    assert halfway["vtrim3"] == pytest.approx(1.5)
    assert halfway["vtrim0"] == 0
    with pytest.raises(ValueError):
        trim.pin_levels(16, 3.3, 32, 3.3, 1.0)
