import math
import pathlib

import numpy as np
import pytest

from model import bench, eye, lane_model

UI = eye.UI
STEP = eye.STEP


def characterisation(swing=0.1, first=0.75, crosstalk=0.0):
    """A corner's characterisation as the decks give it: a staircase step on the receiving pad,
    the slicer and the rails, a passive tail that is already flat, and crosstalk steps."""
    tau = np.arange(-0.1e-9, 1.1e-9, STEP)
    step = swing * (first * np.clip(tau / 1e-12, 0, 1) + (1 - first) * np.clip((tau - UI) / 1e-12, 0, 1))
    passive_tau = np.arange(-0.1e-9, 8e-9, STEP)
    flat = np.clip(passive_tau / 1e-12, 0, 1)
    coupled = crosstalk * (np.clip(passive_tau / 1e-12, 0, 1) - np.clip((passive_tau - UI) / 1e-12, 0, 1))
    responses = {name: {"rise": step, "fall": step, "low": -0.15, "high": -0.05,
                        "ripple": np.zeros(int(round(2 * UI / STEP)))}
                 for name in ("pad", "slicer", "rails")}
    return {"modes": {"long": {"tau": tau, "responses": responses,
                               "passive": {"victim_tau": passive_tau, "victim": flat,
                                           "crosstalk_tau": passive_tau, "crosstalk": [coupled, coupled]}}}}


def test_link_of_a_known_staircase_gives_its_eye():
    link = lane_model.link_of(characterisation(), "long")
    victim, aggressors = bench.patterns()
    found = link.eye(victim, aggressors, skip=127)
    # ones after a zero at 75 mV, zeros after a one at 25 mV
    assert found.height_mv == pytest.approx(50.0, abs=0.5)


def test_link_of_the_pad_signal_and_crosstalk():
    link = lane_model.link_of(characterisation(crosstalk=0.01), "long", signal="pad")
    victim, aggressors = bench.patterns()
    found = link.eye(victim, aggressors, skip=127)
    # long-mode aggressor source steps reach 400 mV, so each of the two couples up to 4 mV
    assert 33.0 < found.height_mv < 50.0
    with pytest.raises(ValueError):
        lane_model.link_of(characterisation(), "long", signal="ground")


def test_long_eye_height_refuses_a_missing_aggressor_before_the_link_is_used():
    with pytest.raises(ValueError):
        lane_model.long_eye_height(None, [0, 1] * 40, [[0, 1] * 40])
    with pytest.raises(ValueError):
        lane_model.long_eye_height(None, [0, 1] * 40, [[0, 1] * 40, [0, 1] * 10])
    with pytest.raises(ValueError):
        lane_model.long_eye_height(None, [0, 1] * 40, [[0, 1] * 40, [0, 1] * 40], aggressor_lead=1)
    with pytest.raises(ValueError):
        lane_model.long_eye_height(None, [0, 1] * 40, [[0, 1] * 41, [0, 1] * 41], aggressor_lead=-1)


