import sys

from . import filter, spice, trim

# a search takes about two minutes on a loaded machine; one that has lost its operating point runs for hours
SEARCH_MINUTES = 5


def search_and_measure(control_after, fixture_path=filter.FIXTURE, title="trim search"):
    """The tester's search at 27 C and 3.3 V, then the caller's lines at the same die, in one run."""
    vdd, temp = filter.corner()
    control = trim.search_control(filter.LPF) + [
        "let low_gap = abs($drop_low + 3)", "let high_gap = abs($drop_high + 3)",
        "if high_gap < low_gap", "set trim_final = $trim_high", "else", "set trim_final = $trim_low", "end",
        'echo "code = $trim_final"',
        f"option temp = {temp}", f"alter vsupply dc = {vdd}",
        "let trial = $trim_final", *trim.pins_control("trial", vdd), *control_after]
    text = spice.run(filter.deck(title, control, fixture_path=fixture_path), filter.folder(), "search", minutes=SEARCH_MINUTES)
    found = spice.values(text, ["search_low", "search_low_drop", "search_high", "search_high_drop", "code"])
    expected = trim.closest(found["search_low"], found["search_low_drop"], found["search_high"], found["search_high_drop"])
    if expected != found["code"]:
        raise spice.SimulationError(f"the search kept code {found['code']:g}, but code {expected} sits nearer -3 dB")
    return int(found["code"])


def main(fixture_path=filter.FIXTURE):
    code = search_and_measure(["ac dec 40 1k 40meg", f"let gain = db({filter.LPF})", "wrdata response.txt gain"],
                              fixture_path)
    rows = spice.table(filter.folder() / "response.txt")
    print(f"code = {code}")
    print(f"lpf_f3db_mhz = {trim.f3db(rows) / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except spice.SimulationError as error:
        sys.exit(f"trimmed: {error}")
