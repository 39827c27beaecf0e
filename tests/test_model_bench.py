import math
import re
import shutil

import pytest

from measure import model, spice
from conftest import CASES

ROOT = model.ROOT
ONE_POLE = CASES / "one_pole_fixture.sp"
ECHOED = CASES / "model_block_echo.log"


def integrator(w, loss, lead, frequency):
    s = 2j * math.pi * frequency
    return w * (1 - s * lead) / (s + w * loss)


def copy(ratio, lead, frequency):
    return ratio * (1 - 2j * math.pi * frequency * lead)


def lag(gain, time, frequency):
    return gain / (1 + 2j * math.pi * frequency * time)


# integrator

def test_integrator_terms_known_answer():
    w, loss, lead = 2 * math.pi * 4.6e6 * 3.2, 0.004, 0.9e-9
    low, high = integrator(w, loss, lead, 100e3), integrator(w, loss, lead, 4.6e6)
    found = model.integrator_terms(100e3, low, 4.6e6, high)
    assert found[0] == pytest.approx(w, rel=1e-9)
    assert found[1] == pytest.approx(loss, rel=1e-6)
    assert found[2] == pytest.approx(lead, rel=1e-6)


def test_integrator_terms_see_a_doubled_gain_and_a_negative_loss():
    w = 2 * math.pi * 4.6e6
    found = model.integrator_terms(100e3, integrator(2 * w, -0.002, 0, 100e3), 4.6e6, integrator(2 * w, -0.002, 0, 4.6e6))
    assert found[0] == pytest.approx(2 * w, rel=1e-9)
    assert found[1] == pytest.approx(-0.002, rel=1e-6)
    assert abs(found[2]) < 1e-15


def test_integrator_of_the_wrong_sign_fails():
    w = 2 * math.pi * 4.6e6
    with pytest.raises(spice.SimulationError, match="lag its input"):
        model.integrator_terms(100e3, -integrator(w, 0.004, 1e-9, 100e3), 4.6e6, -integrator(w, 0.004, 1e-9, 4.6e6))


def test_integrator_with_no_transfer_fails():
    with pytest.raises(spice.SimulationError):
        model.integrator_terms(100e3, 0j, 4.6e6, 1j)


# copies and roll-offs

def test_copy_terms_known_answer():
    ratio, lead = model.copy_terms(100e3, copy(0.5, 2.5e-9, 100e3), 4.6e6, copy(0.5, 2.5e-9, 4.6e6))
    assert ratio == pytest.approx(0.5, rel=1e-12)
    assert lead == pytest.approx(2.5e-9, rel=1e-9)


def test_copy_of_the_wrong_sign_fails():
    with pytest.raises(spice.SimulationError, match="not a positive ratio"):
        model.copy_terms(100e3, copy(-0.5, 2.5e-9, 100e3), 4.6e6, copy(-0.5, 2.5e-9, 4.6e6))


def test_lag_terms_known_answer_either_sign():
    for gain in (0.7e-3, -0.7e-3):
        found = model.lag_terms(100e3, lag(gain, 3.8e-9, 100e3), 4.6e6, lag(gain, 3.8e-9, 4.6e6))
        assert found[0] == pytest.approx(0.7e-3, rel=1e-9)
        assert found[1] == pytest.approx(3.8e-9, rel=1e-9)


def test_a_roll_off_that_leads_fails():
    with pytest.raises(spice.SimulationError, match="leads"):
        model.lag_terms(1e3, lag(1, -3.8e-9, 1e3), 4.6e6, lag(1, -3.8e-9, 4.6e6))


# lead against the code's current

def test_lead_fit_known_answer_in_either_order():
    currents = [2.86e-6, 4.12e-6, 5.30e-6]
    leads = [0.2e-9 + 4e-15 / current for current in currents]
    for order in (slice(None), slice(None, None, -1)):
        lead, charge = model.lead_fit(currents[order], leads[order])
        assert lead == pytest.approx(0.2e-9, rel=1e-9)
        assert charge == pytest.approx(4e-15, rel=1e-9)


