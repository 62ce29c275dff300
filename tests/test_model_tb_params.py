import numpy as np
import pytest

from model import tb_params
from model.clock_timing import ClockTiming

UI = tb_params.UI
SHIFT = int(round(UI / tb_params.STEP))


def unit_step():
    wave = np.zeros(tb_params.SAMPLES)
    wave[10:] = 1.0
    return wave


def test_pulse_of_a_unit_step_lasts_one_ui():
    pulse = tb_params.pulse_of_step(unit_step())
    assert pulse[9] == 0.0
    assert np.all(pulse[10:10 + SHIFT] == 1.0)
    assert np.all(pulse[10 + SHIFT:] == 0.0)
    assert pulse.sum() == pytest.approx(SHIFT)


def test_pulse_refuses_a_grid_off_the_ui():
    with pytest.raises(ValueError):
        tb_params.pulse_of_step(unit_step(), step=UI / 15.5)


def test_crosstalk_pulse_steps_by_the_tails_of_each_mode():
    long = tb_params.crosstalk_pulse(unit_step(), "long")
    # +50 x 6 mA, then -50 x 2 mA after one UI, then back to zero
    assert long[10] == pytest.approx(0.3)
    assert long[10 + SHIFT] == pytest.approx(0.3 - 0.4)
    assert long[10 + 2 * SHIFT] == pytest.approx(0.0, abs=1e-12)
    short = tb_params.crosstalk_pulse(unit_step(), "short")
    assert short[10] == pytest.approx(0.2)
    assert short[10 + SHIFT] == pytest.approx(0.0, abs=1e-12)


def test_sampled_response_starts_at_its_origin():
    tau = np.array([0.0, 10e-12, 20e-12])
    wave = tb_params.sampled(tau, np.array([0.0, 1.0, 1.0]), 2 * tb_params.STEP)
    assert wave[0] == 0.0 and wave[1] == 0.0 and wave[2] == 0.0
    assert wave[3] == pytest.approx(tb_params.STEP / 10e-12)
    assert wave[-1] == 1.0


def test_sampling_and_line_delays_follow_the_table():
    timing = ClockTiming(launch=0.0, pad_phase=0.0, slicer_clocks={"even": 20e-12, "odd": 50e-12},
                         delays=np.arange(64) * 2e-12, line_lag=30e-12)
    delays = tb_params.sampling_delays(timing, 1.5e-12)
    assert delays[0] == pytest.approx(21.5e-12)
    assert delays[63] == pytest.approx(21.5e-12 + 126e-12)
    assert tb_params.line_delays(timing)[10] == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        tb_params.line_delays(timing._replace(line_lag=float("nan")))


def rails_characterisation(rise, fall, ripple, tau):
    return {"modes": {"long": {"tau": tau, "responses": {"rails": {"rise": rise, "fall": fall, "ripple": ripple}}}}}


def test_rail_pulse_is_the_mean_of_both_edges_for_one_bit():
    tau = np.arange(-100e-12, 1100e-12, 0.5e-12)
    step = np.where(tau >= -1e-12, 1e-3, 0.0)
    ripple = np.zeros(250)
    characterisation = rails_characterisation(2 * step, np.zeros_like(tau), ripple, tau)
    pulse, periodic = tb_params.rail_responses(characterisation, 2 * tb_params.STEP, 0.0)
    # 2 mV on the rising edge and nothing on the falling one average to 1 mV for one UI from the origin
    assert pulse.size == tb_params.SAMPLES
    assert pulse[1] == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(pulse[2:2 + SHIFT], 1e-3, atol=1e-9)
    assert np.allclose(pulse[2 + SHIFT:], 0.0, atol=1e-9)
    assert np.all(periodic == 0.0)


def test_rail_pulse_keeps_its_sign():
    tau = np.arange(-100e-12, 1100e-12, 0.5e-12)
    step = np.where(tau >= 0, -1e-3, 0.0)
    characterisation = rails_characterisation(step, step, np.zeros(250), tau)
    pulse, _ = tb_params.rail_responses(characterisation, 0.0, 0.0)
    assert pulse[5] == pytest.approx(-1e-3)


@pytest.mark.parametrize("rising", [12.6e-12, 70e-12])
def test_periodic_part_starts_at_the_rising_clock_edge(rising):
    # the record begins at the step run's rising data edge; the bench's grid begins at a rising clk8 edge
    tau = np.arange(-100e-12, 1100e-12, 0.5e-12)
    phase = np.arange(250) * 0.5e-12
    ripple = np.cos(2 * np.pi * phase / tb_params.CLOCK_PERIOD)
    characterisation = rails_characterisation(np.zeros_like(tau), np.zeros_like(tau), ripple, tau)
    _, periodic = tb_params.rail_responses(characterisation, 0.0, rising)
    grid = np.arange(32) * tb_params.STEP
    assert periodic.size == 32
    assert np.allclose(periodic, np.cos(2 * np.pi * (grid - rising) / tb_params.CLOCK_PERIOD), atol=1e-4)


def test_rising_edge_phase_spans_a_clock_period():
    # clk8 crosses mid-rail 7.5 ps after each edge starts, and rises at 0.5 ns in the step run
    assert tb_params.rising_edge_phase(145.1e-12, 0.5e-9) == pytest.approx(12.6e-12)
    assert tb_params.rising_edge_phase(207.6e-12, 0.5e-9) == pytest.approx(75.1e-12)
    with pytest.raises(ValueError):
        tb_params.rising_edge_phase(float("nan"), 0.5e-9)


def test_rails_are_needed():
    tau = np.arange(-100e-12, 1100e-12, 0.5e-12)
    characterisation = {"modes": {"long": {"tau": tau, "responses": {}}}}
    with pytest.raises(ValueError, match="no rails"):
        tb_params.rail_responses(characterisation, 0.0, 0.0)
    bad = rails_characterisation(np.zeros_like(tau), np.zeros_like(tau), np.zeros(249), tau)
    with pytest.raises(ValueError):
        tb_params.rail_responses(bad, 0.0, 0.0)
