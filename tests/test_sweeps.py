# ------------------------------------------------------------------
# test_sweeps.py  --  sweep records from known values
# ------------------------------------------------------------------
import numpy as np
import pytest

from tools import sweeps

ROWS = {"phase_offset": {"name": "phase_offset", "max": 40, "unit": "ps"}}


def entries(values, corner="tt"):
    return [{"row": "phase_offset", "where": f"{corner} sample {index}", "value": str(value), "netlist": "extracted"}
            for index, value in enumerate(values)]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_mismatch_statistics():
    line = sweeps.mismatch_table(entries([10, -20, 30, 60]), ROWS)[2]
    name, corner, netlist, count, worst, mean, sigma, limit, failed = cells(line)
    assert (name, corner, netlist, count) == ("phase_offset", "tt", "extracted", "4")
    assert float(worst) == 60
    assert float(mean) == 20
    assert float(sigma) == pytest.approx(33.665, rel=1e-3)
    assert limit == "at most 40 ps"
    assert failed == "1"


@pytest.mark.parametrize("values", [[-50, 45], [45, -50]])
def test_worst_by_magnitude_in_either_order(values):
    worst = cells(sweeps.mismatch_table(entries(values), ROWS)[2])[4]
    assert float(worst) == -50


def test_corners_kept_apart():
    lines = sweeps.mismatch_table(entries([1, 2]) + entries([30, 31], "ss_cold"), ROWS)
    assert [cells(line)[1] for line in lines[2:]] == ["ss_cold", "tt"]


def test_garbled_value_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.mismatch_table(entries(["12.5ps"]), ROWS)


def test_no_samples_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.mismatch_table([{"row": "phase_offset", "where": "tt", "value": "3", "netlist": "schematic"}], ROWS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_values(tmp_path)


CROSSING_ROWS = {"phase_offset": {"max": 40, "unit": "ps"}, "steering_excursion": {"max": 150, "unit": "mV"},
                 "cp_mismatch": {"max": 8, "unit": "%"}}


def write_run(folder, bench, name, text):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_printed_figures_of_a_crossing(tmp_path):
    write_run(tmp_path, "spo", "ff_hot_temp_0", "offset_low_ps = -55.0\noffset_ps = -42.5\ncommon_excursion_mv = 120\n")
    write_run(tmp_path, "pump_dc", "ff_hot_temp_0", "mismatch_pct = 2.5e+00\n")
    lines = [line.format(case="ff_hot_0C") for line in sweeps.printed_figures(tmp_path, CROSSING_ROWS)]
    assert [cells(line)[1:3] + [cells(line)[5]] for line in lines] == [
        ["phase_offset (no mismatch)", "-42.5", "missed"],
        ["steering_excursion (no mismatch)", "120", "met"],
        ["cp_mismatch (no mismatch)", "2.5", "met"]]


def test_printed_figure_missing_fails(tmp_path):
    write_run(tmp_path, "spo", "tt", "offset_low_ps = 3\n")
    write_run(tmp_path, "pump_dc", "tt", "mismatch_pct = 1\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.printed_figures(tmp_path, CROSSING_ROWS)


def test_wake_edges(tmp_path):
    edges = tmp_path / sweeps.WAKE_EDGES
    edges.parent.mkdir(parents=True)
    edges.write_text("time_s,vctrl_v,vtune_v,error_ppm,lock\n"
                     "3.1e-07,0.816500,0.816500,-812.4,0\n"
                     "3.6e-07,0.816400,0.816450,-640.0,1\n")
    (tmp_path / sweeps.WAKE_LOG).write_text("hold_v = 0.816538\nlock_time_us = 1.2\n")
    rows, printed = sweeps.wake_edges(tmp_path)
    assert printed == {"hold_v": 0.816538, "lock_time_us": 1.2}
    assert rows == [(3.1e-07, 0.8165, -812.4, 0.0), (3.6e-07, 0.8164, -640.0, 1.0)]


def test_wake_edges_missing_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.wake_edges(tmp_path)


def test_wake_table_interpolates_the_model():
    transistor = [(1e-7, 0.80, -100.0, 0.0), (1.5e-7, 0.81, 50.0, 1.0)]
    model = {"time_s": np.array([0.0, 2e-7]), "vctrl_v": np.array([0.80, 0.82]),
             "frequency_hz": np.array([2.4e9, 2.4e9 * (1 + 200e-6)])}
    lines, worst = sweeps.wake_table(transistor, model)
    assert [cells(line) for line in lines[2:]] == [["100.0", "0.80000", "0.81000", "+10.00", "-100", "+100", "0"],
                                                   ["150.0", "0.81000", "0.81500", "+5.00", "+50", "+150", "1"]]
    assert abs(worst - 0.01) < 1e-12


def split_log(offset_low, offset_high):
    lines = []
    for level, offset in (("low", offset_low), ("high", offset_high)):
        for name in sweeps.OFFSET_PARTS:
            value = offset if name == "offset" else offset / 2 if name == "timing" else 1.0
            lines.append(f"{name}_{level}_ps = {value:.6e}")
        lines += [f"dummy_{level}_mv = 2.5", f"mismatch_{level}_pct = -1.25"]
    return "\n".join(lines) + "\n"


def split_folder(tmp_path, logs):
    for index, text in enumerate(logs, start=1):
        run = tmp_path / "spec" / "spo_split" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return tmp_path


def test_offset_split_worst_first(tmp_path):
    folder = split_folder(tmp_path, [split_log(5, -31), split_log(12, 3), split_log(-20, 8)])
    lines = sweeps.offset_table("tt", sweeps.split_samples(folder))
    assert [cells(line)[:4] for line in lines] == [["tt", "1", "1.2", "-31.0"], ["tt", "3", "0.5", "-20.0"],
                                                   ["tt", "2", "0.5", "12.0"]]
    assert cells(lines[0])[4] == "-15.5"
    assert cells(lines[0])[-2:] == ["-1.25", "2.50"]


def test_offset_split_missing_part_fails(tmp_path):
    text = "\n".join(line for line in split_log(5, 6).split("\n") if not line.startswith("driver_high"))
    with pytest.raises(sweeps.SweepError):
        sweeps.split_samples(split_folder(tmp_path, [text]))


def test_offset_split_garbled_part_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.split_samples(split_folder(tmp_path, [split_log(5, 6).replace("rest_low_ps = ", "rest_low_ps = x")]))


def test_offset_split_no_runs_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.split_samples(tmp_path)
