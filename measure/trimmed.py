import sys

from . import filter, spice, trim


def tester_search(fixture_path=filter.FIXTURE):
    """The tester's search at 27 C and 3.3 V, one operating point a run, each from the nodeset of that condition."""

    def drop_at(code):
        control = trim.drop_control(filter.LPF, code, trim.SEARCH_VDD)
        text = filter.run_at(f"trim search, code {code}", control, trim.SEARCH_TEMP, trim.SEARCH_VDD,
                             f"search_code{code}", fixture_path)
        return spice.values(text, ["drop"])["drop"]

    code, drops = trim.search(drop_at)
    for tried, drop in sorted(drops.items()):
        print(f"search_drop_code{tried}_db = {drop:.4f}")
    return code


def response(code, control, name, fixture_path=filter.FIXTURE):
    """The caller's lines at the corner's own supply and temperature (the row's, under an at), with one code."""
    vdd, temp = filter.corner()
    lines = [f"let trial = {code}", *trim.pins_control("trial", vdd), *control]
    filter.run_at(f"{name}, code {code}", lines, temp, vdd, name, fixture_path)


def main(fixture_path=filter.FIXTURE):
    code = tester_search(fixture_path)
    response(code, ["save v(lpp) v(lpn)", "ac dec 40 1k 40meg", f"let gain = db({filter.LPF})", "wrdata response.txt gain"],
             "response", fixture_path)
    rows = spice.table(filter.folder() / "response.txt")
    print(f"code = {code}")
    print(f"lpf_peaking_db = {max(row[1] for row in rows) - rows[0][1]:.4f}")
    print(f"lpf_f3db_mhz = {trim.f3db(rows) / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except spice.SimulationError as error:
        sys.exit(f"trimmed: {error}")