def test_patterns_are_the_lanes_prbs7():
    victim, aggressors = bench.patterns()
    # x^7 + x^6 + 1 from all ones, as prbs_gen sends it
    assert victim[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert victim[:127] == victim[127:254]
    assert sum(victim[:127]) == 64
    assert len(aggressors) == 2 and aggressors[0] != aggressors[1]


def test_pulse_taps_of_a_staircase():
    tau = np.arange(-0.1e-9, 1e-9, STEP)
    step = 0.1 * (0.75 * np.clip(tau / 1e-12, 0, 1) + 0.25 * np.clip((tau - UI) / 1e-12, 0, 1))
    taps = bench.pulse_taps(tau, step, 0.0, before=1, after=2)
    assert taps == pytest.approx([0.0, 0.075, 0.025, 0.0], abs=1e-6)


def test_assumptions_state_every_noise_and_jitter_term():
    assumed = bench.assumptions(None, {"duty_cycle_error": 0.03, "deskew_step_s": 4e-12})
    for name in ("noise_rms_v", "rj_rms_s", "offset_v", "aperture_s", "dj_pp_s"):
        assert assumed[name] > 0
    assert assumed["dj_pp_s"] == pytest.approx(0.03 * 125e-12 + 4e-12)


def timing_of(duties, delays):
    from model.clock_timing import ClockTiming

    return ClockTiming(0.0, 0.0, {}, np.asarray(delays), 0.0, duties)


def test_bathtub_clock_terms_come_from_the_clock_timing():
    delays = np.cumsum([0.0] + [2e-12] * 30 + [3e-12] + [2e-12] * 32)
    duties = {"path_clkout": 0.495, "path_slicer_clocks": 0.497, "table_code0": 0.48, "table_code16": 0.479,
              "table_code32": 0.478, "table_code48": 0.47, "table_code63": 0.467}
    clock = bench.clock_terms(timing_of(duties, delays))
    # the slicer clocks at code 0 with the lane's loads, 1.3 % lower at code 63 as on the table's line
    assert clock["duty_cycle_error"] == pytest.approx(0.018)
    assert clock["deskew_step_s"] == pytest.approx(3e-12)
    assumed = bench.assumptions(None, clock)
    assert assumed["dj_duty_s"] == pytest.approx(0.016 * 125e-12)
    assert assumed["dj_pp_s"] == pytest.approx(0.016 * 125e-12 + 3e-12)
    doubled = bench.assumptions(None, {"duty_cycle_error": 0.032, "deskew_step_s": 3e-12})
    assert doubled["dj_duty_s"] == pytest.approx(2 * assumed["dj_duty_s"])


@pytest.mark.parametrize("clock", [{"duty_cycle_error": 1.6, "deskew_step_s": 3e-12},
                                   {"duty_cycle_error": -0.01, "deskew_step_s": 3e-12},
                                   {"duty_cycle_error": 0.016, "deskew_step_s": 0.0},
                                   {"duty_cycle_error": 0.016, "deskew_step_s": 3.0},
                                   {"duty_cycle_error": math.nan, "deskew_step_s": 3e-12}])
def test_bathtub_clock_terms_refuse_what_is_out_of_range(clock):
    with pytest.raises(ValueError):
        bench.assumptions(None, clock)


def test_clock_terms_refuse_a_timing_without_duty_cycles():
    with pytest.raises(ValueError):
        bench.clock_terms(timing_of(None, np.arange(64) * 2e-12))
    with pytest.raises(KeyError):
        bench.clock_terms(timing_of({"path_clkout": 0.49, "path_slicer_clocks": 0.49}, np.arange(64) * 2e-12))
    duties = {"path_clkout": 0.49, "path_slicer_clocks": 0.49, "table_code0": 0.49, "table_code16": 0.49,
              "table_code32": 0.49, "table_code48": 0.49, "table_code63": 0.49}
    with pytest.raises(ValueError):
        bench.clock_terms(timing_of(duties, np.arange(64)[::-1] * 2e-12))
    with pytest.raises(KeyError):
        bench.assumptions(None, {"duty_cycle_error": 0.016})


def leaning_characterisation(delay):
    """A step that jumps to 60 % at delay after launch and ramps to its end over the next UI.

    A lone one then opens by 0.2 + 0.8 p of the swing at p UI into its bit, so the widest
    half-UI window is centred 0.75 UI into the bit, away from the pulse's peak at its end.
    """
    found = characterisation()
    data = found["modes"]["long"]
    tau = data["tau"]
    step = 0.1 * (0.6 * np.clip((tau - delay) / 1e-12, 0, 1) + 0.4 * np.clip((tau - delay) / UI, 0, 1))
    for name in data["responses"]:
        data["responses"][name] = {**data["responses"][name], "rise": step, "fall": step}
    return found


@pytest.mark.parametrize("delay", [0.0, 20e-12, 50e-12, 130e-12])
def test_eye_centre_after_launch_of_a_known_step(delay):
    link = lane_model.link_of(leaning_characterisation(delay), "long", signal="pad")
    victim, aggressors = bench.patterns()
    centre = lane_model.eye_centre_after_launch(link, victim, aggressors, skip=127)
    # known within a whole UI; the centre search steps by 1/64 UI
    phase = (centre - delay - 0.75 * UI) / UI
    assert abs(phase - round(phase)) < 0.03


def test_long_eye_height_on_a_characterised_link_matches_the_link():
    link = lane_model.link_of(characterisation(), "long", signal="pad")
    victim, aggressors = bench.patterns()
    assert lane_model.long_eye_height(link, victim, aggressors, skip=127) == pytest.approx(
        link.eye(victim, aggressors, skip=127).height_mv)
    with pytest.raises(ValueError):
        lane_model.long_eye_height(link, victim, aggressors[:1], skip=127)
    with pytest.raises(ValueError):
        lane_model.eye_centre_after_launch(link, victim, [aggressors[0], aggressors[1][:10]], skip=127)
