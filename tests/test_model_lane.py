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


# the equaliser in the link

def equaliser(step_vv, codes=(0, 1, 2, 3)):
    """The equaliser's characterisation, the same step at every code and between the long pad's levels."""
    tau = np.arange(int(round(1e-9 / STEP))) * STEP
    return {"tau": tau, "step_vv": {code: step_vv(tau) for code in codes},
            "dc_gain": {code: float(step_vv(tau)[-1]) for code in codes},
            "mode_step_vv": {"long": {code: step_vv(tau) for code in codes}}}


def identity(tau):
    return np.ones_like(tau)


def first_order(time_constant, gain=1.0):
    return lambda tau: gain * (1 - np.exp(-tau / time_constant))


def with_equaliser(step_vv, **arguments):
    found = characterisation(**arguments)
    found["ctle"] = equaliser(step_vv)
    found["rx_vdd"] = 0.7
    return found


def test_an_identity_equaliser_leaves_the_link_unchanged():
    found = with_equaliser(identity, crosstalk=0.01)
    victim, aggressors = bench.patterns()
    plain = lane_model.link_of(found, "long")
    through = lane_model.link_of(found, "long", code=2)
    assert through.eye(victim, aggressors, skip=127).height_mv == pytest.approx(
        plain.eye(victim, aggressors, skip=127).height_mv, abs=1e-6)
    t, v = plain.waveform(victim, aggressors)
    _, w = through.waveform(victim, aggressors)
    # decided at 0 V: the pad less vref, 0.1 V below the rail
    assert w - v == pytest.approx(np.full_like(v, 0.1), abs=1e-9)


def test_a_first_order_equaliser_on_a_step_gives_its_exponential():
    found = with_equaliser(first_order(20e-12))
    data = found["modes"]["long"]
    # a unit step at tau = 0 on the slicer signal
    data["responses"]["slicer"]["rise"] = np.clip(data["tau"] / STEP + 1, 0, 1)
    data["responses"]["slicer"]["fall"] = data["responses"]["slicer"]["rise"]
    link = lane_model.link_of(found, "long", code=0)
    expected = np.where(link.tau >= 0, 1 - np.exp(-np.clip(link.tau, 0, None) / 20e-12), 0.0)
    assert link.rise == pytest.approx(expected, abs=1e-9)
    assert link.rise[-1] == pytest.approx(1.0)
    # the zeros' level, 0.15 V below the rail, sits 0.05 V below vref
    assert link.low == pytest.approx(-0.05)


def test_a_factor_of_two_in_the_equalisers_gain_doubles_the_eye():
    victim, aggressors = bench.patterns()
    once = lane_model.link_of(with_equaliser(first_order(20e-12)), "long", code=1)
    twice = lane_model.link_of(with_equaliser(first_order(20e-12, gain=2.0)), "long", code=1)
    assert twice.eye(victim, aggressors, skip=127).height_mv == pytest.approx(
        2 * once.eye(victim, aggressors, skip=127).height_mv, rel=1e-6)
    assert twice.low == pytest.approx(2 * once.low)


def test_the_equaliser_filters_the_crosstalk_and_the_ripple():
    found = with_equaliser(first_order(20e-12, gain=0.5), crosstalk=0.01)
    ripple = 0.002 * np.sin(2 * np.pi * np.arange(250) / 250)
    found["modes"]["long"]["responses"]["slicer"]["ripple"] = ripple
    link = lane_model.link_of(found, "long", code=3)
    plain = lane_model.link_of(found, "long")
    assert np.max(np.abs(link.crosstalk[0])) < 0.5 * np.max(np.abs(plain.crosstalk[0])) + 1e-6
    assert np.max(np.abs(link.crosstalk[0])) > 0.3 * np.max(np.abs(plain.crosstalk[0]))
    # a tone at 8 GHz through a pole at 8 GHz: its amplitude over the square root of two
    pole = first_order(1 / (2 * np.pi * 8e9))
    found["ctle"] = equaliser(pole)
    tone = lane_model.link_of(found, "long", code=0)
    assert np.max(np.abs(tone.ripple)) == pytest.approx(0.002 / np.sqrt(2), rel=0.01)


def test_a_missing_or_garbled_equaliser_fails():
    with pytest.raises(ValueError):
        lane_model.link_of(characterisation(), "long", code=0)
    found = with_equaliser(identity)
    found["ctle"]["mode_step_vv"]["long"].pop(3)
    with pytest.raises(ValueError):
        lane_model.link_of(found, "long", code=3)
    found = with_equaliser(identity)
    found["ctle"]["mode_step_vv"].pop("long")
    with pytest.raises(ValueError):
        lane_model.link_of(found, "long", code=0)
    found = with_equaliser(identity)
    found["ctle"]["tau"] = found["ctle"]["tau"] + 5e-12
    with pytest.raises(ValueError):
        lane_model.link_of(found, "long", code=0)
    found = with_equaliser(identity)
    found["ctle"]["mode_step_vv"]["long"][0][40] = np.nan
    with pytest.raises(ValueError):
        lane_model.link_of(found, "long", code=0)


