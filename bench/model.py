#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  --  loop model runs: margin, lock time, LOCK and spur
# ------------------------------------------------------------------
import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure import loop, margin  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

MODEL       = ROOT / "build/model/burlock_model.vvp"
ENABLE_S    = 2e-9
REF_DELAY_S = 10e-9
WAKE_S      = 6e-6
RECORD_S    = 4e-6
RECORD_STEP = 1e-9
REF_STOP_S  = 4e-6
DROP_S      = 1e-6
TIMEOUT_S   = 600

# Wake-ups start from the hold level and from either rail, the latter
# for a filter that leaked down or a sleep too short to reach the hold.
STARTS = {"hold": None, "ground": 0.0, "supply": "vdd"}


# ------------------------------------------------------------------
# Running the model
# ------------------------------------------------------------------
def read_params(folder):
    values = {}
    path = Path(folder) / "params.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in {line!r}") from None
    return values


def run_model(params_folder, out_folder, name="model", stop_s=WAKE_S, start_v=None, ctrl_v=None, zero_v=None,
              tune_v=None, enable_s=ENABLE_S, ref_delay_s=REF_DELAY_S, ref_stop_s=None, replica_s=None,
              skew_s=None, record_from_s=None, record_to_s=None, record_step_s=RECORD_STEP, step_s=None):
    """One run of the loop model; returns its trace, events and, when asked for, its phase record.

    start_v sets all three filter nodes (the hold level when None) and ctrl_v, zero_v and tune_v preset
    single nodes. replica_s delays REF into the PFD. skew_s runs PFD, pump and filter open loop, with fb
    as REF delayed by the skew and the VCO off. The options are those of model/README.md.
    """
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL} is not built (make model-build)")
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    trace = out_folder / f"{name}.txt"
    options = {"start_v": start_v, "ctrl_v": ctrl_v, "zero_v": zero_v, "tune_v": tune_v, "enable_s": enable_s,
               "ref_delay_s": ref_delay_s, "ref_stop_s": ref_stop_s, "replica_s": replica_s, "skew_s": skew_s,
               "record_from_s": record_from_s, "record_to_s": record_to_s, "record_step_s": record_step_s,
               "step_s": step_s}
    command = ["vvp", "-n", str(MODEL), f"+params={Path(params_folder).resolve()}", f"+trace={trace}",
               f"+stop_s={stop_s:.9e}"]
    command += [f"+{key}={value:.9e}" for key, value in options.items() if value is not None]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (out_folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise MeasureError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    found = {"trace": loop.read_columns(trace), "events": loop.read_events(f"{trace}.events"),
             "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}
    if record_from_s is not None:
        found["record"] = loop.read_columns(f"{trace}.phase")
    return found


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def wake_figures(run, target_hz):
    trace, events = run["trace"], run["events"]
    lock_time = loop.lock_time_s(trace, ENABLE_S, target_hz)
    rise, error = loop.lock_rise(trace, events, ENABLE_S, target_hz)
    return {"lock_time_us": lock_time * 1e6, "lock_rise_us": rise * 1e6, "lock_error_ppm": error,
            "lock_margin_us": (rise - lock_time) * 1e6,
            "divider_start_ns": loop.divider_start_s(events, ENABLE_S) * 1e9}


def worst(figures, base, unit):
    """The largest of base_START_unit over the starts."""
    found = [figures[f"{base}_{start}_{unit}"] for start in STARTS if f"{base}_{start}_{unit}" in figures]
    if len(found) != len(STARTS):
        raise MeasureError(f"{base}_{unit} is missing for a start")
    return max(found)


def loop_figures(params_folder, params):
    """Crossover and phase margin of the fitted loop, continuous and sampled."""
    folder = Path(params_folder)
    values = margin.loop_values(params, margin.read_rows(folder / "vco_table.txt", 2),
                                margin.read_rows(folder / "pump_table.txt", 3))
    crossover, phase = margin.continuous_margin(values)
    sampled_crossover, sampled_phase = margin.sampled_margin(values)
    return {"loop_icp_ua": values["icp_a"] * 1e6, "loop_kvco_ghz_per_v": values["kvco_hz_per_v"] / 1e9,
            "crossover_mhz": crossover / 1e6, "phase_margin_deg": phase,
            "sampled_crossover_mhz": sampled_crossover / 1e6, "sampled_phase_margin_deg": sampled_phase}


def measure_corner(params_folder, out_folder):
    params = read_params(params_folder)
    try:
        ref_hz, target_hz, vdd = params["ref_hz"], params["ref_hz"] * params["divide"], params["vdd"]
    except KeyError as missing:
        raise MeasureError(f"params.txt has no {missing}") from None
    record_to = RECORD_S + loop.SPUR_CYCLES / ref_hz + RECORD_STEP / 2
    figures, cpu = loop_figures(params_folder, params), 0.0

    for start, level in STARTS.items():
        level = vdd if level == "vdd" else level
        options = {}
        if start == "hold":
            options = {"record_from_s": RECORD_S, "record_to_s": record_to, "stop_s": record_to + 1e-9}
        run = run_model(params_folder, out_folder, f"wake_{start}", start_v=level, **options)
        cpu += run["cpu_s"]
        for key, value in wake_figures(run, target_hz).items():
            base, unit = key.rsplit("_", 1)
            figures[f"{base}_{start}_{unit}"] = value
        if start == "hold":
            figures["wake_overshoot_ppm"] = margin.overshoot_ppm(run["trace"], target_hz)
            record = run["record"]
            figures["spur_dbc"] = loop.spur_dbc(record["time_s"], record["phase_cycles"], ref_hz)
            figures["pulse_20mhz_na"] = loop.current_component_a(record["time_s"], record["charge_cos_c"],
                                                                 record["charge_sin_c"], ref_hz) * 1e9

    run = run_model(params_folder, out_folder, "ref_stop", ref_stop_s=REF_STOP_S, stop_s=REF_STOP_S + DROP_S)
    cpu += run["cpu_s"]
    drop, fb_edges = loop.lock_drop_s(run["trace"], run["events"])
    figures["lock_drop_ns"] = drop * 1e9
    figures["lock_drop_fb_edges"] = fb_edges

    figures["lock_time_us"] = worst(figures, "lock_time", "us")
    figures["divider_start_ns"] = worst(figures, "divider_start", "ns")
    figures["model_cpu_s"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop model at one corner")
    parser.add_argument("--params", type=Path, help="a folder of model files to use instead of a fit")
    parser.add_argument("--out", type=Path, help="run folder (the bench's own under signoff)")
    options = parser.parse_args()
    if options.params:
        params_folder, out_folder = options.params, options.out or Path("build/model/runs")
    else:
        import fit
        import synth
        environment = synth.environment()
        out_folder = options.out or environment["dir"]
        params_folder = out_folder / "params"
        fit.fit_corner(environment, params_folder)
        print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    figures = measure_corner(params_folder, out_folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"total_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
