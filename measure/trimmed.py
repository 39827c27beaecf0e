from . import filter, spice, trim


def tester_search(fixture_path=filter.FIXTURE):
    """The tester's search at 27 C and 3.3 V, one operating point a run. Returns the code and the last state."""
    state = [None]

    def drop_at(code):
        text, state[0] = filter.run_at(f"trim search, code {code}", trim.drop_control(filter.LPF), trim.SEARCH_TEMP,
                                       trim.SEARCH_VDD, code, f"search_code{code}", fixture_path, state=state[0])
        return spice.values(text, ["drop"])["drop"]

    code, drops = trim.search(drop_at)
    for tried, drop in sorted(drops.items()):
        print(f"search_drop_code{tried}_db = {drop:.4f}")
    return code, state[0]


def response(code, control, name, fixture_path=filter.FIXTURE, state=None):
    """The caller's lines at the corner's own supply and temperature (the row's, under an at), with one code.
    Returns the state reached."""
    vdd, temp = filter.corner()
    return filter.run_at(f"{name}, code {code}", control, temp, vdd, code, name, fixture_path, state=state)[1]


def main(fixture_path=filter.FIXTURE):
    code, state = tester_search(fixture_path)
    response(code, ["save v(lpp) v(lpn)", "ac dec 40 1k 40meg", f"let gain = db({filter.LPF})", "wrdata response.txt gain"],
             "response", fixture_path, state)
    rows = spice.table(filter.folder() / "response.txt")
    print(f"code = {code}")
    print(f"lpf_peaking_db = {max(row[1] for row in rows) - rows[0][1]:.4f}")
    print(f"lpf_f3db_mhz = {trim.f3db(rows) / 1e6:.5f}")


if __name__ == "__main__":
    spice.command("trimmed", main)
