import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice, trim  # noqa: E402

OUT = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
JOBS = 2
LOAD_OHMS = 4e3
CORNERS = ("tt", "slow_cold", "fast_hot")
TRIM_CODES = (0, trim.MIDSCALE, trim.CODES - 1)
CUTOFF_LIMITS_MHZ = (4.37, 4.83)
THD_LIMIT_DB = -46

RUNS = {
    "response": ("benches/plots.toml", "response", "--corner", "tt"),
    "trimmed": ("signoff/foslogfilter.toml", "trimmed", "--corner", ",".join(CORNERS), "--samples", "0",
                "--at", "temp=-40,27,125"),
    "distortion": ("benches/plots.toml", "distortion", "--corner", "tt", "--at", "input_mvpp=50,100,200,300"),
    "noise": ("signoff/foslogfilter.toml", "noise", "--corner", "tt"),
}


def conditions(path):
    """Corner, temperature and parameters of one run, read from the header that signoff wrote for it."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text()
    title = text.split("\n", 1)[0].split()
    if len(title) < 2 or title[0] != "*":
        raise spice.SimulationError(f"{path} does not name its corner on its first line")
    temp = re.search(rf"(?m)^\.temp\s+({spice.NUMBER})\s*$", text)
    if not temp:
        raise spice.SimulationError(f"{path} sets no temperature")
    found = {"corner": title[1], "temp": float(temp[1])}
    for name, value in re.findall(rf"(?m)^\.param\s+(\w+)\s*=\s*({spice.NUMBER})\s*$", text):
        found[name] = float(value)
    return found


def runs(out, bench):
    """Every run of one bench in a signoff sim folder, as (conditions, folder)."""
    base = Path(out) / "spec" / bench
    folders = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise spice.SimulationError(f"no run of {bench} in {out}")
    return [(conditions(folder / "header.spice"), folder) for folder in folders]


def figures(folder, names):
    """The figures that a command bench printed in one run; a missing one fails."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} was not written")
    return spice.values(log.read_text(), names)


def only_run(out, bench):
    found = runs(out, bench)
    if len(found) != 1:
        raise spice.SimulationError(f"{out} holds {len(found)} runs of {bench}, not one")
    return found[0]


def responses(out):
    """LPF and HPF gain in dB against frequency for each trim code of the response run."""
    _, folder = only_run(out, "response")
    curves = {}
    for code in TRIM_CODES:
        rows = spice.table(folder / f"response_code{code}.txt", columns=3)
        cutoff = figures(folder, [f"lpf_f3db_code{code}_mhz"])[f"lpf_f3db_code{code}_mhz"]
        curves[code] = ([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows], cutoff)
    return curves


def cutoffs(out):
    """Trimmed LPF -3 dB point and code at each temperature, by corner, in the corners' order."""
    table = {}
    for found, folder in runs(out, "trimmed"):
        printed = figures(folder, ["code", "lpf_f3db_mhz"])
        table.setdefault(found["corner"], []).append((found["temp"], printed["lpf_f3db_mhz"], int(printed["code"])))
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise spice.SimulationError(f"no trimmed run at {', '.join(missing)}")
    return {corner: sorted(table[corner]) for corner in CORNERS}


def distortion(out):
    """LPF THD in dB against the differential input in mVpp, by rising input."""
    points = []
    for found, folder in runs(out, "distortion"):
        printed = figures(folder, ["input_mvpp", "lpf_thd_db"])
        if found.get("input_mvpp") != printed["input_mvpp"]:
            raise spice.SimulationError(f"{folder} ran at {printed['input_mvpp']:g} mVpp, not at its header's setting")
        points.append((printed["input_mvpp"], printed["lpf_thd_db"]))
    if len(points) < 2:
        raise spice.SimulationError("a THD curve needs at least two inputs")
    return sorted(points)


def noise_density(out):
    """LPF output noise current density in pA per root hertz against frequency, and the dynamic range printed
    by the same run. The deck writes the differential voltage density on the 4 kohm loads."""
    _, folder = only_run(out, "noise")
    rows = spice.table(folder / "noise_density.txt")
    if any(not row[1] >= 0 for row in rows):
        raise spice.SimulationError("noise_density.txt holds a negative or unreadable density")
    log = folder / "command.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} was not written")
    dynamic_range = spice.values(log.read_text(), ["dr_db"])["dr_db"]
    return [row[0] for row in rows], [row[1] / LOAD_OHMS * 1e12 for row in rows], dynamic_range


def netlist_kind(out):
    """Whether the run simulated the integrator core as extracted from its layout or as its schematic."""
    netlists = Path(out) / "netlists"
    if (netlists / "integrator_core.spice").is_file():
        return "extracted core"
    if (netlists / "integrator_core.schematic.spice").is_file():
        return "schematic"
    raise spice.SimulationError(f"{netlists} holds no integrator_core netlist")


