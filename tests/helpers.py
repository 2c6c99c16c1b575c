# =============================================================================
# helpers.py - shared helpers of the project's tests
# =============================================================================
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the check cannot run"
    return path


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_deck(deck, timeout=300):
    ngspice = require_tool("ngspice")
    deck = pathlib.Path(deck)
    return subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent,
                          capture_output=True, text=True, timeout=timeout)
