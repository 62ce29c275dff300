import re

import pytest

import benches.lane as lane
from tests.test_spreads import make_corner


@pytest.mark.parametrize("code, depth", [(0, 0.0), (20, 0.1), (15, 0.075), (40, 0.2), (41, 0.2), (63, 0.2)])
def test_trim_tap_of_known_codes(code, depth):
    assert lane.trim_tap(code) == pytest.approx(depth, abs=1e-12)


@pytest.mark.parametrize("code", [-1, 64, 20.0, True, None])
def test_trim_tap_refuses_codes_outside_the_ladder(code):
    with pytest.raises(ValueError):
        lane.trim_tap(code)


@pytest.mark.parametrize("trim", [15, 18, 28])
def test_the_lane_deck_starts_vref_at_the_trained_tap(tmp_path, trim):
    corner = make_corner(tmp_path / f"trim{trim}")
    text = lane.lane_deck(corner, 22, trim, 1e-11, [1e-9, 1.5e-9, 2e-9], [[0, 1] * 4, [1, 0] * 4, [1, 1] * 4])
    start = float(re.search(r"v\(vref\)=([-0-9.e]+)", text).group(1))
    assert start == pytest.approx(corner.rx_vdd - 0.005 * trim, abs=1e-4)
