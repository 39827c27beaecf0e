import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import filter, spice, trim
from .trim_sweep import SWEEP
from .trimmed import tester_search

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "model_fixtures.sp"
MODEL = ROOT / "model" / "foslogfilter.sv"
TESTBENCHES = ("f3db", "trim")

TEMPERATURES = (-40, 27, 125)
CODES = (0, 16, 31)
BIT_CODES = (1, 2, 4, 8)
DAC_CODES = (0, *BIT_CODES, 16)
STAGES = (1, 2, 3, 4, 5)
BITS = 5
LOW_HZ = 100e3
INPUT_LOW_HZ = 1e3
CUTOFF_HZ = 4.6e6
LOAD_OHM = 4e3
HALF_POWER_DB = 10 * math.log10(0.5)

# instance parameters of the top level, held here as the model holds its designed ratios, so that a slip in
# the top-level netlist shows as a difference between the model and the whole filter
DESIGNED = {1: {"lead": 5, "ratio": 3, "next": 1, "unit": 1},
            2: {"lead": 6, "ratio": 2, "next": 1, "unit": 1},
            3: {"lead": 5, "ratio": 1, "next": 0.5, "unit": 1},
            4: {"lead": 9, "ratio": 1, "next": 0.25, "unit": 0.5},
            5: {"lead": 18, "ratio": 1, "next": 1, "unit": 0.5}}

# each integrator's input feed over its I_A in the filter at tt, code 16 and 27 C (48.5, 17.2, 9.2, 3.8 and
# 1.4 uA against 39.4, 13.2, 4.12, 5.07 and 5.07 uA), so that the feed follows the bias
INPUT_OVER_IA = {1: 1.232, 2: 1.304, 3: 2.235, 4: 0.750, 5: 0.276}
IA_CODE16 = {1: 39.4e-6, 2: 13.2e-6, 3: 4.12e-6, 4: 5.07e-6, 5: 5.07e-6}
NORTON_TOP_UP = 0.8 / 10e6
# integrator input and output quiescent currents at tt, code 16 and 27 C, the trim_dac's loads in its own deck
DAC_LOAD_CURRENTS = {1: (48.5e-6, 43.7e-6), 2: (17.2e-6, 15.1e-6), 3: (9.2e-6, 6.1e-6), 4: (3.8e-6, 4.4e-6),
                     5: (1.4e-6, 2.7e-6)}


def cutoff_hz(code):
    """The frequency at which a code's leads are taken: 4.6 MHz scaled with the DAC's units (36 + code)."""
    return CUTOFF_HZ * (36 + code) / 52


def tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


# block decks

def block_deck(title, lines, control, temp, vdd, starts=()):
    return "\n".join([title, spice.header_text(temp, vdd), '.include "' + str(ROOT / "cells" / "integrator.sp") + '"',
                      f'.include "{FIXTURES}"', ".option method=gear reltol=1e-4", *lines, *starts,
                      ".control", filter.QUICK_FAILURE, *control, ".endc", ".end", ""])


# the whole filter's nets as the stage deck names them
RENAMED = [(r"xdut\.xint(\d)\.", r"xs\1.xint."), (r"xdut\.xpick(\d)\.", r"xs\1.xpick."),
           (r"xdut\.(xbias|xdac|xlowpass)\.", r"\1."), (r"xdut\.(i[ax]\d[pn]|vcas[12]|lowp|lown|hold)\)", r"\1)"),
           (r"xdut\.out(\d)([pn])\)", r"xs\1.out\2)"), (r"xdut\.sum([pn])\)", r"xs1.in\1)"),
           (r"xdut\.in(\d)([pn])\)", r"xs\1.in\2)")]


def nodeset_paths(temp, vdd, reached=None):
    """The state that the whole filter reached at this code and condition, then the committed starting points of
    the corner, nearest the condition first."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    candidates = [Path(reached)] if reached else []
    candidates += [filter.nodeset_file(corner, temp, vdd)]
    candidates += sorted(filter.NODESETS.glob(f"{corner}_{temp:g}c_*.sp")) + sorted(filter.NODESETS.glob(f"{corner}_*.sp"))
    found = []
    for path in candidates:
        if path.is_file() and path not in found:
            found.append(path)
    return found


def renamed_starts(path):
    """The lines of a starting point whose nets the stage deck holds, renamed for it."""
    starts = []
    for line in path.read_text().splitlines():
        for pattern, replacement in RENAMED:
            renamed, count = re.subn(pattern, replacement, line)
            if count:
                starts.append(renamed)
                break
    return starts


def block_starts(temp, vdd, reached=None):
    """The first of nodeset_paths, renamed for the stage deck. It is a start only: at slow_cold and -40 C the
    stage deck finds no operating point from ngspice's own guess, nor at code 31 from the nodeset of code 16."""
    found = nodeset_paths(temp, vdd, reached)
    return renamed_starts(found[0]) if found else []


