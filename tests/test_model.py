import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TESTBENCHES = ("response", "f3db", "trim")

CUTOFF = 4.6e6
UNITY_PER_AMP = 1 / (5e-12 * 0.025852)
INPUT_GM = 1e-4
MIRROR_RATIO = 0.5
HPF_RATIO = 0.125
TEMPERATURES = (-40, 27, 125)

# the discretisation leaves about 1e-6 on the cutoff and the search's interpolation less
CUTOFF_TOLERANCE = 1e-5

# pickoff ratio and next of each stage in the top-level netlist
DESIGNED = {1: (3, 1), 2: (2, 1), 3: (1, 0.5), 4: (1, 0.25), 5: (1, 1)}


def butterworth_b():
    """b1 to b5 of the follow-the-leader graph, ratios of the Butterworth polynomial's coefficients."""
    angle = math.pi / 10
    coefficients = [1.0]
    for m in range(1, 6):
        coefficients.append(coefficients[-1] * math.cos((m - 1) * angle) / math.sin(m * angle))
    return [coefficients[k] / coefficients[k - 1] for k in range(1, 6)]


def ideal_ia(k):
    """I_A of integrator k that puts the ideal filter at CUTOFF, with the netlist's copy ratios."""
    ratio = DESIGNED[k][0]
    feeding_next = DESIGNED[k - 1][1] if k > 1 else 1
    return butterworth_b()[k - 1] * 2 * math.pi * CUTOFF * ratio / feeding_next / UNITY_PER_AMP


def ideal_parameters(ia_scale=None, unity_scale=(1, 1, 1), code=16):
    """The ideal filter at CUTOFF for the given code, I_A of each stage following units (36 + code)."""
    ia_scale = ia_scale or {}
    values = {}
    for i, temp in enumerate(TEMPERATURES):
        values[f"temp_t{i}"] = temp
        values[f"input_gm_t{i}"] = INPUT_GM
        values[f"mirror_ratio_t{i}"] = MIRROR_RATIO
        values[f"hpf_ratio_t{i}"] = HPF_RATIO
        values[f"input_lag_s_t{i}"] = 0
        values[f"mirror_lag_s_t{i}"] = 0
        for k in range(1, 6):
            unit = ideal_ia(k) * ia_scale.get(k, 1) / (36 + code)
            values[f"ia{k}_base_t{i}"] = 36 * unit
            for bit in range(5):
                values[f"ia{k}_bit{bit}_t{i}"] = (1 << bit) * unit
            values[f"int{k}_unity_per_amp_t{i}"] = UNITY_PER_AMP * unity_scale[i]
            values[f"int{k}_unity_offset_t{i}"] = 0
            values[f"int{k}_loss_ratio_t{i}"] = 0
            values[f"int{k}_loss_charge_t{i}"] = 0
            values[f"int{k}_lead_s_t{i}"] = 0
            values[f"int{k}_lead_charge_t{i}"] = 0
            values[f"pick{k}_feedback_t{i}"] = 1
            values[f"pick{k}_next_t{i}"] = 1
            values[f"pick{k}_lead_s_t{i}"] = 0
            values[f"pick{k}_lead_charge_t{i}"] = 0
    return values


def write(path, values, extra=()):
    lines = ["# written by the model tests, not by block runs"]
    lines += [f"{name} {value:.12g}" for name, value in values.items()]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    for name in TESTBENCHES:
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), "model/foslogfilter.sv",
                        f"model/tb_{name}.sv"], cwd=ROOT, check=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), "model/foslogfilter.sv",
                    str(CASES / "model_reset.sv")], cwd=ROOT, check=True)
    return folder


