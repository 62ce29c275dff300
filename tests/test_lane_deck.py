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


def lane_text(tmp_path, peak=None):
    corner = make_corner(tmp_path / "corner")
    return corner, lane.lane_deck(corner, 22, 18, 1e-11, [1e-9, 1.5e-9, 2e-9], [[0, 1] * 4, [1, 0] * 4, [1, 1] * 4],
                                  peak)


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


@pytest.mark.parametrize("peak, pins", [(0, ["vss_rx", "vss_rx"]), (1, ["vss_rx", "vdd_rx_data"]),
                                        (2, ["vdd_rx_data", "vss_rx"]), (3, ["vdd_rx_data", "vdd_rx_data"])])
def test_the_ctle_sits_between_the_pad_and_both_slicers(tmp_path, peak, pins):
    _, text = lane_text(tmp_path, peak)
    assert instance(text, "xctle") == (["xctle", "rx_pad", "vref"] + pins
                                       + ["ibias_ctle", "outp", "outn", "vdd_rx_data", "vss_rx", "ctle"])
    # in <- outp and vref <- outn, so a pad above vref reads as a one
    for name, clock in (("xslicer_even", "clkout"), ("xslicer_odd", "clkoutb")):
        assert instance(text, name)[1:4] == ["outp", "outn", clock]
    receivers = [line.split()[0] for line in text.splitlines()
                 if line.startswith("x") and "rx_pad" in line.split()[1:-1]]
    assert sorted(receivers) == ["xchannel", "xctle", "xrx_pad", "xterm"]


def test_the_lane_takes_the_long_modes_reset_code_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "reset_code", lambda mode: {"long": 1, "short": 2}[mode])
    _, text = lane_text(tmp_path)
    assert instance(text, "xctle")[3:5] == ["vss_rx", "vdd_rx_data"]


def test_the_ctle_draws_its_bias_and_supply_through_the_data_rails_sense(tmp_path):
    corner, text = lane_text(tmp_path, 2)
    assert instance(text, "ibias_ctle")[1:4] == ["vdd_rx_data", "ibias_ctle", f"{25e-6 / 1.15:.4e}"]
    assert instance(text, "vsense_rx_data")[1:3] == ["vdd_rx", "vdd_rx_data"]
    assert instance(text, "xctle")[-3:-1] == ["vdd_rx_data", "vss_rx"]
    start = {node: float(level) for node, level in re.findall(r"v\((outp|outn|ibias_ctle)\)=([-0-9.e]+)", text)}
    assert start == pytest.approx({"outp": corner.rx_vdd - 0.2, "outn": corner.rx_vdd - 0.2, "ibias_ctle": 0.43})


def test_the_lane_saves_the_slicer_input_last():
    saves = lane.LANE_SAVES.split()
    assert len(saves) == lane.LANE_VECTORS == 25
    assert saves[:2] == ["v(tx_pad)", "v(rx_pad)"] and saves[-3:] == ["v(clkoutb)", "v(outp)", "v(outn)"]


def test_the_lane_refuses_a_model_without_a_peaking_code(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.lane_model, "long_model", lambda corner, folder: ("pad", "link"))
    with pytest.raises(SystemExit, match="peaking code"):
        lane.long_model(None, tmp_path, 1)


@pytest.mark.parametrize("peak", [0, 3])
def test_the_lane_asks_the_model_for_its_own_peaking_code(tmp_path, monkeypatch, peak):
    asked = []

    def long_model(corner, folder, code=None):
        asked.append(code)
        return "characterisation", f"link at code {code}"

    monkeypatch.setattr(lane.lane_model, "long_model", long_model)
    assert lane.long_model(None, tmp_path, peak) == ("characterisation", f"link at code {peak}")
    assert asked == [peak]
