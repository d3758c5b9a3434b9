import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from column_sizing import operating_point, vgs_for_density  # noqa: E402

SLOPE = 0.04  # V, n kT/q of the synthetic device


def exponential_lookup(device, corner, temp, L, vsb=0.0, gm_id=None, vgs=None, want="id_w"):
    """ID/W = 1e-9 A/um * exp(vgs / SLOPE), so gm/ID is 25 /V everywhere."""
    if want == "id_w":
        return 1e-9 * math.exp(vgs / SLOPE)
    if want == "gm_id":
        return 1 / SLOPE
    raise ValueError(want)


def test_bisection_finds_the_known_vgs():
    density = 1e-9 * math.exp(0.3 / SLOPE)
    vgs = vgs_for_density("nfet", "tt", 27, 1.0, 0.0, density, lookup=exponential_lookup)
    assert vgs == pytest.approx(0.3, abs=1e-6)


def test_twice_the_current_moves_vgs_by_slope_log_two():
    low = vgs_for_density("nfet", "tt", 27, 1.0, 0.0, 1e-7, lookup=exponential_lookup)
    high = vgs_for_density("nfet", "tt", 27, 1.0, 0.0, 2e-7, lookup=exponential_lookup)
    assert high - low == pytest.approx(SLOPE * math.log(2), rel=1e-4)


def test_operating_point_uses_current_over_width():
    vgs, gm_id = operating_point("nfet", "tt", 27, 1.0, 0.0, 4e-6, 2.0, lookup=exponential_lookup)
    assert 1e-9 * math.exp(vgs / SLOPE) == pytest.approx(2e-6, rel=1e-6)
    assert gm_id == pytest.approx(25.0)


@pytest.mark.parametrize("density", [0.0, -1e-6, 1e-12, 1e12])
def test_unreachable_density_fails(density):
    with pytest.raises(ValueError):
        vgs_for_density("nfet", "tt", 27, 1.0, 0.0, density, lookup=exponential_lookup)


def test_missing_table_fails(tmp_path):
    import gmid

    def lookup(*args, **kwargs):
        return gmid.lookup(*args, folder=tmp_path, **kwargs)

    with pytest.raises((OSError, ValueError)):
        operating_point("nfet_01v8", "tt", 27, 1.0, 0.0, 1e-6, 1.0, lookup=lookup)
