import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane  # noqa: E402
from model import clock_timing, measure  # noqa: E402
from model.clock_timing import ClockTiming  # noqa: E402
from signals import prbs7  # noqa: E402

UI = 62.5e-12
RAIL = 0.7


def clock_wave(first_rise, stop, high=0.5, edge=10e-12, start=0.0, invert=False):
    """Trapezoid clock, period 2 UI, crossing RAIL/2 rising at first_rise + k*2UI and falling
    `high` of a period later."""
    period = 2 * UI
    times, values = [start], [0.0]
    rise = first_rise - np.ceil((first_rise - start) / period) * period
    while rise < stop + period:
        fall = rise + high * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, RAIL, RAIL, 0.0]
        rise += period
    times, values = np.array(times), np.array(values)
    keep = np.concatenate(([True], np.diff(times) > 0))
    times, values = times[keep], values[keep]
    grid = np.arange(start, stop, 0.25e-12)
    wave = np.interp(grid, times, values)
    return grid, (RAIL - wave if invert else wave)


def offset(first_rise, centre, aperture=0.0, high=0.5, **window):
    t, clock = clock_wave(first_rise, 10e-9, high=high)
    return measure.sampling_offset_ui(t, clock, RAIL / 2, centre, UI, aperture,
                                      start=window.get("start", 1e-9), stop=window.get("stop", 9e-9))


# wrapping

@pytest.mark.parametrize("value, wrapped", [(0.25, 0.25), (0.5, -0.5), (-0.5, -0.5), (0.75, -0.25),
                                            (1.0, 0.0), (-0.51, 0.49), (2.3, 0.3)])
