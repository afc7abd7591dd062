#!/usr/bin/env python3
# ------------------------------------------------------------------
# bench_times.py  --  time of each bench in a signoff run
# ------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^(?:total_cpu_s|ngspice_cpu_s) = ([\d.]+)", re.M)


def run_seconds(folder):
    """Seconds of one run: the CPU time that a command prints, else the span from its command file to its log."""
    for name in ("command", "run"):
        log, started = folder / f"{name}.log", folder / f"{name}.log.cmd"
        if log.is_file() and started.is_file():
            printed = CPU.findall(log.read_text(errors="replace"))
            if printed:
                return float(printed[-1])
            return log.stat().st_mtime - started.stat().st_mtime
    return None


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"no bench runs under {spec}")
        return 1
    seconds, runs = defaultdict(float), defaultdict(int)
    for point in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        found = run_seconds(point)
        if found is None:
            print(f"no log with a start and an end in {point}")
            return 1
        seconds[point.parent.name] += found
        runs[point.parent.name] += 1
    if not seconds:
        print(f"no bench runs found under {spec}")
        return 1

    # Each ngspice run has one thread, so its span is its CPU time; the command benches print their own.
    print(f"{'bench':<14}{'runs':>8}{'CPU minutes':>14}")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"{bench:<14}{runs[bench]:>8}{seconds[bench] / 60:>14.1f}")
    print(f"{'total':<14}{sum(runs.values()):>8}{sum(seconds.values()) / 60:>14.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/burlock"))