def test_the_largest_code_in_either_order():
    heights = {0: 41.0, 1: 47.5, 2: 52.25, 3: 49.0}
    assert bench.largest_code(heights) == 2
    assert bench.largest_code(dict(reversed(list(heights.items())))) == 2
    assert bench.largest_code({3: 60.0, 0: 59.0}) == 3
    assert bench.largest_code({0: 59.0, 3: 60.0}) == 3
    # a tie goes to the lower code in either order
    assert bench.largest_code({1: 50.0, 2: 50.0}) == 1
    assert bench.largest_code({2: 50.0, 1: 50.0}) == 1
    with pytest.raises(ValueError):
        bench.largest_code({})
    with pytest.raises(ValueError):
        bench.largest_code({0: 40.0, 1: math.nan})


def test_peaking_of_a_known_equaliser():
    tau = np.arange(2000) * STEP
    assert bench.peaking_db(tau, np.ones_like(tau)) == pytest.approx(0.0, abs=1e-9)
    # a pole at 8 GHz: 3 dB down
    assert bench.peaking_db(tau, first_order(1 / (2 * np.pi * 8e9))(tau)) == pytest.approx(-3.01, abs=0.05)
    # a zero at 8 GHz and a pole at 20 GHz, 2.37 dB; the gain at DC does not count
    zero, pole = 1 / (2 * np.pi * 8e9), 1 / (2 * np.pi * 20e9)
    step = 1 - (1 - zero / pole) * np.exp(-tau / pole)
    assert bench.peaking_db(tau, 0.5 * step) == pytest.approx(2.37, abs=0.1)
    with pytest.raises(ValueError):
        bench.peaking_db(tau[1:], step[1:])


def test_testbench_step_at_its_own_step():
    tau = np.arange(2000) * STEP
    constant = 40e-12
    samples = bench.testbench_step(tau, first_order(constant)(tau))
    assert len(samples) == 128
    assert samples[0] == 0.0
    # a ramp of one step, UI/16, through a first-order response
    step = UI / 16
    for index in (1, 16, 40):
        time = index * step
        expected = 1 - constant / step * (math.exp(-(time - step) / constant) - math.exp(-time / constant))
        assert samples[index] == pytest.approx(expected, abs=5e-4)
    assert samples[-1] == pytest.approx(1.0, abs=1e-3)
    # a narrow peak keeps its area: 1 V/V for 2 ps within the first step
    peak = np.where(tau < 2e-12, 1.0, 0.0)
    assert bench.testbench_step(tau, peak)[1] == pytest.approx(2e-12 / step, rel=0.15)


def test_lane_check_finds_an_equaliser_output_that_is_not_the_models():
    found = with_equaliser(first_order(20e-12, gain=0.8))
    found["lane_codes"] = {"long": 1}
    data = found["modes"]["long"]
    impulse = eye.equaliser_impulse(found["ctle"]["tau"], found["ctle"]["mode_step_vv"]["long"][1])
    slicer = data["responses"]["slicer"]
    data["responses"]["ctle"] = {edge: eye.equalised(impulse, slicer[edge]) for edge in ("rise", "fall")}
    gap, share = bench.lane_check(found, "long")
    assert gap == pytest.approx(0.0, abs=1e-12)
    # an output twice as large misses by its own swing, 80 mV on a 100 mV pad step
    data["responses"]["ctle"] = {edge: 2 * response for edge, response in data["responses"]["ctle"].items()}
    gap, share = bench.lane_check(found, "long")
    assert gap == pytest.approx(0.08, rel=0.01)
    assert share == pytest.approx(0.5, rel=0.01)


def delay(seconds):
    return lambda tau: np.where(tau >= seconds - STEP / 2, 1.0, 0.0)


def test_a_pure_delay_equaliser_moves_the_eye_centre_by_its_delay():
    victim, aggressors = bench.patterns()
    found = with_equaliser(delay(0.0), crosstalk=0.01)
    prompt = lane_model.eye_centre_after_launch(lane_model.link_of(found, "long", code=1), victim, aggressors, 127)
    for seconds in (6e-12, 11e-12):
        found["ctle"] = equaliser(delay(seconds))
        later = lane_model.eye_centre_after_launch(lane_model.link_of(found, "long", code=1), victim, aggressors, 127)
        assert later - prompt == pytest.approx(seconds, abs=STEP / 2)
        assert later - prompt != pytest.approx(2 * seconds, abs=STEP / 2)
    # the identity's centre is the pad's own, less vref
    plain = lane_model.eye_centre_after_launch(lane_model.link_of(found, "long"), victim, aggressors, 127)
    assert prompt == pytest.approx(plain, abs=STEP / 2)
