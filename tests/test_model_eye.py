import numpy as np
import pytest

from model import eye

UI = eye.UI
STEP = eye.STEP


def staircase(levels, length=8e-9):
    """Step response rising to levels[j] at j UI after the edge, each rise 1 ps wide."""
    tau = np.arange(-0.1e-9, length, STEP)
    response = np.zeros_like(tau)
    previous = 0.0
    for index, level in enumerate(levels):
        response += (level - previous) * np.clip((tau - index * UI) / 1e-12, 0.0, 1.0)
        previous = level
    return tau, response


def flat_crosstalk(tau):
    return [np.zeros_like(tau), np.zeros_like(tau)]


QUIET = np.zeros(int(round(2 * UI / STEP)))


def sample(t, v, start, bit, phase=0.5):
    return float(np.interp(start + (bit + phase) * UI, t, v))


# superposition

def test_rising_and_falling_responses_go_to_their_own_edges():
    tau, rise = staircase([1.0])
    _, fall = staircase([0.8, 1.0])
    t = np.arange(0.0, 20 * UI, STEP)
    v = eye.superpose(eye.victim_deltas([0, 1, 1, 0, 0, 0]), UI, UI, tau, rise, fall, t)
    assert sample(t, v, UI, 1) == pytest.approx(1.0)
    assert sample(t, v, UI, 3) == pytest.approx(0.2)
    assert sample(t, v, UI, 4) == pytest.approx(0.0, abs=1e-12)
    swapped = eye.superpose(eye.victim_deltas([0, 1, 1, 0, 0, 0]), UI, UI, tau, fall, rise, t)
    assert sample(t, swapped, UI, 1) == pytest.approx(0.8)
    assert sample(t, swapped, UI, 3) == pytest.approx(0.0, abs=1e-12)


def test_superpose_holds_the_last_value_and_is_zero_before_the_edge():
    tau = np.array([0.0, 10e-12])
    response = np.array([0.0, 2.0])
    t = np.arange(0.0, 200e-12, STEP)
    v = eye.superpose([0.5], 50e-12, UI, tau, response, response, t)
    assert v[t < 50e-12].max() == 0.0
    assert v[-1] == pytest.approx(1.0)


def test_superpose_rejects_garbled_responses():
    t = np.arange(0.0, 1e-9, STEP)
    tau = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(ValueError):
        eye.superpose([1, 0], 0.0, UI, tau, np.array([0.0, np.nan, 1.0]), np.zeros(3), t)
    with pytest.raises(ValueError):
        eye.superpose([1, 0], 0.0, UI, tau, np.zeros(2), np.zeros(3), t)
    with pytest.raises(ValueError):
        eye.superpose([1, 0], 0.0, UI, tau[::-1], np.zeros(3), np.zeros(3), t)


def test_victim_deltas_mark_each_change():
    assert list(eye.victim_deltas([1, 1, 0, 1])) == [0, 0, -1, 1]
    with pytest.raises(ValueError):
        eye.victim_deltas([0, 2, 1])
    with pytest.raises(ValueError):
        eye.victim_deltas("0101")


def test_aggressor_levels_follow_the_pad_levels_of_each_mode():
    long = eye.aggressor_levels([1, 0, 0, 1, 1], "long")
    assert long == pytest.approx([-0.1, -0.4, -0.3, 0.0, -0.1])
    short = eye.aggressor_levels([1, 0, 1], "short")
    assert short == pytest.approx([0.0, -0.2, 0.0])
    with pytest.raises(ValueError):
        eye.aggressor_levels([1, 0], "medium")


# eye of a known pulse

def test_eye_of_a_staircase_is_its_cursor_less_its_post_cursor():
    # a bit reaches 75 mV in its own UI and 100 mV one UI later: ones after a zero sit at
    # 75 mV and zeros after a one at 25 mV, so the eye is 50 mV at every phase
    tau, rise = staircase([0.075, 0.1])
    link = eye.Link("long", tau, rise, rise, -0.15, tau, flat_crosstalk(tau), QUIET)
    bits = np.array(([0, 1, 1, 0, 1, 0, 0, 1] * 12))
    found = link.eye(bits, skip=8)
    assert found.height_mv == pytest.approx(50.0, abs=0.5)


def test_clock_ripple_that_differs_between_even_and_odd_bits_closes_the_eye():
    # 3 mV up through the first UI after a launch edge and 3 mV down through the second: even
    # bits sit 3 mV high and odd bits 3 mV low, so a 100 mV eye closes to 94 mV
    tau, rise = staircase([0.1])
    ripple = np.where(np.arange(QUIET.size) < QUIET.size // 2, 0.003, -0.003)
    link = eye.Link("short", tau, rise, rise, -0.2, tau, flat_crosstalk(tau), ripple)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0] * 9)
    assert link.eye(bits, skip=8).height_mv == pytest.approx(94.0, abs=0.5)
    t = np.arange(0.0, 10 * UI, STEP)
    assert eye.ripple_wave(ripple, t - UI)[int(round(1.5 * UI / STEP))] == pytest.approx(0.003)
    assert eye.ripple_wave(ripple, t - UI)[int(round(2.5 * UI / STEP))] == pytest.approx(-0.003)


