#!/usr/bin/env python3
# ------------------------------------------------------------------
# spo_offset.py  --  static phase offset from the spo charges
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.charge import excursion, worst_magnitude, zero_charge_skew  # noqa: E402
from measure.ngspice import printed  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

EARLY, LATE = -30e-12, 30e-12
RUNS = ("low_early", "low_late", "high_early", "high_late")


def offset_ps(text):
    """Worst zero-charge skew over the two control voltages, in ps."""
    skews = []
    for level in ("low", "high"):
        early, late = printed(text, f"q_{level}_early"), printed(text, f"q_{level}_late")
        skews.append(zero_charge_skew((EARLY, early), (LATE, late)))
        print(f"offset_{level}_ps = {skews[-1] * 1e12:.3f}")
    return worst_magnitude(skews) * 1e12


def common_excursion_mv(text):
    """Largest swing of SOURCE_OUT or SINK_OUT from its level before the pulse, over the four runs, in mV."""
    swings = []
    for node in ("source", "sink"):
        for run in RUNS:
            levels = [printed(text, f"{node}_{kind}_{run}") for kind in ("before", "high", "low")]
            swings.append(excursion(*levels))
        print(f"{node}_excursion_mv = {max(swings[-len(RUNS):]) * 1e3:.1f}")
    return worst_magnitude(swings) * 1e3


def settling_mv(text, node):
    """Largest move of a node across the measured cycle over the four runs, in mV."""
    moves = [printed(text, f"{node}_end_{run}") - printed(text, f"{node}_start_{run}") for run in RUNS]
    return worst_magnitude(moves) * 1e3


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no run log")
    text = log.read_text(errors="replace")
    print(f"offset_ps = {offset_ps(text):.3f}")
    print(f"common_excursion_mv = {common_excursion_mv(text):.1f}")
    print(f"vctrl_move_mv = {settling_mv(text, 'vctrl'):.4f}")
    print(f"dummy_move_mv = {settling_mv(text, 'dummy'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"spo_offset: {error}", file=sys.stderr)
        sys.exit(1)