def test_wrap_ui_gives_half_open_range(value, wrapped):
    assert measure.wrap_ui(value) == pytest.approx(wrapped, abs=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1"])
def test_wrap_ui_refuses_what_is_no_phase(value):
    with pytest.raises(ValueError):
        measure.wrap_ui(value)


def test_circular_median_straddling_the_fold_stays_at_the_fold():
    result = measure.circular_median_ui([0.49, -0.49, 0.48, -0.47, 0.495])
    assert abs(measure.wrap_ui(result - 0.49)) < 0.01


def test_circular_median_comes_back_inside_the_range():
    # mean 0.474 UI, median 0.51 UI
    result = measure.circular_median_ui([0.40, -0.49, -0.48, -0.47, 0.41])
    assert -0.5 <= result < 0.5
    assert result == pytest.approx(-0.49, abs=1e-9)


@pytest.mark.parametrize("phases", [[], [0.0, 0.25, -0.5, -0.25], [[0.1, 0.2]]])
def test_circular_median_refuses_empty_or_centreless_phases(phases):
    with pytest.raises(ValueError):
        measure.circular_median_ui(phases)


# sampling offset of a clock against a known centre

@pytest.mark.parametrize("expected", [0.2, -0.2, 0.0, 0.3, -0.45])
def test_offset_of_known_edges(expected):
    centre = 100e-12
    assert offset(centre + expected * UI, centre) == pytest.approx(expected, abs=2e-3)


def test_offset_takes_the_rising_edge_not_the_falling_one():
    # 30 % duty cycle: the falling edges sit 0.6 UI after the rising ones, at -0.4 UI wrapped
    centre = 100e-12
    assert offset(centre + 0.2 * UI, centre, high=0.3) == pytest.approx(0.2, abs=2e-3)


def test_aperture_centre_adds_to_the_edge():
    centre = 100e-12
    assert offset(centre + 0.1 * UI, centre, aperture=0.1 * UI) == pytest.approx(0.2, abs=2e-3)


def test_offset_wraps_across_half_a_ui():
    centre = 100e-12
    assert offset(centre + 0.45 * UI, centre, aperture=0.1 * UI) == pytest.approx(-0.45, abs=2e-3)


def test_edges_jittering_across_the_fold_give_the_fold():
    centre = 0.0
    t, early = clock_wave(0.49 * UI, 10e-9)
    _, late = clock_wave(0.51 * UI, 10e-9)
    # alternate periods from the two clocks
    period = np.floor(t / (2 * UI)).astype(int)
    clock = np.where(period % 2 == 0, early, late)
    result = measure.sampling_offset_ui(t, clock, RAIL / 2, centre, UI, 0.0, start=1e-9, stop=9e-9)
    assert abs(abs(result) - 0.5) < 0.02


def test_eye_centre_from_search_eye_and_clock_give_the_offset():
    # edges a whole UI long, so the eye has one widest phase; a flat-topped eye ties over many
    bits = prbs7(200)
    start = 0.3e-9
    times = [0.0]
    levels = [2.0 * bits[0] - 1.0]
    for k in range(1, bits.size):
        edge = start + k * UI
        times += [edge - UI / 2, edge + UI / 2]
        levels += [2.0 * bits[k - 1] - 1.0, 2.0 * bits[k] - 1.0]
    t = np.arange(0.0, start + bits.size * UI, 0.25e-12)
    v = 0.05 * np.interp(t, times, levels)
    eye = measure.search_eye(t, v, UI, bits, start - 0.3 * UI, [-1, 0, 1])
    centre = start - 0.3 * UI + eye.centre_ps * 1e-12
    true_centre = start + UI / 2
    assert abs(measure.wrap_ui((centre - true_centre) / UI)) < 0.02
    _, clock = clock_wave(true_centre + 0.2 * UI, t[-1] + 1e-12, start=0.0)
    clock = np.interp(t, np.arange(0.0, t[-1] + 1e-12, 0.25e-12), clock)
    result = measure.sampling_offset_ui(t, clock, RAIL / 2, centre, UI, 0.0, start=1e-9, stop=t[-1])
    assert result == pytest.approx(0.2, abs=0.025)


def test_too_few_edges_raise():
    t, clock = clock_wave(100e-12, 10e-9)
    with pytest.raises(ValueError, match="fewer than"):
        measure.sampling_offset_ui(t, clock, RAIL / 2, 0.0, UI, 0.0, start=1e-9, stop=1.2e-9, min_edges=4)


def test_a_flat_clock_raises():
    t = np.linspace(0.0, 10e-9, 1000)
    with pytest.raises(ValueError):
        measure.sampling_offset_ui(t, np.full(t.shape, RAIL), RAIL / 2, 0.0, UI, 0.0, start=1e-9, stop=9e-9)


@pytest.mark.parametrize("change", ["nan_sample", "short_clock", "empty", "window_outside", "nan_centre",
                                    "falling_time", "zero_ui", "empty_window"])
def test_bad_input_raises(change):
    t, clock = clock_wave(100e-12, 10e-9)
    arguments = dict(t=t, clock=clock, level=RAIL / 2, eye_centre=0.0, ui=UI, aperture_centre=0.0)
    window = dict(start=1e-9, stop=9e-9)
    if change == "nan_sample":
        arguments["clock"] = clock.copy()
        arguments["clock"][500] = np.nan
    elif change == "short_clock":
        arguments["clock"] = clock[:-10]
    elif change == "empty":
        arguments["t"], arguments["clock"] = np.array([]), np.array([])
    elif change == "window_outside":
        window["stop"] = 20e-9
    elif change == "nan_centre":
        arguments["eye_centre"] = np.nan
    elif change == "falling_time":
        arguments["t"] = t[::-1].copy()
    elif change == "zero_ui":
        arguments["ui"] = 0.0
    elif change == "empty_window":
        window["stop"] = window["start"]
    with pytest.raises(ValueError):
        measure.sampling_offset_ui(*arguments.values(), **window)


# the worse slicer

@pytest.mark.parametrize("offsets, name", [({"even": 0.1, "odd": -0.3}, "odd"), ({"odd": -0.3, "even": 0.1}, "odd"),
                                           ({"even": -0.3, "odd": 0.1}, "even"),
                                           ({"odd": 0.1, "even": -0.3}, "even")])
def test_worst_offset_picks_the_largest_magnitude_in_either_order(offsets, name):
    assert measure.worst_offset(offsets) == (name, offsets[name])


def test_worst_offset_tie_goes_to_the_first():
    assert measure.worst_offset({"odd": 0.2, "even": -0.2})[0] == "odd"


@pytest.mark.parametrize("offsets", [{}, {"even": math.nan}, {"even": True}, {"even": 0.1, "odd": math.inf}])
def test_worst_offset_refuses_nothing_or_non_numbers(offsets):
    with pytest.raises(ValueError):
        measure.worst_offset(offsets)


@pytest.mark.parametrize("measured, predicted, name, error", [
    ({"even": 0.1, "odd": 0.2}, {"even": 0.1, "odd": 0.0}, "odd", 0.2),
    ({"even": 0.2, "odd": 0.1}, {"even": 0.0, "odd": 0.1}, "even", 0.2),
    ({"odd": 0.1, "even": 0.2}, {"even": 0.15, "odd": -0.2}, "odd", 0.3),
    ({"even": 0.48}, {"even": -0.48}, "even", 0.04),
])
def test_worst_sampling_error(measured, predicted, name, error):
    found, value = measure.worst_sampling_error(measured, predicted)
    assert found == name
    assert value == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("measured, predicted", [({}, {}), ({"even": 0.1}, {"odd": 0.1}),
                                                 ({"even": 0.1, "odd": 0.1}, {"even": 0.1}),
                                                 ({"even": "0.1"}, {"even": 0.1}),
                                                 ({"even": None}, {"even": 0.1}),
                                                 ({"even": math.nan}, {"even": 0.1})])
def test_worst_sampling_error_refuses_unmatched_or_garbled_offsets(measured, predicted):
    with pytest.raises(ValueError):
        measure.worst_sampling_error(measured, predicted)


def test_sampling_error_wraps():
    assert measure.sampling_error_ui(0.3, -0.3) == pytest.approx(0.4)
    assert measure.sampling_error_ui(-0.3, 0.3) == pytest.approx(0.4)


# the lane's transistor offsets

def test_lane_offsets_of_both_slicers():
    centre = 100e-12
    t, even = clock_wave(centre + 0.1 * UI - clock_timing.APERTURE_CENTRE, lane.SIM_END + 1e-12)
    _, odd = clock_wave(centre + 1.25 * UI - clock_timing.APERTURE_CENTRE, lane.SIM_END + 1e-12)
    rail = np.full(t.shape, RAIL)
    offsets = lane.transistor_sampling_offsets(t, {"even": even, "odd": odd}, rail, centre,
                                               clock_timing.APERTURE_CENTRE)
    assert offsets["even"] == pytest.approx(0.1, abs=2e-3)
    assert offsets["odd"] == pytest.approx(0.25, abs=2e-3)


def test_lane_offsets_fail_on_a_clock_that_stops():
    t, even = clock_wave(100e-12, lane.SIM_END + 1e-12)
    stopped = np.where(t > 10e-9, 0.0, even)
    with pytest.raises(SystemExit):
        lane.transistor_sampling_offsets(t, {"even": even, "odd": stopped}, np.full(t.shape, RAIL), 0.0, 0.0)


# the model's clock timing

def timing(pad_phase=10e-12, clocks=None, delays=None):
    return ClockTiming(launch=5e-12, pad_phase=pad_phase,
                       slicer_clocks=clocks or {"even": 10e-12, "odd": 40e-12},
                       delays=np.arange(64) * 2e-12 if delays is None else delays)


def test_sampling_instants_at_a_code():
    instants = clock_timing.sampling_instants(timing(), 10)
    aperture = clock_timing.APERTURE_CENTRE
    assert instants["even"] == pytest.approx(30e-12 + aperture)
    assert instants["odd"] == pytest.approx(60e-12 + aperture)
    assert clock_timing.sampling_instants(timing(), 20)["odd"] == pytest.approx(80e-12 + aperture - UI)


def test_sampling_instants_take_the_aperture_given():
    assert clock_timing.sampling_instants(timing(), 10, 5e-12)["even"] == pytest.approx(35e-12)
    with pytest.raises(ValueError):
        clock_timing.sampling_instants(timing(), 10, math.nan)


@pytest.mark.parametrize("code", [64, -1, True, 3.0, "3"])
def test_sampling_instants_refuse_a_code_off_the_table(code):
    with pytest.raises(ValueError):
        clock_timing.sampling_instants(timing(), code)


def test_predicted_offsets_against_the_eye_centre():
    aperture = clock_timing.APERTURE_CENTRE
    predicted = clock_timing.predicted_offsets_ui(timing(), 10, 30e-12 + aperture + 3 * UI)
    assert predicted["even"] == pytest.approx(0.0, abs=1e-9)
    assert predicted["odd"] == pytest.approx(0.48, abs=1e-9)
    late = clock_timing.predicted_offsets_ui(timing(), 10, 30e-12 + aperture - 0.2 * UI)
    assert late["even"] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(ValueError):
        clock_timing.predicted_offsets_ui(timing(), 10, math.nan)


def test_data_launch_after_clk8():
    # the mux inputs change 8 UI in, on a clk8 edge, and the pad moves 100 ps later
    assert clock_timing.data_launch(100e-12, 0.5e-9) == pytest.approx(100e-12 - clock_timing.CLK8_EDGE - UI)
    with pytest.raises(ValueError):
        clock_timing.data_launch(100e-12, 0.5e-9 + 10e-12)
    with pytest.raises(ValueError):
        clock_timing.data_launch(math.nan, 0.5e-9)


def write_wrdata(path, t, vectors):
    lines = [" ".join(f"{time:.9e} {value:.9e}" for value in row) for time, row in zip(t, np.array(vectors).T)]
    path.write_text("\n".join(lines) + "\n")


def square(t, first_rise, invert=False):
    grid, wave = clock_wave(first_rise, t[-1] + 1e-12, start=0.0, invert=invert)
    return np.interp(t, grid, wave)


def clock_path_vectors(even_rise, odd_rise, pad_rise):
    t = np.arange(0.0, clock_timing.CLOCK_PATH_END + 0.5e-12, 1e-12)
    clk8 = square(t, clock_timing.CLK8_EDGE)
    tx_pad = 0.6 + 0.05 * np.sin(2 * np.pi * (t - pad_rise) / (2 * UI))
    rx_pad = 0.6 + 0.04 * np.sin(2 * np.pi * (t - pad_rise - 20e-12) / (2 * UI))
    spine = square(t, 30e-12)
    return t, [clk8, tx_pad, rx_pad, spine, square(t, even_rise), np.full(t.shape, RAIL), np.zeros(t.shape),
               square(t, odd_rise)]


def test_read_clock_path_of_known_edges(tmp_path):
    t, vectors = clock_path_vectors(clock_timing.CLK8_EDGE + 20e-12, clock_timing.CLK8_EDGE + 20e-12 + UI, 12e-12)
    write_wrdata(tmp_path / "run.txt", t, vectors)
    launch, pad_phase, clocks, replay, span = clock_timing.read_clock_path(tmp_path / "run.txt")
    assert launch == pytest.approx(12e-12, abs=0.2e-12)
    assert pad_phase == pytest.approx(np.mod(20e-12 + clock_timing.CLK8_EDGE - 32e-12, UI), abs=0.3e-12)
    assert clocks["even"] == pytest.approx(20e-12, abs=0.2e-12)
    assert clocks["odd"] == pytest.approx(20e-12, abs=0.2e-12)
    assert span == pytest.approx(clock_timing.CLOCK_PATH_END - clock_timing.CLOCK_SETTLED)
    assert replay.end == pytest.approx(clock_timing.REPLAY_TILES * span)

    write_wrdata(tmp_path / "old.txt", t, vectors[:7])
    assert set(clock_timing.read_clock_path(tmp_path / "old.txt", count=7)[2]) == {"even"}


def write_garbled(path, t, vectors, line):
    """A run whose given line holds an unreadable number."""
    write_wrdata(path, t, vectors)
    text = path.read_text().splitlines()
    text[line] = text[line].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")


def test_read_clock_path_refuses_bad_runs(tmp_path):
    t, vectors = clock_path_vectors(30e-12, 60e-12, 12e-12)
    with pytest.raises(FileNotFoundError):
        clock_timing.read_clock_path(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        clock_timing.read_clock_path(tmp_path / "empty.txt")
    keep = t < 4e-9
    write_wrdata(tmp_path / "short.txt", t[keep], [vector[keep] for vector in vectors])
    with pytest.raises(SystemExit):
        clock_timing.read_clock_path(tmp_path / "short.txt")
    write_garbled(tmp_path / "garbled.txt", t, vectors, 100)
    with pytest.raises(ValueError):
        clock_timing.read_clock_path(tmp_path / "garbled.txt")
    write_wrdata(tmp_path / "seven.txt", t, vectors[:7])
    with pytest.raises(ValueError):
        clock_timing.read_clock_path(tmp_path / "seven.txt")
    with pytest.raises(ValueError):
        clock_timing.read_clock_path(tmp_path / "seven.txt", count=6)
    flat = list(vectors)
    flat[4] = np.zeros(t.shape)
    write_wrdata(tmp_path / "flat.txt", t, flat)
    with pytest.raises(ValueError, match="does not toggle"):
        clock_timing.read_clock_path(tmp_path / "flat.txt")


def deskew_vectors(lag):
    end = 3 * (clock_timing.CLOCK_PATH_END - clock_timing.CLOCK_SETTLED)
    t = np.arange(0.0, end + 0.5e-12, 1e-12)
    vectors = [square(t, 20e-12)] + [square(t, 20e-12 + lag(code)) for code in clock_timing.TABLE_CODES]
    return t, vectors, end


def test_read_deskew_table_of_known_delays(tmp_path):
    t, vectors, end = deskew_vectors(lambda code: 15e-12 + code * 1.5e-12)
    write_wrdata(tmp_path / "table.txt", t, vectors)
    delays = clock_timing.read_deskew_table(tmp_path / "table.txt", RAIL, end, end / 3)
    assert delays.shape == (64,)
    assert delays[0] == pytest.approx(0.0, abs=0.1e-12)
    assert delays[63] == pytest.approx(63 * 1.5e-12, abs=0.2e-12)
    assert delays[40] == pytest.approx(40 * 1.5e-12, abs=0.2e-12)
    delays, lag = clock_timing.read_deskew_table(tmp_path / "table.txt", RAIL, end, end / 3, with_lag=True)
    assert lag == pytest.approx(15e-12, abs=0.2e-12)
    assert delays[63] == pytest.approx(63 * 1.5e-12, abs=0.2e-12)


def test_read_deskew_table_refuses_a_line_that_goes_back(tmp_path):
    t, vectors, end = deskew_vectors(lambda code: 15e-12 + (code if code != 32 else 10) * 1.5e-12)
    write_wrdata(tmp_path / "table.txt", t, vectors)
    with pytest.raises(ValueError, match="not monotonic"):
        clock_timing.read_deskew_table(tmp_path / "table.txt", RAIL, end, end / 3)
    stopped = list(vectors)
    stopped[3] = np.zeros(t.shape)
    write_wrdata(tmp_path / "stopped.txt", t, stopped)
    with pytest.raises(ValueError, match="does not pass the clock"):
        clock_timing.read_deskew_table(tmp_path / "stopped.txt", RAIL, end, end / 3)


# Fourier replay of the spine

def evaluate(replay, t):
    return eval(replay.expression, {"cos": np.cos, "time": t})  # noqa: S307


def smooth_clock(t, delay, rise=20e-12):
    phase = np.mod(t - delay, 2 * UI)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - UI) / rise, 0, 1)
    return RAIL * (0.5 - 0.5 * np.cos(np.pi * up) - (0.5 - 0.5 * np.cos(np.pi * down)))