def test_crosstalk_closes_the_eye_by_its_own_swing():
    tau, rise = staircase([0.1])
    # a 10 mV far-end step for each volt at the aggressor's source, for one UI only
    _, crosstalk = staircase([0.01, 0.0])
    link = eye.Link("short", tau, rise, rise, -0.2, tau, [crosstalk, np.zeros_like(tau)], QUIET)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 12)
    aggressor = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0] * 9)[:bits.size]
    quiet = link.eye(bits, skip=8).height_mv
    noisy = link.eye(bits, [aggressor, aggressor], skip=8).height_mv
    # a 200 mV aggressor step couples 2 mV up or down
    assert quiet == pytest.approx(100.0, abs=0.5)
    assert noisy == pytest.approx(96.0, abs=0.5)


def test_link_rejects_a_missing_aggressor():
    tau, rise = staircase([0.1])
    with pytest.raises(ValueError):
        eye.Link("long", tau, rise, rise, -0.15, tau, [rise], QUIET)
    with pytest.raises(ValueError):
        eye.Link("long", tau, rise, rise, -0.15, tau, flat_crosstalk(tau), QUIET[:100])


def test_extend_step_carries_the_passive_tail_at_the_steps_scale():
    tau = np.arange(0.0, 1e-9, STEP)
    step = np.full_like(tau, 0.5)
    tail_tau = np.arange(0.0, 3e-9, STEP)
    tail = np.where(tail_tau < 1e-9, 1.0, 1.0 + 0.2 * (tail_tau - 1e-9) / 2e-9)
    new_tau, new_step = eye.extend_step(tau, step, tail_tau, tail)
    assert new_tau[-1] == pytest.approx(tail_tau[-1])
    assert new_step[-1] == pytest.approx(0.5 + 0.5 * 0.2 * (1 - STEP / 2e-9), rel=1e-3)
    with pytest.raises(ValueError):
        eye.extend_step(tau, step, tail_tau[:100], tail[:100])


def test_balance_meets_at_the_mean_swing_and_keeps_the_start():
    tau = np.array([-1.0, 0.0, 1.0, 2.0])
    rise, fall = eye.balance(tau, np.array([0.0, 0.0, 1.0, 2.0]), np.array([0.0, 0.0, 1.0, 1.0]))
    assert rise == pytest.approx([0.0, -1 / 6, 2 / 3, 1.5])
    assert fall == pytest.approx([0.0, 1 / 6, 4 / 3, 1.5])
    # a rail response that settles back to nothing on one edge and 1 mV off on the other
    rise, fall = eye.balance(tau, np.array([0.0, -5.0, 0.0, 1.0]), np.array([0.0, 5.0, 0.0, -1.0]))
    assert rise[-1] == pytest.approx(0.0) and fall[-1] == pytest.approx(0.0)


# worst

def test_worst_picks_the_smallest_in_either_order():
    assert eye.worst([40.0, 35.0]) == (35.0, 1)
    assert eye.worst([35.0, 40.0]) == (35.0, 0)
    with pytest.raises(ValueError):
        eye.worst([])
    with pytest.raises(ValueError):
        eye.worst([1.0, float("nan")])


def test_worst_phase_eye_finds_the_worst_pair_in_either_order():
    heights = {(0.0, 0.0): 50.0, (0.0, 1.0): 41.0, (1.0, 0.0): 45.0, (1.0, 1.0): 48.0}
    assert eye.worst_phase_eye(heights) == (41.0, (0.0, 1.0))
    heights = {(0.0, 0.0): 50.0, (0.0, 1.0): 45.0, (1.0, 0.0): 41.0, (1.0, 1.0): 48.0}
    assert eye.worst_phase_eye(heights) == (41.0, (1.0, 0.0))
    with pytest.raises(ValueError):
        eye.worst_phase_eye({})


def test_phase_sweep_finds_the_crosstalk_phase_that_hurts_most():
    # a crosstalk pulse one tenth of a UI wide hurts only when it lands inside the eye's middle
    tau, rise = staircase([0.1])
    crosstalk = 0.01 * (np.clip((tau - 0.45 * UI) / 1e-12, 0, 1) - np.clip((tau - 0.55 * UI) / 1e-12, 0, 1))
    link = eye.Link("short", tau, rise, rise, -0.2, tau, [crosstalk, np.zeros_like(tau)], QUIET)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 12)
    aggressor = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0] * 9)[:bits.size]
    heights = link.phase_sweep(bits, [aggressor, aggressor], (0.0, 0.5 * UI), skip=8)
    assert heights[(0.0, 0.0)] == pytest.approx(96.0, abs=0.5)
    assert heights[(0.5 * UI, 0.0)] == pytest.approx(100.0, abs=0.5)
    assert eye.worst_phase_eye(heights)[0] == pytest.approx(96.0, abs=0.5)
