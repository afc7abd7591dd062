#!/usr/bin/env python3
# ------------------------------------------------------------------
# sweeps.py  --  mismatch and crossing sweeps, recorded in runs/
# ------------------------------------------------------------------
import argparse
import csv
import re
import math
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sweeps"

CROSSING_BENCHES = ["vco", "pfd", "pump_dc", "spo", "buffer_ac", "divider", "powerdown"]

# name, configuration, benches, options
MISMATCH = [
    ("mismatch_pump_dc", "signoff/burlock.toml", ["pump_dc"], ["--samples", "200", "--corner", "tt,ss_cold,ff_hot"]),
] + [(f"mismatch_spo_{corner}", "signoff/burlock.toml", ["spo"], ["--samples", "200", "--corner", corner])
     for corner in ("tt", "ss_cold", "ff_hot")]
CROSSINGS = [
    ("ss_cold_70C", "signoff/burlock.toml", CROSSING_BENCHES, ["--samples", "0", "--corner", "ss_cold", "--at", "temp=70"]),
    ("ff_hot_0C",   "signoff/burlock.toml", CROSSING_BENCHES, ["--samples", "0", "--corner", "ff_hot", "--at", "temp=0"]),
    ("ff_hot_1V7",  "signoff/burlock.toml", CROSSING_BENCHES, ["--samples", "0", "--corner", "ff_hot", "--at", "vdd=1.7"]),
    ("ss_rclow",    "sweeps/crossings.toml", CROSSING_BENCHES, ["--samples", "0", "--corner", "ss_rclow"]),
    ("ff_rchigh",   "sweeps/crossings.toml", CROSSING_BENCHES, ["--samples", "0", "--corner", "ff_rchigh"]),
]
NOT_BUILT = ["full transistor wake-up to lock at typical, against the model",
             "the model's long spur run at each corner"]


LABEL_NOTE = ("The pump core is simulated extracted in every bench through its layout key, and signoff labels a "
              "figure 'schematic' when any block of its bench is a schematic.")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------
# Limits of the rows
# ------------------------------------------------------------------
def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows, todo = {}, [ROOT / config]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        include = data.get("include", [])
        todo += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def command(config, benches, options, folder, cores):
    return ["signoff", "sim", config, *benches, *options, "--out", str(folder.relative_to(ROOT)), "-j", str(cores)]