BIAS = ["xbias iref ibin vcas1 vcas2 vbcas hold vddb 0 ptat_bias",
        "xwiref iref 0 cparasitic c=50f",
        "xwibin ibin 0 cparasitic c=50f",
        "xwvcas1 vcas1 0 cparasitic c=50f",
        "xwvcas2 vcas2 0 cparasitic c=50f",
        "xwvbcas vbcas 0 cparasitic c=50f"]

SUPPLIES = ["vsupply vdd 0 {vdd}", "vsupb vddb 0 {vdd}", "vref vref 0 {vdd}", "vcm vcm 0 {vocm}"]

# stand-ins of the masters that the bias feeds, as in the block testbenches
MASTERS = ["xmiref iref iref 0 0 sg13_hv_nmos w=24u l=8u ng=40 as=9.6p ad=9.6p ps=80u pd=80u",
           "xmibin ibin ibin sibin 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=15.4e-6 pd=15.4e-6",
           "xribin sibin 0 0 rppd w=0.5u l=57u b=0"]


def dac_lines():
    """Supplies, ptat_bias and trim_dac with its pins through 1 kohm, all at code 0."""
    lines = [*SUPPLIES, "vsupd vddd 0 {vdd}", *BIAS, *MASTERS[1:], "vmiref iref irefd 0"]
    for bit in range(BITS):
        lines += [f"vtrim{bit} tp{bit} 0 dc 0", f"rtrim{bit} tp{bit} trim{bit} 1k"]
    ports = " ".join([f"ia{k}{h}" for k in STAGES for h in "pn"] + [f"ias{k}{h}" for k in STAGES for h in "pn"]
                     + [f"ix{k}{h}" for k in STAGES for h in "pn"])
    lines.append(f"xdac irefd trim4 trim3 trim2 trim1 trim0 {ports} hold vddd 0 trim_dac")
    return lines


def dac_deck(temp, vdd):
    """ptat_bias and trim_dac into the five integrators' cores and diodes, as benches/trim_dac.sp loads them, with
    I_A of each stage at code 0 and at each single bit, one operating point after another. The
    stage deck does not read the bits, because at slow_cold, -40 C and 3.0 V its operating point at codes 1, 2
    and 4 was lost from every start, where this deck finds every code (from the committed starting point at
    -40 C, see start_options)."""
    lines = dac_lines()
    for k in STAGES:
        # the integrator's input and output quiescent currents in the filter at tt and code 16
        feed, output = DAC_LOAD_CURRENTS[k]
        lines.append(f"xl{k} ia{k}p ia{k}n ias{k}p ias{k}n ix{k}p ix{k}n vref dac_load iin={feed:g} iout={output:g}")
        lines += [f"xwia{k}{h} ia{k}{h} 0 cparasitic c=50f" for h in "pn"]
        lines += [f"xwix{k}{h} ix{k}{h} 0 cparasitic c=50f" for h in "pn"]
    control = ["save all"]
    for code in DAC_CODES:
        control += trim.levels_control(trim.pin_levels(code, vdd, code, vdd, 1.0))
        control += ["op", *(f'echo "ia{k}_code{code} = $&v.xl{k}.vap#branch"' for k in STAGES)]
    return "trim_dac for the model\n", lines, control


