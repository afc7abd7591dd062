# ------------------------------------------------------------------
# ngspice.py  --  batch runs of generated decks
# ------------------------------------------------------------------
import re
import subprocess
import time
from pathlib import Path

from .waveform import MeasureError

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|too (few|many) parameters", re.I | re.M)
REFERENCE = re.compile(r"Reference value\s*:\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
POLL_S = 5
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def run(deck, minutes, progress=None):
    """Run one deck in its own folder; return the log, or raise on any ngspice error.

    The log is written as the run goes. With progress given, it is called every few seconds with the last
    simulated time that ngspice reported, or None where its progress report is turned off (norefvalue).
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    deadline = time.monotonic() + minutes * 60
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                process.wait(timeout=POLL_S)
                break
            except subprocess.TimeoutExpired:
                pass
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise MeasureError(f"{deck.name}: ngspice ran past {minutes} minutes")
            if progress:
                times = simulated_times(log.read_text(errors="replace"))
                progress(times[-1] if times else None)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or (bad := FATAL.search(text)):
        found = bad[0] if process.returncode == 0 else f"exit code {process.returncode}"
        raise MeasureError(f"{deck.name}: ngspice failed ({found.strip()}); see {log}")
    return text


def simulated_times(text):
    """The simulated times that ngspice reported as it ran, in seconds."""
    return [float(value) for value in REFERENCE.findall(text)]


def printed(text, name):
    """The last value printed as 'name = number' by a run, or an error."""
    found = [float(value) for key, value in VALUE.findall(text) if key.lower() == name.lower()]
    if not found:
        raise MeasureError(f"the run printed no value of {name}")
    return found[-1]
