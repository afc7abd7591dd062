# ------------------------------------------------------------------
# ngspice.py  --  batch runs of generated decks
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def run(deck, minutes):
    """Run one deck in its own folder; return the log, or raise on any ngspice error."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or (bad := FATAL.search(text)):
        found = bad[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise MeasureError(f"{deck.name}: ngspice failed ({found.strip()}); see {log}")
    return text


def printed(text, name):
    """The last value printed as 'name = number' by a run, or an error."""
    found = [float(value) for key, value in VALUE.findall(text) if key.lower() == name.lower()]
    if not found:
        raise MeasureError(f"the run printed no value of {name}")
    return found[-1]
