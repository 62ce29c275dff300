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
