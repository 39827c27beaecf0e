import math

import pytest

from measure import spice, thd

CUBIC = """cubic
vtone a 0 sin(0 1 1meg)
bshape b 0 v = v(a) + 0.01 * v(a) * v(a) * v(a)
rload b 0 1k
.control
tran 1n 3u
let shaped = v(b)
linearize shaped
set fourgridsize = 1024
fourier 1meg shaped
.endc
.end
"""


def test_thd_of_a_known_cubic(tmp_path):
    text = spice.run(CUBIC, tmp_path, "cubic")
    expected = 20 * math.log10(0.0025 / 1.0075)
    assert thd.thd_db(text, "shaped") == pytest.approx(expected, abs=0.3)


def test_thd_needs_its_report():
    with pytest.raises(spice.SimulationError):
        thd.thd_db("Fourier analysis for other:\n  No. Harmonics: 10, THD: 1 %", "shaped")
    with pytest.raises(spice.SimulationError):
        thd.thd_db("Fourier analysis for shaped:\n  No. Harmonics: 10, THD: 0 %", "shaped")


def report(first, second):
    deck = CUBIC.replace("rload b 0 1k", "rload b 0 1k\nbsquare c 0 v = v(a) + 0.05 * v(a) * v(a)\nrsquare c 0 1k")
    deck = deck.replace("let shaped = v(b)", "let shaped = v(b)\nlet squared = v(c)").replace("linearize shaped", "linearize shaped squared")
    return deck.replace("fourier 1meg shaped", f"fourier 1meg {first} {second}")


@pytest.mark.parametrize("order", [("shaped", "squared"), ("squared", "shaped")])
def test_harmonics_of_two_vectors_in_either_order(tmp_path, order):
    text = spice.run(report(*order), tmp_path, "harmonics")
    assert thd.harmonic_db(text, "squared", 2) == pytest.approx(20 * math.log10(0.025), abs=0.05)
    assert thd.harmonic_db(text, "shaped", 3) == pytest.approx(20 * math.log10(0.0025 / 1.0075), abs=0.1)


def test_harmonic_needs_its_row():
    header = "Fourier analysis for shaped:\n  No. Harmonics: 10, THD: 1 %\n\n"
    with pytest.raises(spice.SimulationError):
        thd.harmonic_db(header + " 1 1e+06 1 0 1 0\n", "shaped", 2)
    with pytest.raises(spice.SimulationError):
        thd.harmonic_db(header + " 1 1e+06 1 0 1 0\n 2 2e+06 0.01 0 nan-ish 0\n", "shaped", 2)
    with pytest.raises(spice.SimulationError):
        thd.harmonic_db(header + " 1 1e+06 1 0 1 0\n 2 2e+06 0 0 0 0\n", "shaped", 2)
    with pytest.raises(spice.SimulationError):
        thd.harmonic_db(header + " 1 1e+06 1 0 1 0\n 2 2e+06 0.01 0 0.01 0\n", "other", 2)