def stage_deck(temp, vdd, code):
    """ptat_bias and trim_dac feeding the five integrators, each with its pickoff and the next stage as load, with
    the transfers at one code."""
    lines = dac_lines()
    for k in STAGES:
        design = DESIGNED[k]
        nodes = "lowp lown" if k == 5 else f"n{k}p n{k}n"
        lines += [f"via{k}{h} ia{k}{h} a{k}{h} 0" for h in "pn"]
        # the first point starts from the feed of this code at a ptat bias
        feed = INPUT_OVER_IA[k] * IA_CODE16[k] * (36 + code) / 52 * (temp + 273.15) / 300.15
        lines.append(f"xs{k} {nodes} a{k}p a{k}n ix{k}p ix{k}n ias{k}p ias{k}n vcas1 vcas2 vdd stage "
                     f"lead={design['lead']} ratio={design['ratio']} next={design['next']} unit={design['unit']} "
                     f"iin={feed:.4g}")
        lines += [f"xwia{k}{h} ia{k}{h} 0 cparasitic c=50f" for h in "pn"]
        lines += [f"xwix{k}{h} ix{k}{h} 0 cparasitic c=50f" for h in "pn"]
        if k < 5:
            lines += [f"xd{k}p n{k}p diodes", f"xd{k}n n{k}n diodes"]
    lines += ["xlowpass lowp lown lpp lpn 0 output_mirror",
              "xwlowp lowp 0 cparasitic c=25f", "xwlown lown 0 cparasitic c=25f"]
    for pin in ("lpp", "lpn"):
        lines += [f"rload{pin} {pin} vcm {LOAD_OHM:g} noisy=0", f"cload{pin} {pin} vcm 1p"]

    transfers = [f"{kind}{k}" for k in STAGES for kind in ("int", "next", "feedback")] + ["mirror"]
    control = ["save all"]

    # each feed follows its stage's I_A at this code, and the ac run solves the point again with it. I_A is
    # read before the feeds move: the second point moved it by 5 parts per million (slow_cold, -40 C, code 16)
    control += trim.levels_control(trim.pin_levels(code, vdd, code, vdd, 1.0))
    control += ["op", *(f'echo "stage_ia{k}_code{code} = $&via{k}p#branch"' for k in STAGES)]
    for k in STAGES:
        control += [f"let feed = {INPUT_OVER_IA[k]} * via{k}p#branch + {NORTON_TOP_UP:g}",
                    f"alter i.xs{k}.iinp dc = $&feed", f"alter i.xs{k}.iinn dc = $&feed"]

    # lin 3 puts the middle point on the code's cutoff
    control.append(f"ac lin 3 {LOW_HZ:g} {2 * cutoff_hz(code) - LOW_HZ:.9g}")
    for k in STAGES:
        def difference(source):
            return f"(v.xs{k}.{source}p#branch - v.xs{k}.{source}n#branch)"
        control += [f"let int{k} = {difference('vout')} / {difference('vin')}",
                    f"let next{k} = {difference('vnext')} / {difference('vout')}",
                    f"let feedback{k} = {difference('vfb')} / {difference('vout')}"]
    control.append("let mirror = (v(lpp) - v(lpn)) / {:g} / (v.xs5.vnextp#branch - v.xs5.vnextn#branch)"
                   .format(LOAD_OHM))
    control += echo_complex(transfers, f"_code{code}")
    return f"integrators, pickoffs and trim_dac for the model, code {code}\n", lines, control


def input_deck(temp, vdd):
    """The input stage through 50 ohm, loaded by the summing node as the filter loads it."""
    # the trim_dac's hold output, low once its sinks run
    lines = [*SUPPLIES, *BIAS[:3], MASTERS[0], "vmbias ibin ibias 0", *BIAS[3:], "vhold hold 0 0",
             "vsp sp 0 dc {vicm} ac 0.5", "vsn sn 0 dc {vicm} ac 0.5 180",
             "rsp sp inp 50", "rsn sn inn 50",
             "xin inp inn outp outn ibias vdd 0 input_stage",
             "vmp outp sump 0", "vmn outn sumn 0",
             "vdp sump dp 0", "vdn sumn dn 0", "xdp dp diodes", "xdn dn diodes",
             "ifbp vref sump 42.8u", "ifbn vref sumn 42.8u",
             "xhighpass sump sumn hpp hpn vbcas 0 hpf_output",
             "xwsump sump 0 cparasitic c=25f", "xwsumn sumn 0 cparasitic c=25f"]
    for pin in ("hpp", "hpn"):
        lines += [f"rload{pin} {pin} vcm {LOAD_OHM:g} noisy=0", f"cload{pin} {pin} vcm 1p"]
    high = 2 * CUTOFF_HZ - INPUT_LOW_HZ
    # the feedback copies' standing current follows the bias, 4.27 times ibias as in the filter at tt
    control = ["save all", "op", "let standing = 4.27 * vmbias#branch", "alter ifbp dc = $&standing",
               "alter ifbn dc = $&standing", "op", f"ac lin 3 {INPUT_LOW_HZ:g} {high:.9g}",
               "let gm = (vmp#branch - vmn#branch) / (v(sp) - v(sn))",
               f"let hpf = (v(hpp) - v(hpn)) / {LOAD_OHM:g} / (vdp#branch - vdn#branch)"]
    control += echo_complex(["gm", "hpf"])
    return "input stage for the model\n", lines, control


