import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|is not available or has zero length|Can't evaluate|Unable to open input file|^Too (?:few|many) parameters for subcircuit")


class SimulationError(RuntimeError):
    pass


def header_text():
    """The corner's models, temperature and parameters, and the cells, as signoff hands them to a command."""
    parts = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{variable} names no file")
        parts.append(f'.include "{path}"')
    return "\n".join(parts)


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its output. Any ngspice error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    if match := ERROR.search(text):
        raise SimulationError(f"{name}: {match.group(0).strip()}")
    return text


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