def test_lead_fit_needs_two_currents():
    with pytest.raises(spice.SimulationError):
        model.lead_fit([4e-6, 4e-6], [1e-9, 1e-9])
    with pytest.raises(spice.SimulationError):
        model.lead_fit([4e-6], [1e-9])
    with pytest.raises(spice.SimulationError):
        model.lead_fit([4e-6, -1e-6], [1e-9, 2e-9])


# trim_dac

# I_A of each stage at code 16, tt and 27 C, in units of (36 + code)
IA_CODE16 = {1: 39.4e-6, 2: 13.2e-6, 3: 4.12e-6, 4: 5.07e-6, 5: 5.07e-6}


def unit(k):
    return IA_CODE16[k] / 52


def dac_currents():
    currents = {}
    for k in model.STAGES:
        for code in model.CODES:
            currents[f"stage_ia{k}_code{code}"] = unit(k) * (36 + code)
        for code in model.DAC_CODES:
            currents[f"ia{k}_code{code}"] = unit(k) * (36 + code)
            currents[f"sink{k}_code{code}"] = 0.99 * unit(k) * (36 + code)
            currents[f"ix{k}_code{code}"] = 0.002 * unit(k) * (36 + code)
    return currents


def test_dac_terms_known_answer():
    base, bits = model.dac_terms(dac_currents(), 2)
    assert base == pytest.approx(unit(2) * 36, rel=1e-12)
    assert bits == pytest.approx([unit(2) * (1 << bit) for bit in range(5)], rel=1e-9)


def test_a_bit_that_adds_nothing_fails():
    currents = dac_currents()
    currents["ia3_code4"] = currents["ia3_code0"]
    with pytest.raises(spice.SimulationError, match="adds no"):
        model.dac_terms(currents, 3)


# worst case

def test_worst_error_in_either_order():
    cases = {(0, 27): (3.0, 3.03), (31, 125): (8.2, 8.0), (16, -40): (4.6, 4.6)}
    for ordered in (cases, dict(reversed(list(cases.items())))):
        error, worst, errors = model.worst_error(ordered)
        assert worst == (31, 125)
        assert error == pytest.approx(2.5, rel=1e-9)
        assert errors[(0, 27)] == pytest.approx(-100 * 0.03 / 3.03, rel=1e-9)


def test_worst_error_takes_the_magnitude():
    error, worst, _ = model.worst_error({(0, 27): (3.0, 3.2), (31, 27): (8.1, 8.0)})
    assert worst == (0, 27)
    assert error == pytest.approx(6.25, rel=1e-9)


def test_worst_error_of_nothing_or_a_zero_fails():
    with pytest.raises(spice.SimulationError):
        model.worst_error({})
    with pytest.raises(spice.SimulationError):
        model.worst_error({(0, 27): (0.0, 3.0)})


# cutoff of a response

def test_half_power_cutoff_of_one_pole():
    pole = 4.6e6
    rows = [(f, -10 * math.log10(1 + (f / pole) ** 2)) for f in [1e3] + [n * 1e5 for n in range(1, 121)]]
    assert model.cutoff(rows) == pytest.approx(pole, rel=2e-4)
    assert model.cutoff(rows, -3.0) < pole


def test_cutoff_of_no_response_fails():
    with pytest.raises(spice.SimulationError):
        model.cutoff([])
    with pytest.raises(spice.SimulationError):
        model.cutoff([(1e3, 0.0), (1e6, -1.0)])


def test_whole_filter_cutoff_of_the_one_pole_stand_in(corner):
    found, state = model.transistor_f3db(27, 3.3, 16, None, fixture_path=ONE_POLE)
    assert found == pytest.approx(5.52e6 * 52 / 50, rel=2e-3)
    lower, _ = model.transistor_f3db(27, 3.3, 0, state, fixture_path=ONE_POLE)
    assert lower == pytest.approx(5.52e6 * 36 / 50, rel=2e-3)


# echoed block figures

