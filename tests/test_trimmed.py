import math

import pytest

from measure import spice, trimmed
from conftest import CASES

ONE_POLE = CASES / "one_pole_fixture.sp"


def test_search_finds_the_nearest_code(corner, capsys):
    trimmed.main(ONE_POLE)
    printed = spice.values(capsys.readouterr().out, ["code", "lpf_f3db_mhz"])
    assert printed["code"] == 6
    assert printed["lpf_f3db_mhz"] == pytest.approx(5.52 * 42 / 50, rel=0.005)


def test_missing_header_fails(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice.SimulationError):
        trimmed.main(ONE_POLE)


def test_missing_fixture_fails(corner, tmp_path):
    with pytest.raises(spice.SimulationError):
        trimmed.main(tmp_path / "none.sp")


def test_sweep_of_the_one_pole_stand_in(corner, capsys):
    from measure import trim_sweep
    trim_sweep.main(ONE_POLE)
    printed = spice.values(capsys.readouterr().out, ["monotonic", "step_max_pct", "span_down_pct", "span_up_pct", "f3db_code16_mhz"])
    assert printed["monotonic"] == 1
    assert printed["step_max_pct"] == pytest.approx(100 / 36, rel=0.01)
    assert printed["span_down_pct"] == pytest.approx(100 * 16 / 52, rel=0.01)
    assert printed["f3db_code16_mhz"] == pytest.approx(5.52 * 52 / 50 * 0.99763, rel=0.003)


def test_sweep_fails_when_a_chain_fails(corner, tmp_path):
    from measure import trim_sweep
    with pytest.raises(spice.SimulationError):
        trim_sweep.main(tmp_path / "none.sp")


def test_stopband_of_the_one_pole_stand_in(corner, capsys):
    from measure import stopband
    stopband.main(ONE_POLE)
    printed = spice.values(capsys.readouterr().out, ["code", "lpf_atten_db", "hpf_atten_db"])
    cutoff = 5.52e6 * 42 / 50
    assert printed["code"] == 6
    assert printed["lpf_atten_db"] == pytest.approx(10 * math.log10(1 + (18.4e6 / cutoff) ** 2), abs=0.05)
    assert printed["hpf_atten_db"] == pytest.approx(10 * math.log10(1 + (cutoff / 1.15e6) ** 2), abs=0.1)


def test_stopband_picks_the_passband_maximum():
    from measure import stopband
    rows = [(1e3, 0.0, -60.0), (1.15e6, -1.0, -20.0), (18.4e6, -50.0, -1.0), (30e6, -60.0, 2.0), (50e6, -70.0, -3.0)]
    assert stopband.attenuations(rows) == pytest.approx((50.0, 22.0))
    rows[3], rows[2] = (30e6, -60.0, -1.0), (18.4e6, -50.0, 2.0)
    assert stopband.attenuations(rows)[1] == pytest.approx(22.0)


def test_sweep_chains_hold_every_code_once_each_walking_from_its_first():
    from measure import trim_sweep
    codes = [code for chain in trim_sweep.CHAINS for code in chain]
    assert sorted(codes) == list(range(32))
    assert all(abs(chain[1] - chain[0]) == 1 for chain in trim_sweep.CHAINS)
