#!/usr/bin/env python3
# ------------------------------------------------------------------
# bench_times.py  --  ngspice time of each bench in a signoff run
# ------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

# Decks: ngspice's own total at exit. Commands: the CPU time that they print of their ngspice runs.
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([\d.]+)|^ngspice_cpu_s = ([\d.]+)", re.M)


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"no bench runs under {spec}")
        return 1
    seconds, runs = defaultdict(float), defaultdict(int)
    for log in sorted(spec.glob("*/*/**/*.log")):
        bench = log.relative_to(spec).parts[0]
        for match in ELAPSED.finditer(log.read_text(errors="replace")):
            seconds[bench] += float(match[1] or match[2])
            runs[bench] += 1
    if not seconds:
        print(f"no ngspice run times found under {spec}")
        return 1

    # ngspice runs one thread each, so its elapsed time is its CPU time
    print(f"{'bench':<14}{'ngspice runs':>14}{'CPU minutes':>14}")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"{bench:<14}{runs[bench]:>14}{seconds[bench] / 60:>14.1f}")
    print(f"{'total':<14}{sum(runs.values()):>14}{sum(seconds.values()) / 60:>14.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/burlock"))
