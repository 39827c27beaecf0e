import pytest

from measure import filter
from conftest import CASES

WALK = CASES / "walk_fixture.sp"


def test_walk_holds_the_start_and_moves_only_the_pins_that_change():
    lines = filter.walk_control(16, 17, 3.0)
    assert lines[:5] == ["alter vtrim4 dc = 3", "alter vtrim3 dc = 0", "alter vtrim2 dc = 0", "alter vtrim1 dc = 0",
                         "alter vtrim0 dc = 0"]
    moved = [line for line in lines if "[pwl]" in line]
    assert moved == ["alter @vtrim0[pwl] = [ 0 0 1e-07 0 1.2e-07 3 ]"]


def test_walk_moves_each_pin_its_own_way():
    moved = [line for line in filter.walk_control(16, 15, 3.3) if "[pwl]" in line]
    assert moved[0] == "alter @vtrim4[pwl] = [ 0 3.3 1e-07 3.3 1.2e-07 0 ]"
    assert moved[1:] == [f"alter @vtrim{pin}[pwl] = [ 0 0 1e-07 0 1.2e-07 3.3 ]" for pin in (3, 2, 1, 0)]


def test_walk_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        filter.walk_control(16, 32, 3.3)


@pytest.mark.parametrize("start_code, code", [(16, 17), (17, 16), (16, 5)])
def test_walk_settles_at_the_new_code(corner, start_code, code):
    seed = filter.walk("walk", False, start_code, code, 27, 3.3, "walk", WALK)
    assert f".nodeset v(xdut.level)={36 + code:g}" in seed.read_text().split("\n")


def test_walk_from_a_missing_fixture_gives_no_seed(corner, tmp_path):
    assert filter.walk("walk", False, 16, 17, 27, 3.3, "walk", tmp_path / "none.sp") is None


@pytest.mark.parametrize("together", [False, True])
def test_attempt_gives_the_output_and_the_state_reached(corner, together):
    levels = filter.trim.levels_control(filter.trim.pin_levels(17, 3.3, 17, 3.3, 1.0))
    text, state = filter.attempt("t", levels, ["op", 'echo "level = $&v(xdut.level)"'], 27, 3.3, 17, "a", WALK,
                                 filter.AC_INPUT, False, together)
    assert filter.spice.values(text, ["level"])["level"] == pytest.approx(53)
    assert (state.temp, state.vdd, state.code, state.start) == (27, 3.3, 17, False)
    assert ".nodeset v(xdut.level)=53" in state.nodeset.read_text().split("\n")


@pytest.mark.parametrize("together", [False, True])
def test_attempt_of_a_lost_point_gives_none(corner, together):
    assert filter.attempt("t", [], ["op", 'echo "level = $&v(xdut.level)"'], 27, 3.3, 16, "a", CASES / "lost_fixture.sp",
                          filter.AC_INPUT, False, together) is None


def recorded_starts(monkeypatch, walked):
    """run_at with walk and attempt standing in: the order in which it tries its starts."""
    tried = []

    def walk(title, start, start_code, code, temp, vdd, name, fixture_path=filter.FIXTURE):
        tried.append(("walk", start_code, code))
        return "seed" if walked else None

    def attempt(title, levels, control, temp, vdd, code, label, fixture_path, sources, start, together=False,
                settled=False):
        tried.append(("attempt", label))
        return ("text", filter.State(temp, vdd, code, "reached", start)) if start == "seed" or label.endswith("start1") else None

    monkeypatch.setattr(filter, "walk", walk)
    monkeypatch.setattr(filter, "attempt", attempt)
    monkeypatch.setattr("measure.nodeset.converges_alone", lambda path: True)
    return tried


def test_run_at_walks_first_from_a_state_at_another_code(corner, monkeypatch):
    tried = recorded_starts(monkeypatch, walked=True)
    state = filter.State(27, 3.3, 16, "state16", False)
    found = filter.run_at("t", [], 27, 3.3, 8, "search_code8", WALK, state=state)
    assert tried == [("walk", 16, 8), ("attempt", "search_code8_walked")]
    assert found[1].code == 8


def test_run_at_tries_the_other_starts_where_the_walk_is_lost(corner, monkeypatch):
    tried = recorded_starts(monkeypatch, walked=False)
    state = filter.State(27, 3.3, 16, "state16", False)
    filter.run_at("t", [], 27, 3.3, 8, "search_code8", WALK, state=state)
    assert tried[0] == ("walk", 16, 8)
    assert tried[1] == ("attempt", "search_code8_start0")


def test_run_at_starts_at_the_same_code_without_a_walk(corner, monkeypatch):
    tried = recorded_starts(monkeypatch, walked=True)
    state = filter.State(27, 3.3, 8, "state8", False)
    filter.run_at("t", [], 27, 3.3, 8, "search_code8", WALK, state=state)
    assert tried[0] == ("attempt", "search_code8_start0")
    assert all(step[0] != "walk" for step in tried)


def test_run_at_walks_from_the_nominal_nodeset_only_after_the_starts_that_hold_the_code(corner, monkeypatch):
    tried = recorded_starts(monkeypatch, walked=True)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    state = filter.State(27, 3.3, 16, "state16", False)
    filter.run_at("t", [], 125, 3.3, 8, "response", WALK, state=state)
    assert tried[0] == ("attempt", "response_start0")
    assert ("walk", 16, 8) in tried[1:]


def test_attempt_from_a_settled_walk_runs_the_lines_alone_and_keeps_the_walk_state(corner):
    seed = filter.walk("walk", False, 16, 17, 27, 3.3, "walk", WALK)
    levels = filter.trim.levels_control(filter.trim.pin_levels(17, 3.3, 17, 3.3, 1.0))
    text, state = filter.attempt("t", levels, ["op", 'echo "level = $&v(xdut.level)"'], 27, 3.3, 17, "s", WALK,
                                 filter.AC_INPUT, seed, True, settled=True)
    assert filter.spice.values(text, ["level"])["level"] == pytest.approx(53)
    assert (state.code, state.nodeset, state.start) == (17, seed, seed)
    assert not (corner / "s_op.raw").exists()


def test_attempt_from_a_settled_walk_of_a_lost_point_gives_none(corner):
    assert filter.attempt("t", [], ["op", 'echo "level = $&v(xdut.level)"'], 27, 3.3, 16, "s", CASES / "lost_fixture.sp",
                          filter.AC_INPUT, False, True, settled=True) is None