@pytest.mark.parametrize("delay", [0.0, 17e-12, 100e-12])
def test_fourier_replay_reproduces_a_periodic_clock(delay):
    span = 10 * 2 * UI
    t = np.linspace(0, span, 5001)
    replay = clock_timing.fourier_replay(t, smooth_clock(t, delay), span)
    later = np.linspace(span, 3 * span, 3001)
    assert np.max(np.abs(evaluate(replay, later) - smooth_clock(later, delay))) < 0.01 * RAIL
    assert replay.end == pytest.approx(clock_timing.REPLAY_TILES * span)
    mid = crossing_times(later, evaluate(replay, later), RAIL / 2)
    expected = crossing_times(later, smooth_clock(later, delay), RAIL / 2)
    assert np.max(np.abs(mid - expected)) < 0.1e-12


def crossing_times(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def test_fourier_replay_keeps_the_polarity():
    span = 4 * 2 * UI
    t = np.linspace(0, span, 3001)
    replay = clock_timing.fourier_replay(t, smooth_clock(t, 0.0), span)
    inverted = clock_timing.fourier_replay(t, RAIL - smooth_clock(t, 0.0), span)
    probe = np.array([UI / 2, 1.5 * UI])
    assert evaluate(replay, probe) == pytest.approx([RAIL, 0.0], abs=0.01)
    assert evaluate(inverted, probe) == pytest.approx([0.0, RAIL], abs=0.01)


@pytest.mark.parametrize("case", ["part_period", "short", "nan", "falling_time", "late_start"])
def test_fourier_replay_refuses_a_bad_piece(case):
    span = 4 * 2 * UI
    t = np.linspace(0, span, 3001)
    v = smooth_clock(t, 0.0)
    if case == "part_period":
        span = 3.5 * 2 * UI
    elif case == "short":
        t, v = t[:10], v[:10]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "falling_time":
        t = t.copy()
        t[50] = t[40]
    elif case == "late_start":
        t = t + 5e-12
    with pytest.raises(ValueError):
        clock_timing.fourier_replay(t, v, span)


# duty cycle at the deskew line's output

def duty_wave(high, first_rise=20e-12, stop=2e-9, invert=False):
    return clock_wave(first_rise, stop, high=high, invert=invert)


@pytest.mark.parametrize("high", [0.45, 0.5, 0.53])
def test_duty_cycle_of_a_known_clock(high):
    t, clock = duty_wave(high)
    assert clock_timing.duty_cycle(t, clock, RAIL / 2, 0.3e-9) == pytest.approx(high, abs=1e-3)


def test_duty_cycle_of_the_inverted_clock_is_the_rest_of_the_period():
    t, clock = duty_wave(0.45, invert=True)
    assert clock_timing.duty_cycle(t, clock, RAIL / 2, 0.3e-9) == pytest.approx(0.55, abs=1e-3)


def test_slicer_duty_cycle_runs_from_the_even_edge_to_the_odd_one():
    t, even = duty_wave(0.5)
    _, odd = duty_wave(0.5, first_rise=20e-12 + 0.46 * 2 * UI)
    assert clock_timing.slicer_duty_cycle(t, even, odd, RAIL / 2, 0.3e-9) == pytest.approx(0.46, abs=1e-3)
    assert clock_timing.slicer_duty_cycle(t, odd, even, RAIL / 2, 0.3e-9) == pytest.approx(0.54, abs=1e-3)


def test_duty_cycle_refuses_a_clock_it_cannot_read():
    t, clock = duty_wave(0.5)
    with pytest.raises(ValueError, match="fewer than"):
        clock_timing.duty_cycle(t, clock, RAIL / 2, t[-1] - 3 * UI)
    with pytest.raises(ValueError):
        clock_timing.duty_cycle(t, np.zeros(t.shape), RAIL / 2, 0.3e-9)
    slow, _ = clock_wave(20e-12, 4e-9), None
    half_rate = np.interp(t, slow[0] / 2, slow[1])
    with pytest.raises(ValueError, match="period"):
        clock_timing.duty_cycle(t, half_rate, RAIL / 2, 0.3e-9)
    starts = 20e-12 + np.arange(5) * 2 * UI
    with pytest.raises(ValueError, match="not one"):
        clock_timing.period_share(starts, starts[:3] + UI)


def with_duty(t, high, first_rise, invert=False):
    grid, wave = clock_wave(first_rise, t[-1] + 1e-12, high=high, invert=invert)
    return np.interp(t, grid, wave)


def test_read_clock_duty_of_known_slicer_clocks(tmp_path):
    even = clock_timing.CLK8_EDGE + 20e-12
    t, vectors = clock_path_vectors(even, even + 0.47 * 2 * UI, 12e-12)
    vectors[4] = with_duty(t, 0.48, even)
    write_wrdata(tmp_path / "run.txt", t, vectors)
    duties = clock_timing.read_clock_duty(tmp_path / "run.txt")
    assert duties["path_clkout"] == pytest.approx(0.48, abs=1e-3)
    assert duties["path_slicer_clocks"] == pytest.approx(0.47, abs=1e-3)
    assert clock_timing.duty_error(duties) == pytest.approx(0.03, abs=1e-3)


def test_read_clock_duty_refuses_bad_runs(tmp_path):
    t, vectors = clock_path_vectors(30e-12, 60e-12, 12e-12)
    with pytest.raises(FileNotFoundError):
        clock_timing.read_clock_duty(tmp_path / "missing.txt")
    write_wrdata(tmp_path / "seven.txt", t, vectors[:7])
    with pytest.raises(ValueError):
        clock_timing.read_clock_duty(tmp_path / "seven.txt")
    write_garbled(tmp_path / "garbled.txt", t, vectors, 4200)
    with pytest.raises(ValueError):
        clock_timing.read_clock_duty(tmp_path / "garbled.txt")
    keep = t < 4.2e-9
    write_wrdata(tmp_path / "short.txt", t[keep], [vector[keep] for vector in vectors])
    with pytest.raises(SystemExit):
        clock_timing.read_clock_duty(tmp_path / "short.txt")
    duties = clock_timing.read_clock_duty(tmp_path / "short.txt", end=4.1e-9)
    assert duties["path_clkout"] == pytest.approx(0.5, abs=1e-3)
    stopped = list(vectors)
    stopped[7] = np.zeros(t.shape)
    write_wrdata(tmp_path / "stopped.txt", t, stopped)
    with pytest.raises(ValueError):
        clock_timing.read_clock_duty(tmp_path / "stopped.txt")


def test_read_table_duty_of_each_code(tmp_path):
    t, vectors, end = deskew_vectors(lambda code: 15e-12 + code * 1.5e-12)
    vectors[5] = with_duty(t, 0.46, 20e-12 + 15e-12 + 63 * 1.5e-12)
    write_wrdata(tmp_path / "table.txt", t, vectors)
    duties = clock_timing.read_table_duty(tmp_path / "table.txt", RAIL, end, end / 3)
    assert list(duties) == [f"table_code{code}" for code in clock_timing.TABLE_CODES]
    assert duties["table_code63"] == pytest.approx(0.46, abs=1e-3)
    assert duties["table_code0"] == pytest.approx(0.5, abs=1e-3)
    assert clock_timing.duty_error(duties) == pytest.approx(0.04, abs=1e-3)
    with pytest.raises(ValueError):
        clock_timing.read_table_duty(tmp_path / "table.txt", RAIL, end, end - 2 * UI)


def test_read_table_duty_waits_for_the_line_to_settle(tmp_path):
    t, vectors, end = deskew_vectors(lambda code: 15e-12 + code * 1.5e-12)
    first = 20e-12 + 15e-12 + 63 * 1.5e-12
    late = t > end - 6 * 2 * UI
    vectors[5] = np.where(late, with_duty(t, 0.46, first), with_duty(t, 0.40, first))
    write_wrdata(tmp_path / "table.txt", t, vectors)
    duties = clock_timing.read_table_duty(tmp_path / "table.txt", RAIL, end, end / 3)
    assert duties["table_code63"] == pytest.approx(0.46, abs=1e-3)
    assert clock_timing.read_table_duty(tmp_path / "table.txt", RAIL, end, end / 3, periods=8)["table_code63"] < 0.45


def table_duties(path_clkout, path_slicer_clocks, table):
    duties = {"path_clkout": path_clkout, "path_slicer_clocks": path_slicer_clocks}
    duties.update({f"table_code{code}": duty for code, duty in zip(clock_timing.TABLE_CODES, table)})
    return duties


def test_duty_cycles_at_codes_move_the_clock_path_by_the_table():
    moved = clock_timing.duty_cycles_at_codes(table_duties(0.49, 0.485, [0.476, 0.472, 0.471, 0.468, 0.463]))
    assert moved["clkout_code0"] == pytest.approx(0.49)
    assert moved["slicer_clocks_code0"] == pytest.approx(0.485)
    assert moved["clkout_code63"] == pytest.approx(0.477)
    assert moved["slicer_clocks_code63"] == pytest.approx(0.472)
    assert clock_timing.duty_error(moved) == pytest.approx(0.028)
    rising = clock_timing.duty_cycles_at_codes(table_duties(0.51, 0.515, [0.5, 0.505, 0.51, 0.515, 0.52]))
    assert rising["slicer_clocks_code63"] == pytest.approx(0.535)
    assert clock_timing.duty_error(rising) == pytest.approx(0.035)


def test_duty_cycles_at_codes_need_every_code():
    duties = table_duties(0.49, 0.485, [0.476, 0.472, 0.471, 0.468, 0.463])
    del duties["table_code48"]
    with pytest.raises(KeyError):
        clock_timing.duty_cycles_at_codes(duties)
    with pytest.raises(KeyError):
        clock_timing.duty_cycles_at_codes({"path_clkout": 0.5})


@pytest.mark.parametrize("duties, error", [([0.49, 0.52], 0.02), ([0.52, 0.49], 0.02), ([0.47, 0.52], 0.03),
                                           ([0.52, 0.47], 0.03), ({"a": 0.5, "b": 0.5}, 0.0)])
def test_duty_error_is_the_largest_distance_from_a_half(duties, error):
    assert clock_timing.duty_error(duties) == pytest.approx(error)


@pytest.mark.parametrize("duties", [[], [0.5, math.nan], [49.0, 51.0], {"a": -0.1}])
def test_duty_error_refuses_what_is_no_fraction(duties):
    with pytest.raises(ValueError):
        clock_timing.duty_error(duties)


def test_largest_step_of_known_delays():
    delays = np.arange(64) * 2e-12
    delays[40:] += 1e-12
    assert clock_timing.largest_step(delays) == pytest.approx(3e-12)
    assert clock_timing.largest_step(np.cumsum([0, 3e-12, 2e-12])) == pytest.approx(3e-12)
    assert clock_timing.largest_step(np.cumsum([0, 2e-12, 3e-12])) == pytest.approx(3e-12)


def test_largest_step_of_a_table_is_its_steepest_stretch(tmp_path):
    lags = {0: 15e-12, 16: 47e-12, 32: 95e-12, 48: 127e-12, 63: 157e-12}
    t, vectors, end = deskew_vectors(lambda code: lags[code])
    write_wrdata(tmp_path / "table.txt", t, vectors)
    delays = clock_timing.read_deskew_table(tmp_path / "table.txt", RAIL, end, end / 3)
    assert clock_timing.largest_step(delays) == pytest.approx(3e-12, abs=0.05e-12)


@pytest.mark.parametrize("delays", [[0.0], [0.0, math.nan], [0.0, 2e-12, 1e-12], [[0.0, 1e-12]]])
def test_largest_step_refuses_what_is_no_table(delays):
    with pytest.raises(ValueError):
        clock_timing.largest_step(delays)


def test_characterise_clock_reads_both_runs_at_the_given_length(tmp_path, monkeypatch):
    end = clock_timing.CLOCK_SETTLED + 1e-9
    t = np.arange(0.0, end + 0.5e-12, 1e-12)
    even = clock_timing.CLK8_EDGE + 20e-12
    _, path = clock_path_vectors(even, even + 0.48 * 2 * UI, 12e-12)
    full = np.arange(0.0, clock_timing.CLOCK_PATH_END + 0.5e-12, 1e-12)
    path = [np.interp(t, full, vector) for vector in path]
    decks = []

    def run(deck, log, marker, timeout):
        decks.append(deck.read_text())
        if deck.name == "clock_path.sp":
            write_wrdata(deck.parent / "clock_path.txt", t, path)
            return
        table_t = np.arange(0.0, 2 * 1e-9 + 0.5e-12, 1e-12)
        lines = [square(table_t, 20e-12)] + [square(table_t, 35e-12 + code * 2e-12)
                                             for code in clock_timing.TABLE_CODES]
        write_wrdata(deck.parent / "deskew_table.txt", table_t, lines)

    monkeypatch.setattr(clock_timing, "run_ngspice", run)
    corner = type("Corner", (), {"name": "tt", "rx_vdd": RAIL, "res_spread": 1.0, "header": tmp_path / "header.spice",
                                 "netlist": tmp_path / "cells.spice"})()
    corner.header.write_text("* header\n")
    corner.netlist.write_text("* cells\n")
    monkeypatch.setattr(clock_timing, "clock_path_deck", lambda corner, end: f"clock path to {end:.4e}")
    (tmp_path / "clock_path").mkdir()
    timing = clock_timing.characterise_clock(corner, tmp_path, end=end, tiles=2)
    assert decks[0] == f"clock path to {end:.4e}"
    assert "tran 1p 2.0000e-09" in decks[1]
    assert timing.duties["path_slicer_clocks"] == pytest.approx(0.48, abs=1e-3)
    assert timing.duties["table_code63"] == pytest.approx(0.5, abs=1e-3)
    assert clock_timing.largest_step(timing.delays) == pytest.approx(2e-12, abs=0.05e-12)
