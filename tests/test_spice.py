import pytest

from measure import spice


def test_values_reads_the_last_printed_figure():
    text = "x = 1\nsomething\nx = 2.5e-3\ny = -4\n"
    assert spice.values(text, ["x", "y"]) == {"x": 2.5e-3, "y": -4.0}


def test_values_fail_when_missing_or_garbled():
    with pytest.raises(spice.SimulationError):
        spice.values("x = 1\n", ["y"])
    with pytest.raises(spice.SimulationError):
        spice.values("y = nan-ish\n", ["y"])


def test_table_reads_rows_and_refuses_garbage(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text(" 1e3  -0.1\n 2e3 -0.2\n")
    assert spice.table(path) == [[1e3, -0.1], [2e3, -0.2]]
    path.write_text(" 1e3  -0.1\n 2e3 oops\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path)
    path.write_text(" 1e3  -0.1\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "none.txt")


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "broken\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_header_takes_a_temperature_and_supply(corner):
    text = spice.header_text(-40, 3.0)
    assert ".temp -40\n" in text and ".param vdd=3\n" in text
    assert ".temp 27" not in text and "vdd=3.3" not in text
    assert '.include "' in text


def test_header_without_a_temperature_line_fails(corner, tmp_path, monkeypatch):
    header = tmp_path / "plain.spice"
    header.write_text(".param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spice.SimulationError):
        spice.header_text(125, 3.6)
    assert spice.header_text().startswith(f'.include "{header}"')


def test_run_or_lost_gives_none_only_for_a_lost_operating_point(tmp_path):
    from conftest import CASES
    lost = (CASES / "lost_operating_point.sp").read_text()
    assert spice.run_or_lost(lost, tmp_path, "lost") is None
    found = lost.replace(".option itl1=2 gminsteps=0 srcsteps=0\n", "").replace("optran 0 0 0 0 0 0", "optran 1 1 1 0 0 0")
    assert spice.values(spice.run_or_lost(found, tmp_path, "found"), ["v(b)"])["v(b)"] > 1
    broken = "broken\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run_or_lost(broken, tmp_path, "broken")


def test_lost_names_both_of_ngspice_s_messages():
    assert spice.LOST.search("Error: The operating point could not be simulated successfully.")
    assert spice.LOST.search("doAnalyses: Too many iterations without convergence")
    assert not spice.LOST.search("Error: no such vector lpfdiff")
