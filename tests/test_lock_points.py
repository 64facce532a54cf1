import json
from pathlib import Path

import numpy as np
import pytest

from stofrac.models import model
from stofrac.benches import bench

CASES = Path(__file__).parent / "cases"
LIMIT_PCT = 3.0


def interpolant(document):
    ring = document["ring"]
    table = np.array([[np.nan if value is None else value for value in row] for row in ring["frequency_hz"]])
    return model.nominal("tt").replace(ring_vtune_v=np.array(ring["vtune_v"]), ring_frequency_hz=table)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_interpolant_follows_the_schematic_at_the_lock_points(corner):
    document = json.loads((CASES / f"lock_points_{corner}.json").read_text())
    assert document["corner"] == corner and f"--corner {corner}" in document["run"]
    assert document["lock_step_v"] == bench.LOCK_STEP_V
    assert len(document["points"]) >= 3
    rows, worst = bench.slope_agreement(interpolant(document), document["points"])
    assert all(row["measured_hz_per_v"] < 0 for row in rows)
    assert worst <= LIMIT_PCT, [(row["band"], row["vtune_v"], round(row["difference_pct"], 2)) for row in rows]
