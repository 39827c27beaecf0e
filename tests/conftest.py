import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, with a plain header and no cells."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vicm=1.65\n.param vocm=1.65\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"HEADER": header, "NETLIST": netlist, "DIR": run, "VDD": "3.3", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return run