def test_complex_values_from_an_echo():
    found = model.complex_values(ECHOED.read_text(), ["gm"])
    assert found["gm"][0] == pytest.approx(complex(7.02621e-4, -2.65054e-8))
    assert found["gm"][1] == pytest.approx(complex(6.83368e-4, -1.18807e-4))


def test_a_missing_or_garbled_echo_fails():
    with pytest.raises(spice.SimulationError):
        model.complex_values(ECHOED.read_text(), ["hpf"])
    garbled = ECHOED.read_text().replace("gm_im1 = -1.18807E-04", "gm_im1 = nan")
    with pytest.raises(spice.SimulationError):
        model.complex_values(garbled, ["gm"])


# parameter file from synthetic block transfers

KNOWN = {"unity_per_amp": 7.74e12, "unity_offset": -2.1e6, "loss": 0.003, "loss_charge": 4e-9, "lead": 0.4e-9, "charge": 2e-15, "pick_lead": 1.1e-9,
         "pick_charge": 3e-15, "next": 1.01, "feedback": 0.98, "gm": 0.7e-3, "input_lag": 3.8e-9,
         "mirror": 0.5, "mirror_lag": 4.1e-9, "hpf": 0.125}


def synthetic_runs():
    currents = dac_currents()
    stages = {}
    for code in model.CODES:
        fc = model.cutoff_hz(code)
        transfers = {}
        for k in model.STAGES:
            ia = currents[f"stage_ia{k}_code{code}"]
            design = model.DESIGNED[k]
            w = KNOWN["unity_per_amp"] * ia + KNOWN["unity_offset"]
            loss = KNOWN["loss"] + KNOWN["loss_charge"] / ia
            integrator_lead = KNOWN["lead"] + KNOWN["charge"] / ia
            pickoff_lead = KNOWN["pick_lead"] + KNOWN["pick_charge"] / ia
            transfers[f"int{k}"] = tuple(integrator(w, loss, integrator_lead, f) for f in (model.LOW_HZ, fc))
            next_ratio = KNOWN["next"] * design["next"] / design["ratio"]
            transfers[f"next{k}"] = tuple(copy(next_ratio, pickoff_lead, f) for f in (model.LOW_HZ, fc))
            feedback = KNOWN["feedback"] / design["ratio"]
            transfers[f"feedback{k}"] = tuple(copy(feedback, pickoff_lead, f) for f in (model.LOW_HZ, fc))
        transfers["mirror"] = (lag(-KNOWN["mirror"], KNOWN["mirror_lag"], model.LOW_HZ),
                               lag(-KNOWN["mirror"], KNOWN["mirror_lag"], fc))
        stages[code] = transfers
    inputs = {"gm": (lag(KNOWN["gm"], KNOWN["input_lag"], model.INPUT_LOW_HZ),
                     lag(KNOWN["gm"], KNOWN["input_lag"], model.CUTOFF_HZ)),
              "hpf": (-KNOWN["hpf"] + 0j, -KNOWN["hpf"] + 0j)}
    return currents, stages, inputs


def synthetic_parameters():
    values = {}
    for index, temp in enumerate(model.TEMPERATURES):
        values.update(model.parameter_set(*synthetic_runs(), index, temp))
    return values