def echo_complex(names, suffix=""):
    lines = []
    for name in names:
        for index in (0, 1):
            label = f"{name}{suffix}"
            lines += [f"let {label}_re{index} = real({name}[{index}])", f"let {label}_im{index} = imag({name}[{index}])",
                      f'echo "{label}_re{index} = $&{label}_re{index}"', f'echo "{label}_im{index} = $&{label}_im{index}"']
    return lines


def complex_values(text, names, suffix=""):
    """The low and cutoff points of each echoed transfer, as complex numbers."""
    keys = [f"{name}{suffix}_{part}{index}" for name in names for part in ("re", "im") for index in (0, 1)]
    found = spice.values(text, keys)
    return {name: tuple(complex(found[f"{name}{suffix}_re{index}"], found[f"{name}{suffix}_im{index}"])
                        for index in (0, 1)) for name in names}


# below this temperature a block deck starts from a state of the whole filter, above it from ngspice's own guess
COLD_START_C = 0


def start_options(temp, vdd, reached=None):
    """The starts that a block deck tries in turn, each renamed for the deck: the whole filter's reached state
    where there is one, ngspice's own guess, and the corner's other committed starting points, nearest the
    condition first. At -40 C Newton converges at once from a state of the whole filter (a stage deck in 9 s at
    slow_cold, code 16, 3.0 V; the trim_dac deck's six codes in 7 s from the committed point), where ngspice's
    own guess is lost after 100 s of stepping (the stage deck) or at four of the six codes (the trim_dac deck).
    At 27 and 125 C Newton fails from such a state, and gmin stepping from it took 90 s against 30 s from
    ngspice's own guess (tt, 125 C, code 16). So the cold runs try the whole filter's state first and the others
    ngspice's own guess first. The farther starting points come last: at slow_cold the stage deck of code 0 at
    -40 C and 3.3 V was lost from its own guess and from the -40 C point, and found from the 27 C point."""
    options = [[]]
    state = block_starts(temp, vdd, reached)
    if state:
        options.insert(0 if temp < COLD_START_C else 1, state)
    for path in nodeset_paths(temp, vdd):
        starts = renamed_starts(path)
        if starts and starts not in options:
            options.append(starts)
    return options


def run_block(name, deck_parts, temp, vdd, options=((),)):
    """The deck from each start in turn until one finds its operating point; any other failure, or a lost
    point from every start, fails the bench. Each try keeps its own files, the first under name."""
    title, lines, control = deck_parts
    folder = filter.folder()
    for index, starts in enumerate(options):
        label = name if index == 0 else f"{name}_start{index}"
        try:
            return spice.run(block_deck(title, lines, control, temp, vdd, starts), folder, label, messages_apart=True)
        except spice.SimulationError:
            found = "".join(path.read_text() for path in (folder / f"{label}.log", folder / f"{label}.err")
                            if path.is_file())
            if not spice.LOST.search(found):
                raise
    raise spice.SimulationError(f"{name}: no operating point from any of {len(options)} starts")


# terms of the model from the block transfers

def integrator_terms(low_hz, low, high_hz, high, rounds=20):
    """Unity-gain angular frequency w, loss and lead of H = w (1 - s lead) / (s + w loss), from the transfer at a
    low frequency, where the lead is small, and at the cutoff, where it sets the real part of 1 / H."""
    if low == 0 or high == 0:
        raise spice.SimulationError("an integrator transfer is zero")
    first, second = 1 / low, 1 / high
    low_w, high_w = 2 * math.pi * low_hz, 2 * math.pi * high_hz
    if not first.imag > 0 or not second.imag > 0:
        raise spice.SimulationError("the integrator's output does not lag its input by about 90 degrees")
    lead = 0.0
    for _ in range(rounds):
        w = low_w / (first.imag - low_w * lead * first.real)
        loss = first.real + low_w * lead * first.imag
        lead = (loss - second.real) / (high_w * second.imag)
    if not w > 0:
        raise spice.SimulationError("the integrator's unity-gain frequency is not positive")
    return w, loss, lead