def run(built, name, params, **plusargs):
    command = ["vvp", "-n", str(built / f"{name}.vvp"), f"+params={params}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    return subprocess.run(command, capture_output=True, text=True, check=False)


def values(result):
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, number = line.split(" = ")
        printed[name] = float(number)
        assert math.isfinite(printed[name])
    return printed


def graph_response(frequency):
    """LPF, HPF and BPF 1 to 4 of the ideal filter as output currents per input volt."""
    b = butterworth_b()
    s = 2j * math.pi * frequency / (2 * math.pi * CUTOFF)
    products = [math.prod(b[:k]) for k in range(1, 6)]
    denominator = s ** 5 + sum(products[k - 1] * s ** (5 - k) for k in range(1, 6))
    lpf = INPUT_GM * MIRROR_RATIO * products[4] / denominator
    hpf = INPUT_GM * HPF_RATIO * s ** 5 / denominator
    bpf = [INPUT_GM * DESIGNED[k][0] * products[k - 1] * s ** (5 - k) / denominator for k in range(1, 5)]
    return [abs(value) for value in [lpf, hpf, *bpf]]


def test_known_answer_cutoff_and_dc_gain(built, tmp_path):
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    cutoff = values(run(built, "f3db", params, code=16, temp=27))["lpf_f3db_hz"]
    print(f"lpf_f3db_hz = {cutoff:.3f}, error {cutoff / CUTOFF - 1:+.2e}")
    assert cutoff == pytest.approx(CUTOFF, rel=CUTOFF_TOLERANCE)
    dc_gain = values(run(built, "response", params, code=16, temp=27, freq=1e6))["lpf_dc_gain"]
    assert dc_gain == pytest.approx(INPUT_GM * MIRROR_RATIO, rel=1e-3)


@pytest.mark.parametrize("frequency", [1e6, 4.6e6, 18.4e6])
def test_known_answer_every_output(built, tmp_path, frequency):
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    printed = values(run(built, "response", params, code=16, temp=27, freq=frequency))
    measured = [printed[name] for name in ("lpf_gain", "hpf_gain", "bpf1_gain", "bpf2_gain", "bpf3_gain",
                                           "bpf4_gain")]
    # deep in the HPF's stopband the summing node's difference magnifies the discretisation error
    assert measured == pytest.approx(graph_response(frequency), rel=1e-4, abs=1e-6 * INPUT_GM)


def flow_graph_response(values, frequency, code=16, i=1):
    """Every output of the signal flow graph with loss, leads, copy errors and the roll-offs of the input
    stage and the output mirror, solved along the chain in the frequency domain. The lead of a copy is the
    factor (1 - s lead) with lead = lead_s + lead_charge / I_A, and a lag the factor 1 / (1 + s lag)."""
    s = 2j * math.pi * frequency
    stage = {}
    for k in range(1, 6):
        ia = values[f"ia{k}_base_t{i}"] + sum(values[f"ia{k}_bit{bit}_t{i}"] for bit in range(5) if code >> bit & 1)
        ratio, next_ratio = DESIGNED[k]
        own = values[f"int{k}_lead_s_t{i}"] + values[f"int{k}_lead_charge_t{i}"] / ia
        pick = values[f"pick{k}_lead_s_t{i}"] + values[f"pick{k}_lead_charge_t{i}"] / ia
        w = ia * values[f"int{k}_unity_per_amp_t{i}"] + values[f"int{k}_unity_offset_t{i}"]
        loss = values[f"int{k}_loss_ratio_t{i}"] + values[f"int{k}_loss_charge_t{i}"] / ia
        stage[k] = {"w": w, "loss": loss,
                    "own": 1 - s * own, "copy": 1 - s * (own + pick),
                    "feedback": values[f"pick{k}_feedback_t{i}"] / ratio,
                    "next": values[f"pick{k}_next_t{i}"] * next_ratio / ratio}
    # x_k over x_1
    share = {1: 1}
    for k in range(2, 6):
        previous, this = stage[k - 1], stage[k]
        share[k] = share[k - 1] * this["w"] * previous["next"] * previous["copy"] / (s + this["w"] * this["loss"])
    returned = sum(stage[k]["feedback"] * stage[k]["copy"] * share[k] for k in range(1, 6))
    gm = values[f"input_gm_t{i}"] / (1 + s * values[f"input_lag_s_t{i}"])
    first = stage[1]
    x1 = first["w"] * gm / (s + first["w"] * first["loss"] + first["w"] * returned)
    lpf = values[f"mirror_ratio_t{i}"] * stage[5]["next"] * stage[5]["copy"] * share[5] * x1
    lpf /= 1 + s * values[f"mirror_lag_s_t{i}"]
    hpf = values[f"hpf_ratio_t{i}"] * (gm - returned * x1)
    bpf = [stage[k]["own"] * share[k] * x1 for k in range(1, 5)]
    return [abs(value) for value in [lpf, hpf, *bpf]]


def blocks_with_errors():
    values = ideal_parameters()
    for i in range(3):
        for k in range(1, 6):
            values[f"int{k}_unity_per_amp_t{i}"] *= 1 - 0.01 * k
            values[f"int{k}_loss_ratio_t{i}"] = 0.002 * (3 - k)
            values[f"int{k}_unity_offset_t{i}"] = 1.5e5 * (k - 3)
            values[f"int{k}_loss_charge_t{i}"] = 2e-9 * (k - 2)
            values[f"int{k}_lead_s_t{i}"] = 0.4e-9 * (k - 2)
            values[f"pick{k}_feedback_t{i}"] = 1 + 0.01 * (k - 3)
            values[f"pick{k}_next_t{i}"] = 1 - 0.008 * (k - 3)
            values[f"pick{k}_lead_s_t{i}"] = 0.3e-9 * k
            values[f"int{k}_lead_charge_t{i}"] = 1.5e-15 * (3 - k)
            values[f"pick{k}_lead_charge_t{i}"] = 1e-15 * k
        values[f"mirror_ratio_t{i}"] = 0.49
        values[f"input_lag_s_t{i}"] = 3.8e-9
        values[f"mirror_lag_s_t{i}"] = 4.2e-9
        values[f"hpf_ratio_t{i}"] = 0.13
    return values


@pytest.mark.parametrize("frequency", [1e6, 4.6e6, 12e6])
def test_loss_leads_and_copy_errors_follow_the_graph(built, tmp_path, frequency):
    values_set = blocks_with_errors()
    params = write(tmp_path / "errors.txt", values_set)
    printed = values(run(built, "response", params, code=16, temp=27, freq=frequency))
    measured = [printed[name] for name in ("lpf_gain", "hpf_gain", "bpf1_gain", "bpf2_gain", "bpf3_gain",
                                           "bpf4_gain")]
    assert measured == pytest.approx(flow_graph_response(values_set, frequency), rel=1e-4, abs=1e-6 * INPUT_GM)


def test_the_graph_solution_is_the_butterworth_without_errors():
    for frequency in (1e6, 4.6e6, 18.4e6):
        assert flow_graph_response(ideal_parameters(), frequency) == pytest.approx(graph_response(frequency),
                                                                                   rel=1e-9)


@pytest.mark.parametrize("stage", [1, 2])
def test_a_doubled_ia_moves_the_cutoff(built, tmp_path, stage):
    params = write(tmp_path / "doubled.txt", ideal_parameters(ia_scale={stage: 2}))
    cutoff = values(run(built, "f3db", params, code=16, temp=27))["lpf_f3db_hz"]
    assert abs(cutoff / CUTOFF - 1) > max(CUTOFF_TOLERANCE, 0.02)


def test_an_unstable_filter_fails(built, tmp_path):
    # a doubled I_A at stage 4 puts a pole pair in the right half plane
    params = write(tmp_path / "unstable.txt", ideal_parameters(ia_scale={4: 2}))
    result = run(built, "f3db", params, code=16, temp=27)
    assert result.returncode != 0
    assert "has not settled" in result.stdout


def test_temperature_is_interpolated_and_held(built, tmp_path):
    params = write(tmp_path / "drift.txt", ideal_parameters(unity_scale=(0.9, 1.0, 1.2)))
    between = values(run(built, "f3db", params, code=16, temp=76))["lpf_f3db_hz"]
    assert between == pytest.approx(1.1 * CUTOFF, rel=CUTOFF_TOLERANCE)
    below = values(run(built, "f3db", params, code=16, temp=-100))["lpf_f3db_hz"]
    assert below == pytest.approx(0.9 * CUTOFF, rel=CUTOFF_TOLERANCE)


@pytest.mark.parametrize("code", [20, 11])
def test_trim_search_finds_the_ideal_code(built, tmp_path, code):
    params = write(tmp_path / f"code{code}.txt", ideal_parameters(code=code))
    printed = values(run(built, "trim", params, temp=27))
    assert printed["code"] == code
    assert printed["lpf_drop_db"] == pytest.approx(-3.0103, abs=1e-4)


def test_trim_search_takes_the_nearer_code(built, tmp_path):
    # halfway between codes 20 and 21 in I_A, a quarter of the way in drop from 20
    params = write(tmp_path / "between.txt", ideal_parameters(code=20.25))
    printed = values(run(built, "trim", params, temp=27))
    assert printed["code"] == 20
    params = write(tmp_path / "between.txt", ideal_parameters(code=20.75))
    printed = values(run(built, "trim", params, temp=27))
    assert printed["code"] == 21


def test_trim_search_runs_at_27_c_only(built, tmp_path):
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    assert run(built, "trim", params, temp=125).returncode != 0


def broken_files(tmp_path):
    ideal = ideal_parameters()
    missing = dict(ideal)
    del missing["pick4_next_t1"]
    repeated = write(tmp_path / "repeated.txt", ideal, ["int2_loss_ratio_t0 0"])
    falling = dict(ideal, temp_t2=0)
    return {
        "no file": (tmp_path / "absent.txt", "cannot open"),
        "missing name": (write(tmp_path / "missing.txt", missing), "has no 'pick4_next_t1'"),
        "unknown name": (write(tmp_path / "unknown.txt", ideal, ["pick6_next_t0 1"]), "unknown parameter"),
        "three fields": (write(tmp_path / "three.txt", ideal, ["ia1_bit0_t9 1 2"]), "is not 'name value'"),
        "one field": (write(tmp_path / "one.txt", ideal, ["int1_lead_s_t0"]), "is not 'name value'"),
        "not a number": (write(tmp_path / "word.txt", ideal, ["int1_lead_s_t9 fast"]), "has no number"),
        "trailing text": (write(tmp_path / "trail.txt", ideal, ["int1_lead_s_t9 1e-9s"]), "has no number"),
        "not finite": (write(tmp_path / "huge.txt", ideal, ["int1_lead_s_t9 1e999"]), "is not finite"),
        "repeated name": (repeated, "repeats"),
        "falling temperatures": (write(tmp_path / "falling.txt", falling), "do not rise"),
    }


@pytest.mark.parametrize("case", ["no file", "missing name", "unknown name", "three fields", "one field",
                                  "not a number", "trailing text", "not finite", "repeated name",
                                  "falling temperatures"])
def test_a_bad_parameter_file_fails(built, tmp_path, case):
    path, message = broken_files(tmp_path)[case]
    for name in TESTBENCHES:
        result = run(built, name, path)
        assert result.returncode != 0
        assert message in result.stdout + result.stderr


def test_no_parameter_file_named_fails(built):
    result = subprocess.run(["vvp", "-n", str(built / "response.vvp")], capture_output=True, text=True)
    assert result.returncode != 0


def test_an_output_that_overflows_fails_as_not_a_number(built, tmp_path):
    # unity-gain frequencies a million times too high make the RK4 step unstable
    params = write(tmp_path / "overflow.txt", ideal_parameters(unity_scale=(1e6, 1e6, 1e6)))
    result = run(built, "response", params, code=16, temp=27, freq=4.6e6)
    assert result.returncode != 0
    assert "is not a number" in result.stdout


def test_every_output_is_known_after_reset(built, tmp_path):
    params = write(tmp_path / "ideal.txt", ideal_parameters())
    printed = values(run(built, "reset", params))
    assert printed == {"unknown_steps": 10, "known_steps": 5000}


def test_designed_ratios_match_the_netlist():
    netlist = (ROOT / "cells" / "foslogfilter.sp").read_text()
    found = {}
    for line in netlist.splitlines():
        match = re.match(r"xpick(\d)\s.*\spickoff(.*)$", line)
        if match:
            settings = dict(re.findall(r"(\w+)=([\d.]+)", match.group(2)))
            found[int(match.group(1))] = (float(settings.get("ratio", 1)), float(settings.get("next", 1)))
    assert found == {k: (float(ratio), float(next_ratio)) for k, (ratio, next_ratio) in DESIGNED.items()}


@pytest.mark.parametrize("name", ["input_lag_s", "mirror_lag_s", "lead_charge"])
def test_each_new_term_moves_the_cutoff(built, tmp_path, name):
    values_set = ideal_parameters()
    for i in range(3):
        if name == "lead_charge":
            for k in range(1, 6):
                values_set[f"pick{k}_lead_charge_t{i}"] = 1e-9 * values_set[f"ia{k}_base_t{i}"]
        else:
            values_set[f"{name}_t{i}"] = 5e-9
    params = write(tmp_path / "moved.txt", values_set)
    cutoff = values(run(built, "f3db", params, code=16, temp=27))["lpf_f3db_hz"]
    assert abs(cutoff / CUTOFF - 1) > 0.002


def test_a_negative_lag_fails(built, tmp_path):
    params = write(tmp_path / "negative.txt", dict(ideal_parameters(), input_lag_s_t1=-1e-9))
    result = run(built, "response", params, code=16, temp=27)
    assert result.returncode != 0
    assert "negative input or mirror lag" in result.stdout + result.stderr
