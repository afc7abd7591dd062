# ------------------------------------------------------------------
# test_sweeps.py  --  sweep records from known values
# ------------------------------------------------------------------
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