def copy_terms(low_hz, low, high_hz, high):
    """Ratio and lead of a copy whose transfer is ratio (1 - s lead), exact at both points; a copy of the wrong
    sign fails."""
    if high == 0 or not low.real > 0 or abs(low.imag) > 0.1 * low.real:
        raise spice.SimulationError(f"a copy's low-frequency transfer {low:.4g} is not a positive ratio")
    low_w, high_w = 2 * math.pi * low_hz, 2 * math.pi * high_hz
    ratio = low / high
    lead = ((ratio - 1) / (1j * (ratio * high_w - low_w))).real
    return (low / (1 - 1j * low_w * lead)).real, lead


def lag_terms(low_hz, low, high_hz, high):
    """Gain and lag of a roll-off gain / (1 + s lag), exact at both points, whatever the sign of the gain; a
    lead fails."""
    if low == 0 or high == 0:
        raise spice.SimulationError("a transfer is zero")
    low_w, high_w = 2 * math.pi * low_hz, 2 * math.pi * high_hz
    ratio = low / high
    lag = ((ratio - 1) / (1j * (high_w - ratio * low_w))).real
    if lag < 0:
        raise spice.SimulationError(f"a roll-off leads by {-lag:.3g} s instead of lagging")
    return abs(low * (1 + 1j * low_w * lag)), lag


def lead_fit(currents, leads):
    """lead_s and lead_charge of lead = lead_s + lead_charge / I, least squares over the codes' I_A."""
    if len(currents) != len(leads) or len(currents) < 2 or any(not current > 0 for current in currents):
        raise spice.SimulationError("a lead fit needs two or more positive currents, each with its lead")
    xs = [1 / current for current in currents]
    mean_x, mean_y = sum(xs) / len(xs), sum(leads) / len(leads)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise spice.SimulationError("a lead fit needs two different currents")
    charge = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, leads)) / spread
    return mean_y - charge * mean_x, charge


def dac_terms(currents, k):
    """I_A at code 0 and the current each bit adds, from the runs at code 0 and each single bit."""
    base = currents[f"ia{k}_code0"]
    if not base > 0:
        raise spice.SimulationError(f"I_A of stage {k} is not positive at code 0")
    bits = [currents[f"ia{k}_code{1 << bit}"] - base for bit in range(BITS)]
    if any(not added > 0 for added in bits):
        raise spice.SimulationError(f"a trim bit of stage {k} adds no I_A")
    return base, bits


def parameter_set(currents, stages, inputs, index, temp):
    """One temperature set of the parameter file, from the trim_dac, integrator and input stage runs."""
    values = {f"temp_t{index}": temp}
    gm, lag = lag_terms(INPUT_LOW_HZ, inputs["gm"][0], CUTOFF_HZ, inputs["gm"][1])
    values[f"input_gm_t{index}"] = gm
    values[f"input_lag_s_t{index}"] = lag
    values[f"hpf_ratio_t{index}"] = abs(inputs["hpf"][0])
    middle = stages[16]
    ratio, lag = lag_terms(LOW_HZ, middle["mirror"][0], cutoff_hz(16), middle["mirror"][1])
    values[f"mirror_ratio_t{index}"] = ratio
    values[f"mirror_lag_s_t{index}"] = lag
    for k in STAGES:
        design = DESIGNED[k]
        base, bits = dac_terms(currents, k)
        values[f"ia{k}_base_t{index}"] = base
        for bit, added in enumerate(bits):
            values[f"ia{k}_bit{bit}_t{index}"] = added
        integrator_leads, pickoff_leads, ias, unity_per_amps, losses = [], [], [], [], []
        for code in CODES:
            transfers = stages[code]
            w, loss, lead = integrator_terms(LOW_HZ, transfers[f"int{k}"][0], cutoff_hz(code), transfers[f"int{k}"][1])
            next_ratio, pickoff_lead = copy_terms(LOW_HZ, transfers[f"next{k}"][0], cutoff_hz(code),
                                                  transfers[f"next{k}"][1])
            feedback_ratio, _ = copy_terms(LOW_HZ, transfers[f"feedback{k}"][0], cutoff_hz(code),
                                           transfers[f"feedback{k}"][1])
            ia = currents[f"stage_ia{k}_code{code}"]
            integrator_leads.append(lead)
            pickoff_leads.append(pickoff_lead)
            ias.append(ia)
            unity_per_amps.append(w / ia)
            losses.append(loss)
            if code == 16:
                values[f"pick{k}_next_t{index}"] = next_ratio * design["ratio"] / design["next"]
                values[f"pick{k}_feedback_t{index}"] = feedback_ratio * design["ratio"]
        # w / I_A = unity_per_amp + unity_offset / I_A and loss = loss_ratio + loss_charge / I_A, like the leads
        values[f"int{k}_unity_per_amp_t{index}"], values[f"int{k}_unity_offset_t{index}"] = lead_fit(ias, unity_per_amps)
        values[f"int{k}_loss_ratio_t{index}"], values[f"int{k}_loss_charge_t{index}"] = lead_fit(ias, losses)
        values[f"int{k}_lead_s_t{index}"], values[f"int{k}_lead_charge_t{index}"] = lead_fit(ias, integrator_leads)
        values[f"pick{k}_lead_s_t{index}"], values[f"pick{k}_lead_charge_t{index}"] = lead_fit(ias, pickoff_leads)
    return values