def test_parameter_set_recovers_the_synthetic_blocks():
    values = synthetic_parameters()
    assert values["temp_t2"] == 125
    assert values["input_gm_t1"] == pytest.approx(KNOWN["gm"], rel=1e-6)
    assert values["input_lag_s_t1"] == pytest.approx(KNOWN["input_lag"], rel=1e-6)
    assert values["mirror_ratio_t1"] == pytest.approx(KNOWN["mirror"], rel=1e-9)
    assert values["mirror_lag_s_t1"] == pytest.approx(KNOWN["mirror_lag"], rel=1e-6)
    assert values["hpf_ratio_t0"] == pytest.approx(KNOWN["hpf"], rel=1e-9)
    for k in model.STAGES:
        assert values[f"ia{k}_base_t0"] == pytest.approx(unit(k) * 36, rel=1e-9)
        assert values[f"ia{k}_bit4_t0"] == pytest.approx(unit(k) * 16, rel=1e-9)
        assert values[f"int{k}_unity_per_amp_t1"] == pytest.approx(KNOWN["unity_per_amp"], rel=1e-6)
        assert values[f"int{k}_unity_offset_t1"] == pytest.approx(KNOWN["unity_offset"], rel=1e-4)
        assert values[f"int{k}_loss_ratio_t1"] == pytest.approx(KNOWN["loss"], rel=1e-4)
        assert values[f"int{k}_loss_charge_t1"] == pytest.approx(KNOWN["loss_charge"], rel=1e-4)
        assert values[f"int{k}_lead_s_t1"] == pytest.approx(KNOWN["lead"], rel=1e-4)
        assert values[f"int{k}_lead_charge_t1"] == pytest.approx(KNOWN["charge"], rel=1e-4)
        assert values[f"pick{k}_lead_s_t1"] == pytest.approx(KNOWN["pick_lead"], rel=1e-6)
        assert values[f"pick{k}_lead_charge_t1"] == pytest.approx(KNOWN["pick_charge"], rel=1e-6)
        assert values[f"pick{k}_next_t1"] == pytest.approx(KNOWN["next"], rel=1e-9)
        assert values[f"pick{k}_feedback_t1"] == pytest.approx(KNOWN["feedback"], rel=1e-9)


def test_parameter_set_fails_on_a_missing_run():
    currents, stages, inputs = synthetic_runs()
    del stages[31]
    with pytest.raises(KeyError):
        model.parameter_set(currents, stages, inputs, 0, -40)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    model.build_model(folder)
    return folder


def test_the_written_file_is_the_model_s_whole_interface(built, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "synthetic")
    params = model.write_parameters(tmp_path / "params.txt", synthetic_parameters(), 3.3)
    assert params.read_text().startswith("# written by measure.model from block runs at corner synthetic and 3.3 V")
    found = model.run_model(built, "f3db", params, ["lpf_f3db_hz"], code=16, temp=27)["lpf_f3db_hz"]
    assert 2e6 < found < 10e6
    code = model.run_model(built, "trim", params, ["code"], temp=27)["code"]
    assert 0 <= code <= 31


def test_a_garbled_parameter_file_fails_the_model(built, tmp_path):
    params = tmp_path / "garbled.txt"
    params.write_text(model.write_parameters(tmp_path / "good.txt", synthetic_parameters(), 3.3).read_text()
                      .replace("input_lag_s_t1 ", "input_lag_s_t1 fast "))
    with pytest.raises(spice.SimulationError, match="is not 'name value'"):
        model.run_model(built, "f3db", params, ["lpf_f3db_hz"], code=16, temp=27)


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(spice.SimulationError, match="not installed"):
        model.build_model(tmp_path)


# the designed instance parameters against the top level

