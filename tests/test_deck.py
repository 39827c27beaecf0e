import pytest

from measure import deck, spice
from conftest import CASES

ONE_POLE = CASES / "one_pole_fixture.sp"
DECK = CASES / "one_pole_deck.sp"


def test_parts_split_a_deck():
    title, sources, control = deck.parts(DECK)
    assert title.startswith("gain of the one-pole stand-in")
    assert sources == ["vinp sp 0 dc {vicm} ac 0.5", "vinn sn 0 dc {vicm} ac 0.5 180"]
    assert control[0] == "ac lin 3 1k 5.7408meg" and control[-1] == "wrdata drop.txt gain"
    assert not any(line.startswith("optran") for line in control)


def test_a_missing_or_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        deck.parts(tmp_path / "none.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(DECK.read_text().replace(".endc\n", ""))
    with pytest.raises(spice.SimulationError):
        deck.parts(garbled)
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(DECK.read_text().replace(".include filter_fixture.sp", "* no fixture"))
    with pytest.raises(spice.SimulationError):
        deck.parts(swapped)


def test_figures_keep_only_name_number_lines():
    text = "dc_gain = 9.6e-01\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nx = 2 at= 3\ny =  -4\n"
    assert deck.figures(text) == ["dc_gain = 9.6e-01", "y = -4"]


def test_the_one_pole_deck_gives_its_known_answer(corner, capsys):
    deck.main(str(DECK), fixture_path=ONE_POLE)
    printed = spice.values(capsys.readouterr().out, ["dc_gain", "pole_drop_db"])
    assert printed["dc_gain"] == pytest.approx(50 / 52, rel=0.002)
    assert printed["pole_drop_db"] == pytest.approx(3.0103, abs=0.02)
    assert "dc_gain" in (corner / "run.log").read_text()


def test_a_failing_post_fails_the_bench(corner):
    with pytest.raises(spice.SimulationError):
        deck.main(str(DECK), "measure.spectrum", "nosuch", fixture_path=ONE_POLE)