def block_set(index, temp, vdd, reached):
    """The model's terms at one temperature and supply, from block runs alone; reached maps (code, temp, vdd) to
    the state file of a whole-filter run, a start only."""
    names = [f"{kind}{k}" for k in STAGES for kind in ("int", "next", "feedback")] + ["mirror"]
    label = f"{tag(temp)}_{vdd:g}v"
    text = run_block(f"dac_{label}", dac_deck(temp, vdd), temp, vdd, start_options(temp, vdd))
    currents = spice.values(text, [f"ia{k}_code{code}" for k in STAGES for code in DAC_CODES])
    stages = {}
    for code in CODES:
        options = start_options(temp, vdd, reached.get((code, temp, vdd)))
        text = run_block(f"stages_code{code}_{label}", stage_deck(temp, vdd, code), temp, vdd, options)
        currents.update(spice.values(text, [f"stage_ia{k}_code{code}" for k in STAGES]))
        stages[code] = complex_values(text, names, f"_code{code}")
    inputs = complex_values(run_block(f"input_{label}", input_deck(temp, vdd), temp, vdd, start_options(temp, vdd)),
                            ["gm", "hpf"])
    return parameter_set(currents, stages, inputs, index, temp)


def write_parameters(path, values, vdd):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = [f"# written by measure.model from block runs at corner {corner} and {vdd:g} V; do not edit"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# the model in icarus

def build_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not installed")
    for name in TESTBENCHES:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), str(MODEL),
                               str(ROOT / "model" / f"tb_{name}.sv")], capture_output=True, text=True)
        if done.returncode != 0:
            raise spice.SimulationError(f"iverilog failed on tb_{name}: {done.stdout}{done.stderr}")


