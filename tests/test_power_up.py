import pytest

from measure import nodeset, power_up, spice
from conftest import CASES

FIXTURE = CASES / "power_up_fixture.sp"


@pytest.fixture
def stand_in(corner, monkeypatch):
    """The stand-in fixture's supply current as the state probe, and a state that is always accepted."""
    monkeypatch.setenv("SIGNOFF_VOCM", "1.65")
    monkeypatch.setattr(power_up, "state_probes", lambda: ["vsupply#branch"])
    monkeypatch.setattr(nodeset, "refusal", lambda point: None)
    return corner


def test_ramp_control_raises_supply_reference_and_set_pins_together():
    lines = power_up.ramp_control(1e-6, 3.3, 1.65, ["a", "b"], ["@q[ic]"])
    assert "alter @vsupply[pwl] = [ 0 0 1e-06 3.3 ]" in lines
    assert "alter @vreference[pwl] = [ 0 0 1e-06 1.65 ]" in lines
    assert "alter @vtrim4[pwl] = [ 0 0 1e-06 3.3 ]" in lines
    assert not any("vtrim3" in line for line in lines)
    assert f"tran 2e-08 {1e-6 + power_up.HOLD:g} 0 2e-08 uic" in lines
    assert "wrdata collectors.txt v(a) v(b)" in lines


def test_largest_vce_of_a_known_ramp(stand_in, capsys):
    power_up.main("1e-6", FIXTURE)
    out = capsys.readouterr().out
    assert spice.values(out, ["vce_max_v"])["vce_max_v"] == pytest.approx(3.3, abs=0.01)
    assert "largest at xdut.xq2" in out


def test_largest_vce_whatever_the_device_order(stand_in, tmp_path, capsys):
    swapped = tmp_path / "swapped_cells.sp"
    text = (CASES / "power_up_cells.sp").read_text()
    first, second = "xq1 supply reference reference vss npn13G2\n", "xq2 pin vss vss vss npn13G2\n"
    swapped.write_text(text.replace(first + second, second + first))
    fixture = tmp_path / "swapped_fixture.sp"
    fixture.write_text(FIXTURE.read_text().replace("tests/cases/power_up_cells.sp", str(swapped)))
    power_up.main("1e-6", fixture)
    out = capsys.readouterr().out
    assert spice.values(out, ["vce_max_v"])["vce_max_v"] == pytest.approx(3.3, abs=0.01)
    assert "largest at xdut.xq2" in out


def test_a_stalled_filter_fails(stand_in, monkeypatch):
    monkeypatch.setattr(nodeset, "refusal", lambda point: "the ptat core carries 0 A")
    with pytest.raises(spice.SimulationError):
        power_up.main("1e-6", FIXTURE)


def test_missing_reference_or_ramp_fails(stand_in, monkeypatch):
    with pytest.raises(spice.SimulationError):
        power_up.main("0", FIXTURE)
    with pytest.raises(spice.SimulationError):
        power_up.main("fast", FIXTURE)
    monkeypatch.delenv("SIGNOFF_VOCM")
    with pytest.raises(spice.SimulationError):
        power_up.main("1e-6", FIXTURE)


def test_final_state_reads_the_last_row_and_refuses_a_short_file(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text(" 0 1e-9 2e-9\n 1e-6 3e-6 4e-6\n")
    assert power_up.final_state(path, ["@a[ids]", "@b[ic]"]) == {"i(@a[ids])": 3e-6, "i(@b[ic])": 4e-6}
    path.write_text(" 0 1e-9\n 1e-6 3e-6\n")
    with pytest.raises(spice.SimulationError):
        power_up.final_state(path, ["@a[ids]", "@b[ic]"])