def run_name(name, out):
    config, bench, *settings = RUNS[name]
    commit = (Path(out) / "commit").read_text().strip() if (Path(out) / "commit").is_file() else "unknown commit"
    return f"signoff sim {config} {bench} {' '.join(settings)}\n{netlist_kind(out)}, {commit}"


def simulate(name):
    out = OUT / name
    config, bench, *settings = RUNS[name]
    command = ["signoff", "sim", config, bench, *settings, "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    print("==", " ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"== {name}: exit {done.returncode}, {minutes:.1f} CPU minutes", flush=True)
    (out / "commit").write_text(revision() + "\n")
    return done.returncode


def revision():
    """The commit that a run was made at, with the tracked files that differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        return "unknown commit"
    files = changed.stdout.split()
    return f"commit {commit.stdout.strip()}" + (f" with {', '.join(files)} changed" if files else "")


def figure(title, out, name):
    from matplotlib import pyplot
    axes = pyplot.figure(figsize=(6.4, 4.0), dpi=100).add_subplot()
    axes.set_title(f"{title}\n{run_name(name, out)}", fontsize=7.5)
    axes.grid(True, which="both", linewidth=0.3)
    return axes


def save(axes, path):
    from matplotlib import pyplot
    axes.legend(fontsize=7)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=100, metadata={"Software": "scripts/datasheet_plots.py"})
    pyplot.close(axes.figure)
    print(f"wrote {path}")


def plot_response(out, path):
    axes = figure("LPF and HPF response at codes 0, 16 and 31, tt", out, "response")
    for (code, (frequencies, lpf, hpf, cutoff)), colour in zip(responses(out).items(), ("C0", "C1", "C2")):
        axes.semilogx(frequencies, lpf, colour, label=f"LPF, code {code}, -3 dB at {cutoff:.2f} MHz")
        axes.semilogx(frequencies, hpf, colour, linestyle="--", label=f"HPF, code {code}")
    axes.set_ylim(bottom=-80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, output across the loads over input (dB)")
    save(axes, path)


def plot_trimmed(out, path):
    axes = figure("trimmed LPF -3 dB point, nominal die, code found at 27 C and 3.3 V", out, "trimmed")
    axes.axhspan(*CUTOFF_LIMITS_MHZ, color="0.9", label="4.6 MHz within 5%")
    for corner, points in cutoffs(out).items():
        temps, values, codes = zip(*points)
        axes.plot(temps, values, "o-", label=f"{corner}, code {', '.join(str(code) for code in sorted(set(codes)))}")
    low, high = axes.get_ylim()
    axes.set_ylim(min(low, CUTOFF_LIMITS_MHZ[0] - 0.15), max(high, CUTOFF_LIMITS_MHZ[1] + 0.15))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("LPF -3 dB point (MHz)")
    save(axes, path)


def plot_distortion(out, path):
    axes = figure("LPF THD at 1 MHz against input, tt, code 16", out, "distortion")
    amplitudes, values = zip(*distortion(out))
    axes.plot(amplitudes, values, "o-", label="LPF THD")
    axes.axhline(THD_LIMIT_DB, color="C3", linestyle=":", label=f"{THD_LIMIT_DB} dB at 200 mVpp")
    axes.set_xlabel("differential input (mVpp)")
    axes.set_ylabel("THD (dB)")
    save(axes, path)


def plot_noise(out, path):
    frequencies, density, dynamic_range = noise_density(out)
    axes = figure(f"LPF output noise current, tt, code 16, dynamic range {dynamic_range:.1f} dB", out, "noise")
    axes.semilogx(frequencies, density, label="differential output, 10 kHz to 4.6 MHz")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise current density (pA/sqrt(Hz))")
    save(axes, path)


PLOTTERS = {"response": plot_response, "trimmed": plot_trimmed, "distortion": plot_distortion, "noise": plot_noise}


def main():
    parser = argparse.ArgumentParser(description="runs the datasheet's curves with signoff sim and plots them")
    parser.add_argument("names", nargs="*", metavar="RUN", help=f"some of {', '.join(RUNS)}; all by default")
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in build/plots")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.names if name not in RUNS]
    if unknown:
        parser.error(f"no run named {', '.join(unknown)}")
    names = arguments.names or list(RUNS)
    PLOTS.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in names:
        if not arguments.reuse and simulate(name) != 0:
            failed.append(f"signoff sim of {name}")
        try:
            PLOTTERS[name](OUT / name, PLOTS / f"{name}.png")
        except spice.SimulationError as error:
            failed.append(f"{name}: {error}")
    if failed:
        sys.exit("datasheet plots failed: " + "; ".join(failed))


if __name__ == "__main__":
    main()