def run_model(folder, name, params, names, **plusargs):
    command = ["vvp", "-n", str(folder / f"{name}.vvp"), f"+params={params}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"{' '.join(command)} failed: {done.stdout.strip()} {done.stderr.strip()}")
    return spice.values(done.stdout, names)


# the whole filter

def transistor_f3db(temp, vdd, code, state, target_db=HALF_POWER_DB, fixture_path=filter.FIXTURE):
    """The whole filter's LPF -3 dB point at one code, temperature and supply, and the state reached."""
    name = f"filter_code{code}_{tag(temp)}_{vdd:g}v"
    control = ["save v(lpp) v(lpn)", SWEEP, f"let gain = db({filter.LPF})", f"wrdata {name} gain"]
    _, state = filter.run_at(f"model comparison, code {code}", control, temp, vdd, code, name, fixture_path, state=state)
    return cutoff(spice.table(filter.folder() / name), target_db), state


def cutoff(rows, target_db=HALF_POWER_DB):
    """The first falling crossing of the first row's gain plus target_db, interpolated in log frequency."""
    if not rows:
        raise spice.SimulationError("a response needs at least two points")
    return trim.f3db(rows, rows[0][1] + target_db - trim.TARGET_DB)


def worst_error(cases):
    """The largest difference in percent of the model from the transistors and its case; cases maps
    (code, temp) to (model, transistor)."""
    if not cases:
        raise spice.SimulationError("no case to compare")
    errors = {}
    for case, (model, transistor) in cases.items():
        if not (model > 0 and transistor > 0):
            raise spice.SimulationError(f"case {case} has a cutoff that is not positive")
        errors[case] = 100 * (model / transistor - 1)
    worst = max(errors, key=lambda case: abs(errors[case]))
    return abs(errors[worst]), worst, errors


# ngspice runs in one model bench: four workers, and the codes 0 and 31 of a temperature side by side once
# code 16 is found there. The whole filter at 125 C is the longest chain (14 of the 35 minutes that the bench took
# at fast_hot when it ran one deck at a time), and the bench starts late in a sign-off run, because its rows come
# late in the specification; the fault runs of this bench have the machine almost to themselves
WORKERS = 4


def filter_chain(temp, vdd, state=None):
    """The whole filter's -3 dB point at codes 16, 0 and 31 at one temperature. Code 16 starts from the given state,
    else from the committed starting point, and codes 0 and 31 are walked from its state side by side."""
    found, reached = {}, {}
    found[(16, temp)], state = transistor_f3db(temp, vdd, 16, state)
    reached[(16, temp, vdd)] = state.nodeset if state is not None else None
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ends = {code: pool.submit(transistor_f3db, temp, vdd, code, state) for code in (0, 31)}
        for code, end in ends.items():
            found[(code, temp)], reached_state = end.result()
            reached[(code, temp, vdd)] = reached_state.nodeset if reached_state is not None else None
    return found, reached


def search_and_chain(vdd):
    """The tester's search on the transistors at 27 C and 3.3 V, then the 27 C chain at the corner's supply from
    its state, because the committed starting points hold 27 C at 3.3 V only."""
    code, state = tester_search()
    found, reached = filter_chain(27, vdd, state)
    return code, state, found, reached


def main():
    vdd, _ = filter.corner()
    folder = filter.folder()
    build_model(folder)
    supplies = [vdd] if math.isclose(vdd, trim.SEARCH_VDD) else [vdd, trim.SEARCH_VDD]

    # each job waits only on jobs submitted before it, which have started, so no worker waits on a queued job
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        hot = pool.submit(filter_chain, 125, vdd)
        warm = pool.submit(search_and_chain, vdd)
        cold = pool.submit(filter_chain, -40, vdd)

        def blocks(index, temp, supply):
            # a cold block deck starts from the whole filter's state there (start_options)
            reached = cold.result()[1] if temp < COLD_START_C and math.isclose(supply, vdd) else {}
            return block_set(index, temp, supply, reached)

        sets = {(supply, temp): pool.submit(blocks, index, temp, supply)
                for supply in supplies for index, temp in enumerate(TEMPERATURES)}
        transistor_code, search_state, transistors, _ = warm.result()
        transistors.update(cold.result()[0])
        transistors.update(hot.result()[0])
        params = {}
        for supply in supplies:
            values = {}
            for temp in TEMPERATURES:
                values.update(sets[(supply, temp)].result())
            params[supply] = write_parameters(folder / f"params_{supply:g}v.txt", values, supply)

    cases = {}
    for (code, temp), transistor in sorted(transistors.items(), key=lambda item: (TEMPERATURES.index(item[0][1]), item[0][0])):
        model = run_model(folder, "f3db", params[vdd], ["lpf_f3db_hz"], code=code, temp=temp)["lpf_f3db_hz"]
        cases[(code, temp)] = (model, transistor)
        print(f"f3db_model_code{code}_{tag(temp)}_mhz = {model / 1e6:.5f}")
        print(f"f3db_transistor_code{code}_{tag(temp)}_mhz = {transistor / 1e6:.5f}")
    error, (code, temp), _ = worst_error(cases)
    print(f"cutoff_error_pct = {error:.4f}")
    print(f"cutoff_worst_code = {code}")
    print(f"cutoff_worst_temp_c = {temp:g}")

    # the tester's search on the model, and its code on the transistors, walked from the search's own state
    model_code = int(run_model(folder, "trim", params[trim.SEARCH_VDD], ["code"], temp=trim.SEARCH_TEMP)["code"])
    trimmed, _ = transistor_f3db(trim.SEARCH_TEMP, trim.SEARCH_VDD, model_code, search_state, trim.TARGET_DB)
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"trimmed_f3db_mhz = {trimmed / 1e6:.5f}")


if __name__ == "__main__":
    spice.command("model", main)
