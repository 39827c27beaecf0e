from . import filter, spice, trim
from .trimmed import response, tester_search

LPF_STOP = 18.4e6
HPF_STOP = 1.15e6
HPF_PASS = (9.2e6, 46e6)


def attenuations(rows):
    """LPF loss at 18.4 MHz below its gain at the first point, and HPF loss at 1.15 MHz below its largest
    gain between 9.2 and 46 MHz. rows are (frequency, LPF dB, HPF dB)."""
    lpf = [(row[0], row[1]) for row in rows]
    hpf = [(row[0], row[2]) for row in rows]
    passband = [gain for frequency, gain in hpf if HPF_PASS[0] <= frequency <= HPF_PASS[1]]
    if not passband:
        raise spice.SimulationError("the response does not reach the HPF passband")
    return lpf[0][1] - trim.gain_at(lpf, LPF_STOP), max(passband) - trim.gain_at(hpf, HPF_STOP)


def main(fixture_path=filter.FIXTURE):
    code, state = tester_search(fixture_path)
    response(code, ["save v(lpp) v(lpn) v(hpp) v(hpn)", "ac dec 40 1k 50meg", f"let lpf = db({filter.LPF})",
                    f"let hpf = db({filter.HPF})", "wrdata response.txt lpf hpf"], "response", fixture_path, state)
    lpf, hpf = attenuations(spice.table(filter.folder() / "response.txt", columns=3))
    print(f"code = {code}")
    print(f"lpf_atten_db = {lpf:.3f}")
    print(f"hpf_atten_db = {hpf:.3f}")


if __name__ == "__main__":
    spice.command("stopband", main)
