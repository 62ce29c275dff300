import numpy as np
import pytest

from model.measure import compare_marked_bits, read_at_edges
from signals import prbs7 as signal_prbs7

PERIOD = 500e-12
FIRST_EDGE = 100e-12
HIGH = 0.7
THRESHOLD = HIGH / 2
WINDOW = 10e-12
RISE = 15e-12
STEP = 0.5e-12


def prbs7(count):
    return signal_prbs7(count, dtype=np.int8)


def ramp_wave(t, levels, change_times):
    """levels[k] from change_times[k - 1] on, each change a linear ramp RISE wide centred on its time."""
    v = np.full(t.shape, float(levels[0]))
    for k, time in enumerate(change_times, 1):
        step = (levels[k] - levels[k - 1]) * np.clip((t - time + RISE / 2) / RISE, 0, 1)
        v += step
    return v


def demux(groups, offsets=None, end=None):
    """Clock and outputs of an ideal demux, whose group k appears half a period after clock
    edge k - 1 and is read at edge k; offsets[(group, bit)] moves one change by that much."""
    groups = np.asarray(groups)
    count = groups.shape[0]
    end = FIRST_EDGE + (count - 0.5) * PERIOD if end is None else end
    t = np.arange(0, end, STEP)
    clock_changes = []
    clock_levels = [0.0]
    for k in range(count + 2):
        clock_changes += [FIRST_EDGE + k * PERIOD, FIRST_EDGE + (k + 0.5) * PERIOD]
        clock_levels += [HIGH, 0.0]
    clock = ramp_wave(t, clock_levels, clock_changes)
    outputs = []
    for bit in range(groups.shape[1]):
        levels = [0.0] + list(groups[:, bit] * HIGH)
        changes = []
        for k in range(count):
            shift = (offsets or {}).get((k, bit), 0.0)
            changes.append(FIRST_EDGE + (k - 0.5) * PERIOD + shift)
        outputs.append(ramp_wave(t, levels, changes))
    return t, outputs, clock


def groups_of(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, (count, 8)).astype(np.int8)


def test_clean_waveform_reads_every_group():
    groups = groups_of(12)
    t, outputs, clock = demux(groups)
    read = read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1])
    assert read.times.size == 12
    assert np.allclose(read.times, FIRST_EDGE + np.arange(12) * PERIOD, atol=0.2e-12)
    assert np.array_equal(read.bits, groups)
    assert not read.unstable.any()


@pytest.mark.parametrize("offset, marked", [
    (PERIOD / 2 - 8e-12, True),     # moves 8 ps before the edge
    (PERIOD / 2 + 8e-12, True),     # 8 ps after
    (PERIOD / 2 - 15e-12, False),   # 15 ps before
    (PERIOD / 2 + 15e-12, False),   # 15 ps after
])
def test_bit_moving_near_an_edge_is_marked(offset, marked):
    groups = groups_of(10)
    groups[5, 3] = 1 - groups[4, 3]
    t, outputs, clock = demux(groups, offsets={(5, 3): offset})
    read = read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1])
    expected = np.zeros_like(read.unstable)
    expected[5, 3] = marked
    assert np.array_equal(read.unstable, expected)
    assert read.bits[5, 3] == (groups[4, 3] if offset > PERIOD / 2 else groups[5, 3])


def test_reading_at_falling_edges_is_caught():
    groups = groups_of(12)
    t, outputs, clock = demux(groups)
    read = read_at_edges(t, outputs, HIGH - clock, THRESHOLD, window=WINDOW, end=t[-1])
    changed = np.count_nonzero(np.diff(groups, axis=0))
    assert np.count_nonzero(read.unstable) >= changed > 0


def test_one_ui_shift_is_caught():
    stream = prbs7(96)
    groups = stream.reshape(-1, 8)
    t, outputs, clock = demux(groups)
    read = read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1])
    received = read.bits.reshape(-1)
    unstable = read.unstable.reshape(-1).astype(np.int8)
    assert compare_marked_bits(stream, received, unstable, skip=0, min_bits=64) == (0, 96, 0)

    late = np.concatenate(([0], stream[:-1])).reshape(-1, 8)
    t, outputs, clock = demux(late)
    read = read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1])
    shifted = compare_marked_bits(stream, read.bits.reshape(-1), read.unstable.reshape(-1).astype(np.int8),
                                  skip=8, min_bits=64)
    assert shifted.latency == 1 and shifted.errors == 0
    assert not np.array_equal(read.bits, groups)


def test_unstable_bits_count_as_errors_once():
    stream = prbs7(64)
    received = stream.copy()
    received[40] ^= 1
    unstable = np.zeros(64, dtype=np.int8)
    unstable[[20, 40]] = 1
    assert compare_marked_bits(stream, received, unstable, skip=8, min_bits=32) == (2, 56, 0)
    unstable[5] = 1
    assert compare_marked_bits(stream, received, unstable, skip=8, min_bits=32).errors == 2


def test_missing_output_fails():
    t, outputs, clock = demux(groups_of(6))
    with pytest.raises(ValueError):
        read_at_edges(t, outputs[:7], clock, THRESHOLD, window=WINDOW, end=t[-1])


def test_truncated_waveform_fails():
    t, outputs, clock = demux(groups_of(6))
    with pytest.raises(ValueError):
        read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1] + PERIOD)
    short = t < t[-1] / 2
    with pytest.raises(ValueError):
        read_at_edges(t[short], [v[short] for v in outputs], clock[short], THRESHOLD, window=WINDOW,
                      end=t[-1])


def test_too_few_edges_fail():
    t, outputs, clock = demux(groups_of(6))
    with pytest.raises(ValueError):
        read_at_edges(t, outputs, np.zeros_like(clock), THRESHOLD, window=WINDOW, end=t[-1])
    with pytest.raises(ValueError):
        read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1], min_edges=7)


@pytest.mark.parametrize("change", ["nan", "length", "empty"])
def test_garbled_waveform_fails(change):
    t, outputs, clock = demux(groups_of(6))
    if change == "nan":
        outputs[2] = outputs[2].copy()
        outputs[2][100] = np.nan
    elif change == "length":
        outputs[2] = outputs[2][:-1]
    else:
        outputs[2] = np.array([])
    with pytest.raises(ValueError):
        read_at_edges(t, outputs, clock, THRESHOLD, window=WINDOW, end=t[-1])


def test_marks_must_match_the_received_bits():
    stream = prbs7(64)
    with pytest.raises(ValueError):
        compare_marked_bits(stream, stream, np.zeros(63, dtype=np.int8), skip=0, min_bits=32)
