import math
import sys
from pathlib import Path

import pytest

from measure import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_plots as plots  # noqa: E402

POLE = 4.6e6


def run_folder(out, bench, name, corner="tt", temp=27, log="", **parameters):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    lines = [f"* {corner} {name}", f".temp {temp:g}", ".param vdd=3.3"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(log)
    return folder


def one_pole(frequency, pole):
    return -10 * math.log10(1 + (frequency / pole) ** 2)


def write_response(folder, code, pole):
    frequencies = [10e3 * 10 ** (step / 40) for step in range(161)]
    rows = [f"{frequency:.6e} {one_pole(frequency, pole):.6e} {one_pole(pole, frequency):.6e}" for frequency in frequencies]
    (folder / f"response_code{code}.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def response_run(tmp_path):
    log = "".join(f"lpf_f3db_code{code}_mhz = {POLE * (36 + code) / 52 / 1e6:.5f}\n" for code in plots.TRIM_CODES)
    folder = run_folder(tmp_path, "response", "tt", log=log)
    for code in plots.TRIM_CODES:
        write_response(folder, code, POLE * (36 + code) / 52)
    return tmp_path, folder


def test_a_known_response_reads_back(response_run):
    out, _ = response_run
    curves = plots.responses(out)
    assert list(curves) == [0, 16, 31]
    frequencies, lpf, hpf, cutoff = curves[16]
    index = min(range(len(frequencies)), key=lambda each: abs(frequencies[each] - 1e6))
    assert lpf[index] == pytest.approx(one_pole(frequencies[index], POLE), abs=1e-4)
    assert hpf[index] == pytest.approx(one_pole(POLE, frequencies[index]), abs=1e-4)
    assert cutoff == pytest.approx(4.6)
    from measure import trim
    assert trim.f3db(list(zip(frequencies, lpf)), 0.0) == pytest.approx(POLE, rel=0.005)
    assert curves[31][3] > curves[0][3]


def test_a_missing_or_garbled_response_fails(response_run):
    out, folder = response_run
    path = folder / "response_code31.txt"
    path.write_text(path.read_text().replace("e+0", "x+0", 1))
    with pytest.raises(spice.SimulationError):
        plots.responses(out)
    path.unlink()
    with pytest.raises(spice.SimulationError):
        plots.responses(out)
    with pytest.raises(spice.SimulationError):
        plots.responses(out / "none")


def test_a_second_response_run_fails(response_run):
    out, _ = response_run
    run_folder(out, "response", "tt_temp_125")
    with pytest.raises(spice.SimulationError):
        plots.responses(out)


def test_noise_density_is_taken_as_current_on_4_kohm(tmp_path):
    folder = run_folder(tmp_path, "noise", "tt", log="signal_ua = 1.7e+01\ndr_db = 6.090e+01\n")
    (folder / "noise_density.txt").write_text("1.0e4 4.0e-8\n1.0e5 2.0e-8\n1.0e6 1.0e-8\n")
    frequencies, density, dynamic_range = plots.noise_density(tmp_path)
    assert frequencies == [1e4, 1e5, 1e6]
    assert density == pytest.approx([10.0, 5.0, 2.5])
    assert dynamic_range == pytest.approx(60.9)


def test_noise_without_its_figure_or_file_fails(tmp_path):
    folder = run_folder(tmp_path, "noise", "tt", log="signal_ua = 1.7e+01\n")
    (folder / "noise_density.txt").write_text("1.0e4 4.0e-8\n1.0e5 2.0e-8\n")
    with pytest.raises(spice.SimulationError):
        plots.noise_density(tmp_path)
    (folder / "command.log").write_text("dr_db = 60\n")
    (folder / "noise_density.txt").write_text("1.0e4 4.0e-8\n1.0e5 nan\n")
    with pytest.raises(spice.SimulationError):
        plots.noise_density(tmp_path)


def write_trimmed(out, corners):
    for corner in corners:
        for temp, cutoff in ((125, 4.41), (-40, 4.72), (27, 4.60)):
            run_folder(out, "trimmed", f"{corner}_temp_{temp}", corner=corner, temp=temp,
                       log=f"code = 15\nlpf_f3db_mhz = {cutoff}\n")


def test_trimmed_cutoffs_by_corner_and_temperature(tmp_path):
    write_trimmed(tmp_path, ["fast_hot", "tt", "slow_cold"])
    table = plots.cutoffs(tmp_path)
    assert list(table) == ["tt", "slow_cold", "fast_hot"]
    assert table["slow_cold"] == [(-40.0, 4.72, 15), (27.0, 4.60, 15), (125.0, 4.41, 15)]


def test_trimmed_without_a_corner_or_a_figure_fails(tmp_path):
    write_trimmed(tmp_path, ["tt", "slow_cold"])
    with pytest.raises(spice.SimulationError):
        plots.cutoffs(tmp_path)
    write_trimmed(tmp_path, ["fast_hot"])
    (tmp_path / "spec" / "trimmed" / "fast_hot_temp_27" / "command.log").write_text("code = 15\n")
    with pytest.raises(spice.SimulationError):
        plots.cutoffs(tmp_path)


def test_distortion_sorted_by_input_in_either_order(tmp_path):
    for name, millivolts, thd in (("b", 300, -30.5), ("a", 50, -52.0), ("c", 200, -36.2)):
        run_folder(tmp_path, "distortion", name, input_mvpp=millivolts,
                   log=f"input_mvpp = {millivolts}\nlpf_thd_db = {thd}\nvce_max_v = 1.15\n")
    assert plots.distortion(tmp_path) == [(50.0, -52.0), (200.0, -36.2), (300.0, -30.5)]


def test_distortion_at_another_input_than_its_header_fails(tmp_path):
    run_folder(tmp_path, "distortion", "a", input_mvpp=50, log="input_mvpp = 50\nlpf_thd_db = -52\n")
    run_folder(tmp_path, "distortion", "b", input_mvpp=100, log="input_mvpp = 200\nlpf_thd_db = -36\n")
    with pytest.raises(spice.SimulationError):
        plots.distortion(tmp_path)


def test_a_header_without_corner_or_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt temp=27\n.param vdd=3.3\n")
    with pytest.raises(spice.SimulationError):
        plots.conditions(header)
    header.write_text(".temp 27\n")
    with pytest.raises(spice.SimulationError):
        plots.conditions(header)
    with pytest.raises(spice.SimulationError):
        plots.conditions(tmp_path / "none.spice")


def test_netlist_kind(tmp_path):
    with pytest.raises(spice.SimulationError):
        plots.netlist_kind(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "integrator_core.schematic.spice").write_text("")
    assert plots.netlist_kind(tmp_path) == "schematic"
    (tmp_path / "netlists" / "integrator_core.spice").write_text("")
    assert plots.netlist_kind(tmp_path) == "extracted core"