def run(cases, cores):
    """Runs every case; a failing row is a result, a run that leaves no values is an error."""
    missing = []
    for name, config, benches, options in cases:
        folder = OUT / name
        words = command(config, benches, options, folder, cores)
        print("sweeps: " + shlex.join(words), flush=True)
        folder.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(words, cwd=ROOT, check=False, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
        (OUT / f"{name}.cmd").write_text(shlex.join(words) + "\n")
        if not (folder / "spec" / "values.csv").is_file():
            missing.append(name)
    return missing


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: no values")
    with path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values or set(values[0]) < {"row", "where", "value", "netlist"}:
        raise SweepError(f"{path}: no rows, or columns other than row, where, value, netlist")
    return values


def split_where(where):
    corner, _, sample = where.partition(" sample ")
    return corner, sample


def number(text, path):
    try:
        return float(text)
    except ValueError:
        raise SweepError(f"{path}: value {text!r} is not a number") from None


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def mismatch_table(values, rows):
    """Worst, mean and sigma over the samples of each row at each corner."""
    groups = {}
    for entry in values:
        corner, sample = split_where(entry["where"])
        if not sample:
            continue
        value = number(entry["value"], "mismatch")
        groups.setdefault((entry["row"], corner, entry["netlist"]), []).append(value)
    lines = ["| Row | Corner | Netlist | Samples | Worst | Mean | Sigma | Limit | Samples over the limit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (name, corner, netlist), samples in sorted(groups.items()):
        row = rows[name]
        mean = sum(samples) / len(samples)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / max(len(samples) - 1, 1))
        worst = max(samples, key=abs)
        failed = sum(not holds(row, x) for x in samples)
        lines.append(f"| {name} | {corner} | {netlist} | {len(samples)} | {worst:.4g} | {mean:.4g} | {sigma:.4g} | "
                     f"{limit_text(row)} | {failed} |")
    if len(lines) == 2:
        raise SweepError("mismatch: no sampled values")
    return lines


# Figures of sampled rows, which a crossing without mismatch does not judge
PRINTED = {"spo": [("offset_ps", "phase_offset"), ("common_excursion_mv", "steering_excursion")],
           "pump_dc": [("mismatch_pct", "cp_mismatch")]}


def printed_figures(folder, rows):
    """Rows for the figures that a bench's runs printed in their logs ("name = value")."""
    lines = []
    for bench, figures in PRINTED.items():
        runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
        if not runs:
            raise SweepError(f"{folder}: no run of {bench}")
        for run in runs:
            text = "".join(log.read_text(errors="replace") for log in (run / "run.log", run / "post.log") if log.is_file())
            for figure, row_name in figures:
                found = re.findall(rf"^{figure}\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", text, re.M)
                if not found:
                    raise SweepError(f"{run}: no {figure} printed")
                value = float(found[-1])
                row = rows[row_name]
                status = "met" if holds(row, abs(value)) else "missed"
                lines.append(f"| {{case}} | {row_name} (no mismatch) | {value:.4g} | extracted core | "
                             f"{limit_text(row)} | {status} |")
    return lines


def crossing_table(cases, rows_of):
    lines = ["| Case | Row | Value | Netlist | Limit | Status |", "|---|---|---|---|---|---|"]
    for name, config, benches, options in cases:
        folder = OUT / name
        try:
            values = read_values(folder)
        except SweepError as error:
            lines.append(f"| {name} | every row | not measured |  |  | fail: {error} |")
            continue
        rows = rows_of(config)
        for entry in values:
            row = rows[entry["row"]]
            value = number(entry["value"], folder)
            status = "met" if holds(row, value) else "missed"
            lines.append(f"| {name} | {entry['row']} | {value:.4g} | {entry['netlist']} | {limit_text(row)} | {status} |")
        try:
            lines += [line.format(case=name) for line in printed_figures(folder, rows)]
        except SweepError as error:
            lines.append(f"| {name} | sampled rows without mismatch | not measured |  |  | fail: {error} |")
        table = (folder / "spec" / "table.md").read_text() if (folder / "spec" / "table.md").is_file() else ""
        for line in table.splitlines():
            if "not measured" in line:
                lines.append(f"| {name} | {line.split('|')[1].strip()} | not measured |  |  | fail |")
    return lines


def ran(name):
    """The command line that made a case's run, as kept beside it."""
    kept = OUT / f"{name}.cmd"
    return kept.read_text().strip() if kept.is_file() else f"{name}: not run"


def write_record(path, title, commands, lines, extra=()):
    text = [f"# {title}", "",
            "Generated by tools/sweeps.py (`make sweeps`) from the runs below; do not edit by hand.", ""]
    text += ["Commands:", ""] + [f"- `{line}`" for line in commands] + [""]
    text += list(extra) + lines + [""]
    path.write_text("\n".join(text))
    print(f"sweeps: wrote {path.relative_to(ROOT)}")


def record(which):
    cache = {}

    def rows_of(config):
        if config not in cache:
            cache[config] = load_rows(config)
        return cache[config]

    if "mismatch" in which:
        values, missing = [], []
        for name, config, benches, options in MISMATCH:
            try:
                values += read_values(OUT / name)
            except SweepError as error:
                missing.append(f"{name}: {error}")
        lines = mismatch_table(values, rows_of(MISMATCH[0][1]))
        lines += [""] + [f"Not measured, {line}." for line in missing]
        write_record(ROOT / "runs" / "mismatch.md", "Mismatch sweep of the pump",
                     [ran(n) for n, c, b, o in MISMATCH], lines,
                     [LABEL_NOTE, ""])
    if "crossings" in which:
        lines = crossing_table(CROSSINGS, rows_of)
        write_record(ROOT / "runs" / "crossings.md", "Crossings of the corners",
                     [ran(n) for n, c, b, o in CROSSINGS], lines,
                     ["Each block's shortest bench at the crossings of the supply, temperature and process ranges, "
                      "without mismatch. ss_rclow and ff_rchigh are the corners of sweeps/crossings.toml. "
                      + LABEL_NOTE, ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="*", default=["mismatch", "crossings"], choices=["mismatch", "crossings"])
    parser.add_argument("--record-only", action="store_true", help="rewrite runs/ from the last runs")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("-j", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    for part in NOT_BUILT:
        print(f"sweeps: not built yet: {part}")
    missing = []
    if not args.record_only:
        cases = (MISMATCH if "mismatch" in args.part else []) + (CROSSINGS if "crossings" in args.part else [])
        if args.case:
            cases = [case for case in cases if case[0] in args.case]
            if not cases:
                raise SweepError("no case of that name")
        missing = run(cases, args.j)
    try:
        record(args.part)
    except SweepError as error:
        if not args.case:
            raise
        print(f"sweeps: not recorded yet: {error}")
    if missing:
        print("sweeps: no values from " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
