import numpy as np
import pytest

from benches.lane_logic.icarus import bit_sources, read_groups, read_received, source_lines, write_received
from model.measure import Groups

HIGH = 0.7


def test_bits_ramp_15_ps_from_1_ps_after_their_edge():
    times = np.array([10e-12, 510e-12, 1010e-12])
    groups = np.array([[0] * 8, [1, 0, 0, 0, 0, 0, 0, 1], [1, 1, 0, 0, 0, 0, 0, 0]])
    sources = bit_sources(times, groups, HIGH)
    assert len(sources) == 8
    assert np.allclose(sources[0], [(0, 0), (511e-12, 0), (526e-12, HIGH)], atol=1e-18)
    assert np.allclose(sources[1], [(0, 0), (1011e-12, 0), (1026e-12, HIGH)], atol=1e-18)
    assert np.allclose(sources[7], [(0, 0), (511e-12, 0), (526e-12, HIGH), (1011e-12, HIGH), (1026e-12, 0)],
                       atol=1e-18)
    assert sources[3] == [(0.0, 0.0)]


def test_falling_bit_ramps_down():
    times = np.array([10e-12, 510e-12])
    groups = np.array([[1] + [0] * 7, [0] * 8])
    sources = bit_sources(times, groups, HIGH)
    assert np.allclose(sources[0], [(0, 0), (11e-12, 0), (26e-12, HIGH), (511e-12, HIGH), (526e-12, 0)],
                       atol=1e-18)


def test_source_lines_put_each_bit_behind_its_resistor():
    times = np.array([10e-12, 510e-12])
    groups = np.array([[0] * 8, [0, 0, 1, 0, 0, 0, 0, 0]])
    text = source_lines(times, groups, HIGH, 1000)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert len(lines) == 16
    assert "vtxs2 txs2 0 pwl(0.00000e+00 0.00000 5.11000e-10 0.00000 5.26000e-10 0.70000)" in lines
    assert "rtxs2 txs2 txd2 1000" in lines


@pytest.mark.parametrize("times, groups", [
    ([10e-12, 20e-12], [[0] * 8, [1] * 8]),            # edges closer than a bit edge
    ([510e-12, 10e-12], [[0] * 8, [1] * 8]),           # time going back
    ([10e-12, 510e-12], [[0] * 8]),                    # a group missing
    ([10e-12, 510e-12], [[0] * 8, [2] + [0] * 7]),     # not a bit
    ([], []),
])
def test_bad_groups_fail(times, groups):
    with pytest.raises(ValueError):
        bit_sources(np.array(times), np.array(groups), HIGH)


def test_group_file_is_read_bit_zero_first():
    times, groups = read_groups(["8.50 00000000", "508.50 10000001", "", "1008.50 01100000"])
    assert np.allclose(times, [8.5e-12, 508.5e-12, 1008.5e-12])
    assert groups.tolist() == [[0] * 8, [1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]]


@pytest.mark.parametrize("lines", [
    [],
    ["8.50 0000000"],
    ["8.50 00000002"],
    ["508.50 00000000", "8.50 00000000"],
    ["x 00000000"],
])
def test_garbled_group_file_fails(lines):
    with pytest.raises(ValueError):
        read_groups(lines)


def test_received_groups_are_written_last_bit_first(tmp_path):
    groups = Groups(np.array([3.5e-9, 4.0e-9]), np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]]),
                    np.array([[False] * 8, [True] + [False] * 7]))
    path = tmp_path / "rx_groups.txt"
    write_received(path, groups, 4e-9)
    assert path.read_text().splitlines() == ["3500.000 00000001 00000000 00000000",
                                             "4000.000 11000000 00000001 11111111"]


def received_line(time, data, unstable="0" * 16, counted="1" * 16, error="0"):
    return f"{time} {data} {unstable} {counted} {error}"


def test_received_words_give_bits_marks_and_skip():
    lines = [received_line("8377.50", "1" * 16, counted="0" * 16),
             received_line("9377.50", "01" * 8, unstable="0" * 15 + "1", counted="0" * 8 + "1" * 8),
             received_line("10377.50", "0011" * 4)]
    data, unstable, skip = read_received(lines)
    assert data.tolist() == [1] * 16 + [0, 1] * 8 + [0, 0, 1, 1] * 4
    assert np.flatnonzero(unstable).tolist() == [31]
    assert skip == 24


@pytest.mark.parametrize("lines", [
    [],
    [received_line("100", "1" * 16, error="1")],
    [received_line("100", "1" * 15)],
    [received_line("200", "1" * 16), received_line("100", "1" * 16)],
    [received_line("100", "1" * 16), received_line("200", "1" * 16, counted="0" * 16)],
])
def test_bad_received_words_fail(lines):
    with pytest.raises(ValueError):
        read_received(lines)
