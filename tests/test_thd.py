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
