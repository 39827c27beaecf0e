import argparse
import concurrent.futures
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESPONSE = ROOT / "build" / "model" / "response.vvp"
CODES = (0, 16, 31)
TEMPERATURES = (-40, 27, 125)
START_HZ = 100e3
STOP_HZ = 100e6
PER_DECADE = 10
ORDER = 5
FIT_SPAN_DB = 40.0
GRID_POINTS = 400
REFINEMENTS = 80
GAINS = ("lpf_gain", "hpf_gain", "lpf_dc_gain")


class FitError(Exception):
    pass


def frequencies(start=START_HZ, stop=STOP_HZ, per_decade=PER_DECADE):
    """Log-spaced points from start to stop, both included."""
    if not 0 < start < stop or per_decade < 1:
        raise FitError(f"no sweep from {start:g} to {stop:g} Hz at {per_decade} a decade")
    count = round(math.log10(stop / start) * per_decade)
    return [start * (stop / start) ** (n / count) for n in range(count + 1)]


def butterworth_db(kind, ratio):
    """Magnitude of the fifth-order Butterworth low-pass or high-pass at f / fc, in dB."""
    rolloff = -10 * math.log10(1 + ratio ** (2 * ORDER))
    if kind == "lpf":
        return rolloff
    if kind == "hpf":
        return 20 * ORDER * math.log10(ratio) + rolloff
    raise FitError(f"no Butterworth response named {kind}")


def parse(text, names):
    """The 'name = number' lines of a testbench, every one of names present, nothing else."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise FitError(f"unparsed testbench line: {line!r}")
        try:
            number = float(parts[1])
        except ValueError:
            raise FitError(f"unparsed testbench line: {line!r}") from None
        if not math.isfinite(number):
            raise FitError(f"testbench value is not finite: {line!r}")
        values[parts[0].strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"testbench printed no {', '.join(missing)}")
    return values


def response(params, code, temp, frequency, vvp=RESPONSE):
    """LPF and HPF gain at one tone and the LPF DC gain, from the model's response testbench."""
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+code={code}", f"+temp={temp}",
               f"+freq={frequency:.9g}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise FitError("vvp is not installed") from None
    if run.returncode != 0:
        raise FitError(f"{' '.join(command)} failed ({run.returncode}): {run.stdout.strip()} {run.stderr.strip()}")
    return parse(run.stdout, GAINS)


def fit(kind, rows):
    """Fifth-order Butterworth fitted in dB to (frequency, gain) rows within FIT_SPAN_DB of the
    largest gain. Returns the fitted cutoff, the fitted gain in dB and the largest deviation in dB."""
    if any(not (gain > 0 and math.isfinite(gain)) or not frequency > 0 for frequency, gain in rows):
        raise FitError(f"{kind} response has a gain that is not positive")
    measured = [(frequency, 20 * math.log10(gain)) for frequency, gain in rows]
    top = max(level for _, level in measured)
    used = [(frequency, level) for frequency, level in measured if level >= top - FIT_SPAN_DB]
    if len(used) < 3:
        raise FitError(f"{kind} response has fewer than 3 points within {FIT_SPAN_DB:g} dB of its largest")

    def residuals(cutoff):
        errors = [level - butterworth_db(kind, frequency / cutoff) for frequency, level in used]
        offset = sum(errors) / len(errors)
        return offset, [error - offset for error in errors]

    def cost(log_cutoff):
        return sum(error * error for error in residuals(math.exp(log_cutoff))[1])

    # coarse grid over the sweep, then golden section between the best point's neighbours
    low = math.log(min(frequency for frequency, _ in rows))
    high = math.log(max(frequency for frequency, _ in rows))
    grid = [low + (high - low) * n / (GRID_POINTS - 1) for n in range(GRID_POINTS)]
    best = min(range(GRID_POINTS), key=lambda n: cost(grid[n]))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, GRID_POINTS - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(REFINEMENTS):
        inner_left = right - golden * (right - left)
        inner_right = left + golden * (right - left)
        if cost(inner_left) <= cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    cutoff = math.exp((left + right) / 2)
    offset, errors = residuals(cutoff)
    return cutoff, offset, max(abs(error) for error in errors)


def sweep(params, code, temp, points, jobs, vvp=RESPONSE):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda frequency: response(params, code, temp, frequency, vvp), points))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Butterworth fit of the model's LPF and HPF")
    parser.add_argument("params", type=Path, help="parameter file written by the model bench")
    parser.add_argument("--record", type=Path, help="also write the table to this file")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vvp", type=Path, default=RESPONSE)
    arguments = parser.parse_args(argv)
    if not arguments.params.is_file():
        raise FitError(f"no parameter file {arguments.params}")
    if not arguments.vvp.is_file():
        raise FitError(f"no {arguments.vvp}, run make model first")

    points = frequencies(START_HZ, STOP_HZ, PER_DECADE)
    lines = [f"# Butterworth fit of the model on {arguments.params}, {len(points)} points from "
             f"{START_HZ:g} to {STOP_HZ:g} Hz, within {FIT_SPAN_DB:g} dB of each output's largest gain",
             f"{'output':<6} {'code':>4} {'temp_c':>6} {'cutoff_hz':>12} {'gain_db':>9} {'deviation_db':>12}"]
    print("\n".join(lines), flush=True)
    for temp in TEMPERATURES:
        for code in CODES:
            results = sweep(arguments.params, code, temp, points, arguments.jobs, arguments.vvp)
            for kind in ("lpf", "hpf"):
                rows = [(frequency, result[f"{kind}_gain"]) for frequency, result in zip(points, results)]
                cutoff, offset, deviation = fit(kind, rows)
                line = f"{kind:<6} {code:>4} {temp:>6} {cutoff:>12.6g} {offset:>9.3f} {deviation:>12.4f}"
                lines.append(line)
                print(line, flush=True)
    if arguments.record:
        arguments.record.parent.mkdir(parents=True, exist_ok=True)
        arguments.record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"model_fit: {error}")
