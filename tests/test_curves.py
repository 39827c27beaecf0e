import pytest

from measure import curves, spice
from conftest import CASES

ONE_POLE = CASES / "one_pole_fixture.sp"


def test_response_of_the_one_pole_stand_in(corner, capsys):
    curves.response(ONE_POLE)
    names = [f"lpf_f3db_code{code}_mhz" for code in curves.CODES]
    printed = spice.values(capsys.readouterr().out, names)
    for code, name in zip(curves.CODES, names):
        assert printed[name] == pytest.approx(5.52 * (36 + code) / 50 * 0.99763, rel=0.003)
    rows = spice.table(corner / "response_code31.txt", columns=3)
    assert rows[0][0] == pytest.approx(10e3) and rows[-1][0] == pytest.approx(100e6)
    assert rows[-1][2] > rows[0][2]


def test_distortion_needs_its_input_level(corner, monkeypatch):
    with pytest.raises(spice.SimulationError):
        curves.distortion(ONE_POLE)
    monkeypatch.setenv("SIGNOFF_INPUT_MVPP", "200mV")
    with pytest.raises(spice.SimulationError):
        curves.distortion(ONE_POLE)
    monkeypatch.setenv("SIGNOFF_INPUT_MVPP", "-200")
    with pytest.raises(spice.SimulationError):
        curves.distortion(ONE_POLE)
