import math

import numpy as np
import pytest

from model import bathtub, energy

UI = 62.5e-12


# energy sum

def blocks(data=0.1, clock=1.6):
    values = {name: data for name in energy.DATA_LANE}
    values.update({name: clock for name in energy.CLOCK_LANE})
    return values


def test_short_energy_counts_the_lane_and_a_sixteenth_of_the_clock_lane():
    # eight data-lane blocks at 0.1 pJ, and two clock-lane parts at 1.6 pJ shared by sixteen lanes
    assert energy.short_energy_pj(blocks()) == pytest.approx(0.8 + 0.2)
    # the equaliser counts once, as a data-lane block
    assert energy.short_energy_pj({**blocks(), "ctle": 0.3}) == pytest.approx(1.2)


def test_short_energy_fails_on_a_missing_or_garbled_block():
    for name in ("demux2to8", "ctle"):
        missing = blocks()
        del missing[name]
        with pytest.raises(ValueError):
            energy.short_energy_pj(missing)
    for bad in (-0.1, float("nan"), "0.1", None):
        garbled = blocks()
        garbled["cml_driver"] = bad
        with pytest.raises(ValueError):
            energy.short_energy_pj(garbled)


# bathtub

def test_q_at_1e_12():
    assert bathtub.q_of(1e-12) == pytest.approx(7.034, abs=1e-3)
    with pytest.raises(ValueError):
        bathtub.q_of(0.0)


def diamond(points=64, height=0.04, slope=0.2, shift=0):
    fraction = np.arange(points) / points
    lowest_one = height - slope * np.abs(fraction - 0.5)
    return np.roll(lowest_one, shift), np.roll(-lowest_one, shift)


def test_bathtub_width_of_a_known_diamond():
    # margin 40 mV - 0.2 V/UI * |phase - 0.5| - 5 mV - 7.034 mV passes within 0.1398 UI of the
    # centre: 17 of 64 phases; then 5 ps of deterministic and 2 x 7.034 x 0.5 ps of random jitter
    lowest_one, highest_zero = diamond()
    result = bathtub.bathtub(lowest_one, highest_zero, UI, rate=1e-12, noise_rms=1e-3, offset=5e-3,
                             rj_rms=0.5e-12, dj_pp=5e-12)
    assert result.threshold_v == pytest.approx(0.0)
    assert result.opening_width_ui == pytest.approx(17 / 64)
    assert result.width_ui == pytest.approx(17 / 64 - (5e-12 + 2 * 7.034 * 0.5e-12) / UI, abs=1e-4)


def test_bathtub_noise_and_a_shifted_threshold_narrow_it():
    lowest_one, highest_zero = diamond()
    quiet = bathtub.bathtub(lowest_one, highest_zero, UI, rate=1e-12, noise_rms=1e-3, offset=5e-3,
                            rj_rms=0.0, dj_pp=0.0)
    noisy = bathtub.bathtub(lowest_one, highest_zero, UI, rate=1e-12, noise_rms=2e-3, offset=5e-3,
                            rj_rms=0.0, dj_pp=0.0)
    # 2 mV rms leaves |phase - 0.5| <= 0.1046 UI: 13 phases
    assert noisy.opening_width_ui == pytest.approx(13 / 64)
    assert quiet.opening_width_ui > noisy.opening_width_ui


def test_bathtub_wraps_an_eye_centred_on_the_phase_origin():
    centred = bathtub.bathtub(*diamond(), UI, rate=1e-12, noise_rms=1e-3, offset=5e-3, rj_rms=0.0, dj_pp=0.0)
    wrapped = bathtub.bathtub(*diamond(shift=32), UI, rate=1e-12, noise_rms=1e-3, offset=5e-3, rj_rms=0.0,
                              dj_pp=0.0)
    assert wrapped.opening_width_ui == centred.opening_width_ui


def test_bathtub_threshold_sits_mid_opening():
    lowest_one, highest_zero = diamond()
    result = bathtub.bathtub(lowest_one + 0.01, highest_zero + 0.01, UI, rate=1e-12, noise_rms=1e-3,
                             offset=5e-3, rj_rms=0.0, dj_pp=0.0)
    assert result.threshold_v == pytest.approx(0.01)
    assert result.opening_width_ui == pytest.approx(17 / 64)


def test_bathtub_rejects_garbled_levels():
    lowest_one, highest_zero = diamond()
    with pytest.raises(ValueError):
        bathtub.bathtub(lowest_one[:10], highest_zero, UI, rate=1e-12, noise_rms=1e-3, offset=0.0,
                        rj_rms=0.0, dj_pp=0.0)
    lowest_one[3] = math.nan
    with pytest.raises(ValueError):
        bathtub.bathtub(lowest_one, highest_zero, UI, rate=1e-12, noise_rms=1e-3, offset=0.0, rj_rms=0.0,
                        dj_pp=0.0)
    with pytest.raises(ValueError):
        bathtub.bathtub(*diamond(), UI, rate=1e-12, noise_rms=-1e-3, offset=0.0, rj_rms=0.0, dj_pp=0.0)


def test_levels_by_phase_of_a_clean_stream():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 8)
    start = 100e-12
    t = np.arange(0.0, start + (bits.size + 1) * UI, 0.5e-12)
    index = np.clip(np.floor((t - start) / UI).astype(int), 0, bits.size - 1)
    v = np.where(bits[index] == 1, 0.05, -0.03)
    lowest_one, highest_zero = bathtub.levels_by_phase(t, v, bits, start, UI, points=16, aperture=5e-12)
    middle = slice(4, 12)
    assert lowest_one[middle] == pytest.approx(0.05)
    assert highest_zero[middle] == pytest.approx(-0.03)
    with pytest.raises(ValueError):
        bathtub.levels_by_phase(t, v, np.ones(bits.size, dtype=int), start, UI)
