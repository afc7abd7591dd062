#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py  --  compile and run the controller testbenches
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "ctrl_bench": {
        "sources": ["tb/ctrl_bench.sv", "tb/bench_window.sv", "rtl/burlock_ctrl.sv"],
        "figures": ["bench_failures", "bench_cases"],
    },
    "ctrl_reset": {
        "sources": ["tb/ctrl_reset.sv", "rtl/burlock_ctrl.sv"],
        "figures": ["unknown_outputs"],
    },
}


def run(name, out):
    bench = BENCHES[name]
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # Compile
    sources = [str(ROOT / source) for source in bench["sources"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", name, *sources],
                              capture_output=True, text=True)
    (out / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stdout.write(compiled.stdout + compiled.stderr)
        print(f"run.py: {name} did not compile", file=sys.stderr)
        return 1

    # Simulate
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    log = simulated.stdout + simulated.stderr
    (out / "run.log").write_text(log)
    sys.stdout.write(log)
    if simulated.returncode != 0:
        print(f"run.py: {name} ended with status {simulated.returncode}", file=sys.stderr)
        return 1

    # A figure printed twice or not at all is a broken run
    counts = {}
    for figure in bench["figures"]:
        found = re.findall(rf"^{figure} = (\d+)$", simulated.stdout, flags=re.MULTILINE)
        if len(found) != 1:
            print(f"run.py: {name} printed {len(found)} lines '{figure} = N', expected one", file=sys.stderr)
            return 1
        counts[figure] = int(found[0])

    if name == "ctrl_bench":
        failures, cases = wake_cases(out)
        print(f"failures = {counts['bench_failures'] + failures}")
        print(f"cases = {counts['bench_cases'] + cases}")
    return 0


# ------------------------------------------------------------------
# Wake-ups in the loop model
# ------------------------------------------------------------------
# The controller RTL inside the loop model, with the hand-written block
# figures of tests/cases/model_params, from a filter left at either rail.
PARAMS      = ROOT / "tests/cases/model_params"
WAKE_STOP_S = 4e-6
PERIOD_S    = 50e-9
ENABLES     = ["en_bias", "en_pump", "en_vco", "en_div"]


def wake_cases(out):
    """Runs each wake-up; returns (failures, cases)."""
    sys.path.insert(0, str(ROOT / "bench"))
    import model
    vdd = model.read_params(PARAMS)["vdd"]
    failures = 0
    for start, level in (("ground", 0.0), ("supply", vdd)):
        try:
            run = model.run_model(PARAMS, out, f"wake_{start}", stop_s=WAKE_STOP_S, start_v=level)
        except model.MeasureError as error:
            raise SystemExit(f"run.py: the loop model failed from the {start} rail: {error}") from None
        problem = wake_problem(run["events"])
        if problem:
            failures += 1
            print(f"failed: wake-up from the {start} rail: {problem}")
    return failures, 2


def wake_problem(events):
    """What is wrong with one wake-up, or None: the enables rise in order one cycle apart and stay high,
    and LOCK rises once and stays high."""
    rises = []
    for signal in ENABLES + ["lock"]:
        changes = [(time, value) for time, name, value in events if name == signal and time > 0]
        highs = [time for time, value in changes if value == 1]
        if len(highs) != 1 or changes[-1][1] != 1:
            return f"{signal} rose {len(highs)} times and ended at {changes[-1][1] if changes else 'none'}"
        rises.append(highs[0])
    steps = [later - earlier for earlier, later in zip(rises[:len(ENABLES)], rises[1:len(ENABLES)])]
    if any(abs(step - PERIOD_S) > 1e-12 for step in steps):
        return "enables not one reference cycle apart: " + ", ".join(f"{step * 1e9:.1f} ns" for step in steps)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile a controller testbench with Icarus and run it.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("out", nargs="?", help="run folder (default build/tb/BENCH)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "tb" / args.bench
    return run(args.bench, out.resolve())


if __name__ == "__main__":
    sys.exit(main())
