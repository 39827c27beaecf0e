import pytest

from measure import spice, supply
from conftest import CASES


def loaded_stand_in(tmp_path, ohms):
    path = tmp_path / "loaded.sp"
    path.write_text((CASES / "one_pole_fixture.sp").read_text() + f"rquiescent vdd 0 {ohms}\n")
    return path


def test_supply_reads_a_known_load(corner, tmp_path, capsys):
    supply.main(loaded_stand_in(tmp_path, "3.3k"))
    printed = spice.values(capsys.readouterr().out, ["code", "idd_ma"])
    assert printed["code"] == 6
    assert printed["idd_ma"] == pytest.approx(1.0, rel=0.01)


def test_supply_without_a_header_fails(corner, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice.SimulationError):
        supply.main(loaded_stand_in(tmp_path, "3.3k"))
