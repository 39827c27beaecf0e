import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"could not be simulated successfully|iteration limit reached|"
                   r"no such vector|is not available or has zero length|Can't evaluate|Unable to open input file|^Too (?:few|many) parameters for subcircuit")

# ngspice's words for an operating point not found: by op itself, or by the one that an analysis starts with
LOST = re.compile(r"could not be simulated successfully|doAnalyses: Too many iterations without convergence")


class SimulationError(RuntimeError):
    pass


def header_text(temp=None, vdd=None):
    """The corner's models, temperature and parameters, and the cells, as signoff hands them to a command. A
    temperature or supply given here replaces the corner's in the header itself, because ngspice converges on
    this netlist at a temperature set when the deck is read more often than after 'option temp'."""
    parts = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{variable} names no file")
        parts.append(f'.include "{path}"')
    if temp is None and vdd is None:
        return "\n".join(parts)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", header)
        if not count:
            raise SimulationError("the header sets no temperature")
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
        if not count:
            raise SimulationError("the header sets no supply")
    return "\n".join([header, parts[1]])


def run(deck, folder, name, messages_apart=False):
    """Run one deck in batch mode and return its output. Any ngspice error fails the run.
    The output goes straight to the log, so a run that is stopped from outside still leaves one. With
    messages_apart, ngspice's messages go to NAME.err, because they are not buffered and can split a line of
    the buffered output; both are checked for errors, and the output alone is returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    try:
        with log.open("w") as output, (messages.open("w") if messages_apart else open(os.devnull)) as apart:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                  stderr=apart if messages_apart else subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    text = log.read_text()
    checked = text + (messages.read_text() if messages_apart else "")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    if match := ERROR.search(checked):
        raise SimulationError(f"{name}: {match.group(0).strip()}, see {log}")
    return text


def run_or_lost(deck, folder, name):
    """run(), except that a lost operating point gives None; any other failure still raises."""
    try:
        return run(deck, folder, name)
    except SimulationError:
        log = Path(folder) / f"{name}.log"
        if log.is_file() and LOST.search(log.read_text()):
            return None
        raise


def command(name, main):
    """Runs a bench command's main with its arguments; a failed simulation ends it non-zero with its reason."""
    import sys
    try:
        main(*sys.argv[1:])
    except SimulationError as error:
        sys.exit(f"{name}: {error}")


def values(text, names):
    """The printed figures 'name = number' for each name asked for; a missing one fails."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not hits:
            raise SimulationError(f"no value printed for {name}")
        found[name] = float(hits[-1])
    return found


def table(path, columns=2):
    """Rows of numbers written by wrdata; a short, empty or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"{path.name}: unreadable line {line.strip()!r}") from error
        if len(numbers) < columns:
            raise SimulationError(f"{path.name}: short line {line.strip()!r}")
        rows.append(numbers)
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds fewer than two rows")
    return rows
