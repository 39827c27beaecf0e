import math
import shutil
import subprocess

import pytest

from scripts import model_fit
from tests.test_model import ROOT, ideal_parameters, write


def butterworth_rows(kind, cutoff, gain=2e-5, order=5, per_decade=10):
    rows = []
    for frequency in model_fit.frequencies(1e5, 1e8, per_decade):
        ratio = frequency / cutoff
        magnitude = gain / math.sqrt(1 + ratio ** (2 * order))
        rows.append((frequency, magnitude * ratio ** order if kind == "hpf" else magnitude))
    return rows


def test_frequencies_span_the_sweep():
    points = model_fit.frequencies(1e5, 1e8, 10)
    assert len(points) == 31
    assert points[0] == pytest.approx(1e5)
    assert points[-1] == pytest.approx(1e8)
    assert points[10] == pytest.approx(1e6)
    with pytest.raises(model_fit.FitError):
        model_fit.frequencies(1e8, 1e5, 10)


def test_butterworth_is_3_db_down_at_its_cutoff():
    assert model_fit.butterworth_db("lpf", 1.0) == pytest.approx(-3.0103, abs=1e-4)
    assert model_fit.butterworth_db("hpf", 1.0) == pytest.approx(-3.0103, abs=1e-4)
    assert model_fit.butterworth_db("lpf", 10.0) == pytest.approx(-100.0, abs=1e-3)
    assert model_fit.butterworth_db("hpf", 0.1) == pytest.approx(-100.0, abs=1e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.butterworth_db("bpf", 1.0)


@pytest.mark.parametrize("kind", ["lpf", "hpf"])
@pytest.mark.parametrize("cutoff", [4.6e6, 2.3e6])
def test_fit_returns_a_known_cutoff_and_gain(kind, cutoff):
    fitted, gain_db, deviation = model_fit.fit(kind, butterworth_rows(kind, cutoff))
    assert fitted == pytest.approx(cutoff, rel=1e-6)
    assert gain_db == pytest.approx(20 * math.log10(2e-5), abs=1e-6)
    assert deviation < 1e-6


def test_fit_tells_a_low_pass_from_a_high_pass():
    _, _, deviation = model_fit.fit("hpf", butterworth_rows("lpf", 4.6e6))
    assert deviation > 3


def test_fit_shows_a_wrong_order():
    _, _, deviation = model_fit.fit("lpf", butterworth_rows("lpf", 4.6e6, order=4))
    assert deviation > 0.5


def bumped(rows, changes):
    return [(frequency, gain * 10 ** (changes.get(n, 0) / 20)) for n, (frequency, gain) in enumerate(rows)]


def test_largest_deviation_in_both_orders():
    rows = butterworth_rows("lpf", 4.6e6, per_decade=40)
    first = model_fit.fit("lpf", bumped(rows, {20: 0.3, 40: -0.6}))[2]
    second = model_fit.fit("lpf", bumped(rows, {20: -0.6, 40: 0.3}))[2]
    assert first == pytest.approx(0.6, abs=0.03)
    assert second == pytest.approx(0.6, abs=0.03)


def test_fit_refuses_bad_rows():
    rows = butterworth_rows("lpf", 4.6e6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit("lpf", rows[:5] + [(rows[5][0], 0.0)] + rows[6:])
    with pytest.raises(model_fit.FitError):
        model_fit.fit("lpf", rows[:5] + [(rows[5][0], float("nan"))] + rows[6:])
    with pytest.raises(model_fit.FitError):
        model_fit.fit("lpf", [(1e6, 1.0), (1e7, 1e-6), (1e8, 1e-12)])


def test_parse_takes_exactly_the_printed_names():
    text = "lpf_gain = 1e-5\nhpf_gain = 2e-6\nlpf_dc_gain = 5e-5\n"
    assert model_fit.parse(text, model_fit.GAINS) == {"lpf_gain": 1e-5, "hpf_gain": 2e-6, "lpf_dc_gain": 5e-5}
    for broken in ("lpf_gain = 1e-5\nhpf_gain = 2e-6\n", "lpf_gain = fast\nhpf_gain = 2e-6\nlpf_dc_gain = 5e-5\n",
                   text + "done\n", text.replace("2e-6", "nan")):
        with pytest.raises(model_fit.FitError):
            model_fit.parse(broken, model_fit.GAINS)


def test_a_failed_run_and_missing_inputs_fail(tmp_path):
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not installed")
    with pytest.raises(model_fit.FitError):
        model_fit.response(tmp_path / "absent.txt", 16, 27, 4.6e6, vvp=tmp_path / "absent.vvp")
    with pytest.raises(model_fit.FitError):
        model_fit.main([str(tmp_path / "absent.txt")])
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    with pytest.raises(model_fit.FitError):
        model_fit.main([str(params), "--vvp", str(tmp_path / "absent.vvp")])


def test_fit_of_the_ideal_model(tmp_path, monkeypatch, capsys):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    vvp = tmp_path / "response.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "model/foslogfilter.sv", "model/tb_response.sv"],
                   cwd=ROOT, check=True)
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    monkeypatch.setattr(model_fit, "CODES", (16,))
    monkeypatch.setattr(model_fit, "TEMPERATURES", (27,))
    monkeypatch.setattr(model_fit, "PER_DECADE", 3)
    model_fit.main([str(params), "--vvp", str(vvp), "--record", str(tmp_path / "fit.txt")])
    rows = [line.split() for line in (tmp_path / "fit.txt").read_text().splitlines()[2:]]
    assert [row[:3] for row in rows] == [["lpf", "16", "27"], ["hpf", "16", "27"]]
    for row in rows:
        assert float(row[3]) == pytest.approx(4.6e6, rel=1e-4)
        assert float(row[5]) < 1e-3
    assert capsys.readouterr().out.count("\n") == 4
