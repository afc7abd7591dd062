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
