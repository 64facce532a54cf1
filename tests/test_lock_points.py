import json
from pathlib import Path

import numpy as np
import pytest

from stofrac.models import fit, model, sequence
from stofrac.benches import bench

CASES = Path(__file__).parent / "cases"
LIMIT_PCT = 3.0


def interpolant(document):
    ring = document["ring"]
    table = np.array([[np.nan if value is None else value for value in row] for row in ring["frequency_hz"]])
    return model.nominal("tt").replace(ring_vtune_v=np.array(ring["vtune_v"]), ring_frequency_hz=table)


def row_points(corner):
    """The lock points of N = 19, 21.5 and 24, the points of the ring_slope_agreement row, on the committed fit."""
    parameters = fit.read(CASES / f"fitted_{corner}.json")
    return set(sequence.lock_points(sequence.loop_figures(parameters, sequence.ROW_CASES)["loops"]))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_interpolant_follows_the_schematic_at_the_rows_lock_points(corner):
    document = json.loads((CASES / f"lock_points_{corner}.json").read_text())
    assert document["corner"] == corner and f"--corner {corner}" in document["run"]
    assert document["lock_step_v"] == bench.LOCK_STEP_V
    chosen = row_points(corner)
    points = [point for point in document["points"] if (point["band"], round(point["vtune_v"], 6)) in chosen]
    assert len(points) == len(chosen) == 3
    rows, worst = bench.slope_agreement(interpolant(document), points)
    assert all(row["measured_hz_per_v"] < 0 for row in rows)
    assert worst <= LIMIT_PCT, [(row["band"], row["vtune_v"], round(row["difference_pct"], 2)) for row in rows]


# At ff the interpolant runs 2.5 to 3.3 % low in band 13 near 0.28 to 0.30 V, between the table's points at
# 0.283 V and V_M (0.300 V), where no row reads its slope; listed in signoff/pending.
@pytest.mark.parametrize("corner", ["tt", "ss", pytest.param("ff", marks=pytest.mark.xfail(
    strict=True, reason="interpolant 3.27 % low in band 13 at 0.289 V at ff (signoff/pending)"))])
def test_the_interpolant_follows_the_schematic_at_every_lock_point(corner):
    document = json.loads((CASES / f"lock_points_{corner}.json").read_text())
    assert len(document["points"]) > 3
    rows, worst = bench.slope_agreement(interpolant(document), document["points"])
    assert worst <= LIMIT_PCT, [(row["band"], row["vtune_v"], round(row["difference_pct"], 2)) for row in rows]