def test_designed_stages_match_the_netlist():
    netlist = (ROOT / "cells" / "foslogfilter.sp").read_text()
    found = {}
    for line in netlist.splitlines():
        if match := re.match(r"x(int|pick)(\d)\s.*\s(?:integrator|pickoff)(.*)$", line):
            settings = {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", match.group(3))}
            stage = found.setdefault(int(match.group(2)), {"ratio": 1, "next": 1, "unit": 1})
            stage.update(settings)
    assert found == {k: {name: float(value) for name, value in design.items()} for k, design in model.DESIGNED.items()}


def test_block_starts_rename_the_whole_filter_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(model.filter, "NODESETS", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "tt_-40c_3.3v.sp").write_text("\n".join([
        "* generated", ".nodeset v(xdut.ia1n)=1.52", ".nodeset v(xdut.xint3.xcore.tp)=1.6",
        ".nodeset v(xdut.xpick2.dp)=2.2", ".nodeset v(xdut.sump)=0.78", ".nodeset v(xdut.in4n)=0.71",
        ".nodeset v(xdut.out5p)=1.3", ".nodeset v(xdut.xinput.tail)=0.8", ".nodeset v(xdut.xdac.sum)=0.5"]))
    assert model.block_starts(-40, 3.3) == [
        ".nodeset v(ia1n)=1.52", ".nodeset v(xs3.xint.xcore.tp)=1.6", ".nodeset v(xs2.xpick.dp)=2.2",
        ".nodeset v(xs1.inp)=0.78", ".nodeset v(xs4.inn)=0.71", ".nodeset v(xs5.outp)=1.3",
        ".nodeset v(xdac.sum)=0.5"]
    assert model.block_starts(125, 3.3) == model.block_starts(-40, 3.3)
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot")
    assert model.block_starts(27, 3.3) == []


# starts of the block decks

def fake_runs(tmp_path, monkeypatch, outcomes):
    """spice.run stand-in: each call takes the next outcome, 'lost', 'broken' or a text, and leaves a log."""
    monkeypatch.setattr(model.filter, "folder", lambda: tmp_path)
    calls = []

    def run(deck, folder, name, messages_apart=False):
        outcome = outcomes[len(calls)]
        calls.append((name, deck))
        if outcome == "lost":
            (tmp_path / f"{name}.err").write_text("Error: The operating point could not be simulated successfully.\n")
            raise spice.SimulationError(f"{name}: lost")
        if outcome == "broken":
            (tmp_path / f"{name}.log").write_text("Error: unknown subckt: stage\n")
            raise spice.SimulationError(f"{name}: broken")
        return outcome
    monkeypatch.setattr(model.spice, "run", run)
    monkeypatch.setattr(model.spice, "header_text", lambda temp=None, vdd=None: "* header")
    return calls


DECK = ("title\n", ["r1 a 0 1k"], ["op"])


def test_a_lost_start_gives_way_to_the_next(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, ["lost", "found = 1"])
    text = model.run_block("stages", DECK, 125, 3.0, [[".nodeset v(a)=1"], []])
    assert text == "found = 1"
    assert [name for name, _ in calls] == ["stages", "stages_start1"]
    assert ".nodeset v(a)=1" in calls[0][1] and ".nodeset" not in calls[1][1]


def test_a_failure_that_is_not_a_lost_point_fails_at_once(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, ["broken", "found = 1"])
    with pytest.raises(spice.SimulationError, match="broken"):
        model.run_block("stages", DECK, 125, 3.0, [[".nodeset v(a)=1"], []])
    assert len(calls) == 1


def test_lost_from_every_start_fails(tmp_path, monkeypatch):
    fake_runs(tmp_path, monkeypatch, ["lost", "lost", "lost"])
    with pytest.raises(spice.SimulationError, match="any of 3 starts"):
        model.run_block("stages", DECK, 125, 3.0, [["a"], [], ["b"]])


def test_start_options_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(model.filter, "NODESETS", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "tt_125c_3.3v.sp").write_text("* generated\n.nodeset v(xdut.ia1n)=1.52\n")
    reached = tmp_path / "reached.nodeset"
    reached.write_text(".nodeset v(xdut.ia1n)=1.49\n")
    assert model.start_options(125, 3.3, reached) == [
        [], [".nodeset v(ia1n)=1.49"], [".nodeset v(ia1n)=1.52"]]
    assert model.start_options(125, 3.3) == [[], [".nodeset v(ia1n)=1.52"]]
    (tmp_path / "tt_-40c_3.3v.sp").write_text("* generated\n.nodeset v(xdut.ia1n)=1.61\n")
    assert model.start_options(-40, 3.3, reached) == [
        [".nodeset v(ia1n)=1.49"], [], [".nodeset v(ia1n)=1.61"], [".nodeset v(ia1n)=1.52"]]
    assert model.start_options(-40, 3.3) == [[".nodeset v(ia1n)=1.61"], [], [".nodeset v(ia1n)=1.52"]]
    assert model.start_options(125, 3.3) == [[], [".nodeset v(ia1n)=1.52"], [".nodeset v(ia1n)=1.61"]]
