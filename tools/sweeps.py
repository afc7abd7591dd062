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

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sweeps"
TARGET_HZ = 2.4e9
REF_HZ = 20e6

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
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
OFFSET = [(f"offset_split_{corner}", "sweeps/offset.toml", ["spo_split"], ["--samples", "20", "--corner", corner])
          for corner in ("tt", "ss_cold", "ff_hot")]
OFFSET_PARTS = ["offset", "timing", "detector", "driver", "charge", "rest"]
OFFSET_WORST = 3
MODEL = [("wakeup_tt", "sweeps/wakeup.toml", ["wakeup"], ["--corner", "tt"]),
         ("model_corners", "signoff/burlock.toml", ["model"], ["--corner", ",".join(MODEL_CORNERS)])]
WAKE_EDGES = "spec/wakeup/tt/edges.csv"
WAKE_LOG = "spec/wakeup/tt/command.log"
SPUR_START_S = 4e-6
SPUR_CYCLES = 256
PARTS = ["mismatch", "crossings", "model", "offset"]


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


def split_samples(folder):
    """The parts of the offset that each sample of spo_split printed, by sample and control voltage."""
    runs = sorted((path for path in (folder / "spec" / "spo_split").glob("*_sample_*") if path.is_dir()),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SweepError(f"{folder}: no sample of spo_split")
    samples = []
    for path in runs:
        text = (path / "run.log").read_text(errors="replace") if (path / "run.log").is_file() else ""
        for level in ("low", "high"):
            parts = {}
            for name in OFFSET_PARTS + ["dummy", "mismatch"]:
                unit = {"dummy": "mv", "mismatch": "pct"}.get(name, "ps")
                found = re.findall(rf"^{name}_{level}_{unit}\s*=\s*(\S+)\s*$", text, re.M)
                if not found:
                    raise SweepError(f"{path}: no {name}_{level}_{unit} printed")
                parts[name] = number(found[-1], path)
            samples.append((path.name.rsplit("_", 1)[1], level, parts))
    return samples


def offset_table(corner, samples):
    """The samples of largest offset at one corner, with the parts of each."""
    worst = sorted(samples, key=lambda entry: abs(entry[2]["offset"]), reverse=True)[:OFFSET_WORST]
    lines = []
    for sample, level, parts in worst:
        vctrl = "0.5" if level == "low" else "1.2"
        lines.append(f"| {corner} | {sample} | {vctrl} | " + " | ".join(f"{parts[name]:.1f}" for name in OFFSET_PARTS)
                     + f" | {parts['mismatch']:.2f} | {parts['dummy']:.2f} |")
    return lines


def wake_edges(folder):
    """Time, VCTRL and frequency error at every REF edge of the transistor wake-up, and its hold level."""
    path, log = folder / WAKE_EDGES, folder / WAKE_LOG
    if not path.is_file() or not log.is_file():
        raise SweepError(f"{path.parent}: no wake-up run")
    with open(path) as handle:
        rows = [(number(row["time_s"], path), number(row["vctrl_v"], path), number(row["error_ppm"], path),
                 number(row["lock"], path)) for row in csv.DictReader(handle)]
    if not rows:
        raise SweepError(f"{path}: no edges")
    printed = {}
    for name in ("hold_v", "lock_time_us"):
        found = re.findall(rf"^{name} = (\S+)$", log.read_text(), flags=re.M)
        if len(found) != 1:
            raise SweepError(f"{log}: no {name}")
        printed[name] = number(found[0], log)
    return rows, printed


def wake_table(transistor, model):
    """The transistor and model wake-ups side by side at every REF edge of the transistor run."""
    times = [row[0] for row in transistor]
    model_vctrl = np.interp(times, model["time_s"], model["vctrl_v"])
    model_error = np.interp(times, model["time_s"], (model["frequency_hz"] / TARGET_HZ - 1) * 1e6)
    lines = ["| REF edge (ns) | VCTRL transistors (V) | VCTRL model (V) | Difference (mV) | Error transistors (ppm) "
             "| Error model (ppm) | LOCK transistors |", "|---|---|---|---|---|---|---|"]
    for (when, vctrl, error, lock), other, other_error in zip(transistor, model_vctrl, model_error):
        lines.append(f"| {when * 1e9:.1f} | {vctrl:.5f} | {other:.5f} | {1e3 * (other - vctrl):+.2f} | {error:+.0f} "
                     f"| {other_error:+.0f} | {int(lock)} |")
    worst = max(abs(other - row[1]) for row, other in zip(transistor, model_vctrl))
    return lines, worst


def model_record():
    """The wake-up at typical against the model, and the model's long spur run at each corner."""
    sys.path.insert(0, str(ROOT / "bench"))
    import model
    from measure import loop
    lines = []
    try:
        transistor, printed = wake_edges(OUT / MODEL[0][0])
        hold = printed["hold_v"]
        params = OUT / MODEL[1][0] / "spec/model/tt/params"
        stop = transistor[-1][0] + 1e-9
        run = model.run_model(params, OUT / "model_runs", "wakeup_tt", stop_s=stop, start_v=hold)
        table, worst = wake_table(transistor, run["trace"])
        lock_time = loop.lock_time_s(run["trace"], model.ENABLE_S, TARGET_HZ)
        lines += ["## Wake-up at typical", "",
                  f"Both runs start from ENABLE with the three filter nodes at the hold level, {hold:.4f} V. The model "
                  f"is fitted by the model bench at tt (run model_corners). The largest VCTRL difference at a REF edge "
                  f"is {1e3 * worst:.2f} mV. The lock time is {printed['lock_time_us']:.3f} us in the transistors and "
                  f"{lock_time * 1e6:.3f} us in the model.", ""]
        lines += table
    except (SweepError, model.MeasureError) as error:
        lines += ["## Wake-up at typical", "", f"Not measured, {error}."]
    lines += ["", "## Spur over a long record", "",
              f"The model from the hold level, its phase recorded over {SPUR_CYCLES} reference cycles from "
              f"{SPUR_START_S * 1e6:g} us, with each corner's own fit.", "",
              "| Corner | Spur (dBc) | Pump 20 MHz component (nA) |", "|---|---|---|"]
    for corner in MODEL_CORNERS:
        try:
            params = OUT / MODEL[1][0] / f"spec/model/{corner}/params"
            end = SPUR_START_S + SPUR_CYCLES / REF_HZ + model.RECORD_STEP / 2
            run = model.run_model(params, OUT / "model_runs", f"spur_{corner}", stop_s=end + 1e-9,
                                  record_from_s=SPUR_START_S, record_to_s=end)
            record = run["record"]
            spur = loop.spur_dbc(record["time_s"], record["phase_cycles"], REF_HZ, cycles=SPUR_CYCLES)
            current = loop.current_component_a(record["time_s"], record["charge_cos_c"], record["charge_sin_c"],
                                               REF_HZ, cycles=SPUR_CYCLES)
            lines.append(f"| {corner} | {spur:.2f} | {current * 1e9:.2f} |")
        except (SweepError, model.MeasureError) as error:
            lines.append(f"| {corner} | not measured, {error} | |")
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
    if "offset" in which:
        write_record(ROOT / "runs" / "offset.md", "Static phase offset split into its parts",
                     [ran(n) for n, c, b, o in OFFSET], offset_record(),
                     ["The three samples of largest offset at each corner, from bench/spo_split.sp, which measures "
                      "the settled second cycle as spo does and draws the same mismatch for a sample. Timing is the "
                      "DN switch gate's pulse width less the UP switch gate's at half supply with no input skew, "
                      "split into the PFD's own part (DNB low less UP high) and the drivers'. Pump charge is the "
                      "current mismatch of the paths steered alone, with VCTRL held, times the mean gate width, "
                      "with its sign. Rest is what is left: switching charge and the buffer's offset, whose "
                      "VDUMMY - VCTRL before the pulse is given. " + LABEL_NOTE, ""])
    if "model" in which:
        write_record(ROOT / "runs" / "model.md", "Model against the transistors, and the long spur run",
                     [ran(n) for n, c, b, o in MODEL], model_record(),
                     ["The transistor run is the whole macro with the pump core extracted and the other blocks as "
                      "schematics. " + LABEL_NOTE, ""])


def offset_record():
    lines = ["| Corner | Sample | VCTRL (V) | Offset (ps) | Timing (ps) | Detector (ps) | Drivers (ps) | Pump charge (ps) "
             "| Rest (ps) | Current mismatch (%) | VDUMMY - VCTRL (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, config, benches, options in OFFSET:
        corner = options[options.index("--corner") + 1]
        try:
            lines += offset_table(corner, split_samples(OUT / name))
        except SweepError as error:
            lines.append(f"| {corner} | not measured, {error} | | | | | | | | | |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="*", default=PARTS, choices=PARTS)
    parser.add_argument("--record-only", action="store_true", help="rewrite runs/ from the last runs")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("-j", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    missing = []
    if not args.record_only:
        cases = ((MISMATCH if "mismatch" in args.part else []) + (CROSSINGS if "crossings" in args.part else [])
                 + (MODEL if "model" in args.part else []) + (OFFSET if "offset" in args.part else []))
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
