"""A whole-filter deck of benches/ run as a bench command, so that it finds its operating point through the starts
of measure.filter.run_at (the generated nodeset, ngspice's own guess) and fails only when none converges.

The deck stays a plain ngspice deck: a title, '.include filter_fixture.sp', its sources and one .control block.
Its sources and control lines run on the fixture at code 16, the fixture's own code, at the corner that signoff
sets. The figures it prints ('name = number') are printed again here, and its output is kept as run.log, the
name that the post scripts read, which then run in the same folder."""
import re
import subprocess
import sys
from pathlib import Path

from . import filter, spice, trim

FIXTURE_LINE = re.compile(r'^\.include\s+"?filter_fixture\.sp"?\s*$')
# deck() of measure.filter writes these two lines itself
OWN_LINES = ("optran ", "set wr_singlescale")
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({spice.NUMBER})\s*$")


def parts(path):
    """The title, the source lines and the control lines of a deck; a deck of another shape fails."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no deck {path}")
    lines = path.read_text().splitlines()
    try:
        include = next(index for index, line in enumerate(lines) if FIXTURE_LINE.match(line.strip()))
        begin = lines.index(".control")
        end = lines.index(".endc")
    except (StopIteration, ValueError) as error:
        raise spice.SimulationError(f"{path} needs '.include filter_fixture.sp', '.control' and '.endc'") from error
    if not 0 < include < begin < end:
        raise spice.SimulationError(f"{path} is not title, fixture, sources, control")
    sources = [line for line in lines[include + 1:begin] if line.strip() and not line.startswith("*")]
    control = [line for line in lines[begin + 1:end] if not line.startswith(OWN_LINES)]
    if not sources:
        raise spice.SimulationError(f"{path} has no input sources")
    return lines[0], sources, control


def figures(text):
    """The lines of ngspice's output that print one figure each."""
    return [f"{match[1]} = {match[2]}" for line in text.splitlines() if (match := FIGURE.match(line))]


def main(path, *post, fixture_path=filter.FIXTURE):
    vdd, temp = filter.corner()
    title, sources, control = parts(filter.ROOT / path)
    text, _ = filter.run_at(title, control, temp, vdd, trim.MIDSCALE, Path(path).stem, fixture_path, sources)
    (filter.folder() / "run.log").write_text(text)
    for line in figures(text):
        print(line)
    if post:
        done = subprocess.run([sys.executable, "-m", *post], cwd=filter.ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise spice.SimulationError(f"{' '.join(post)} exited with {done.returncode}: {done.stderr.strip()}")
        print(done.stdout, end="")


if __name__ == "__main__":
    spice.command("deck", main)
