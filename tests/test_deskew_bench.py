import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import deskew  # noqa: E402
from benches.deskew import (  # noqa: E402
    BenchFailure, demux_errors, expected_bits, read_words, sweep_figures, worst_duty)

PERIOD = 125e-12
UI = 62.5e-12


def line_taps(changes, stop, segment_delay, segments=27, start=7e-12):
    """Crossing times at each tap of a line whose segment s, entered at time x, takes
    segment_delay(code active at x, s), so that edges in flight over a change mix two codes."""
    changes = np.asarray(changes)
    taps = [np.arange(start, stop, PERIOD)]
    for segment in range(segments):
        leave = taps[-1]
        codes = np.searchsorted(changes, leave, side="right") - 1
        taps.append(leave + np.array([segment_delay(code, segment) for code in codes]))
    return taps


def bench_schedule(first=1e-9):
    window = deskew.CODE_WINDOW
    changes = np.array([0.0] + [first + (code - 1) * window for code in range(1, 64)])
    return changes, changes[-1] + window


@pytest.mark.parametrize("start", [7e-12, 70e-12, 118e-12])
def test_segment_delays_recover_a_line_longer_than_the_window(start):
    # 27 stages of up to 19 ps: over 3 periods through the line, against 1.5 periods a code
    changes, stop = bench_schedule()

    def delay(code, segment):
        return 9e-12 + 0.11e-12 * code * (1 + segment % 3) / 2

    table = deskew.segment_delays(changes, stop, line_taps(changes, stop, delay, start=start))
    totals = table.sum(axis=1)
    wanted = [sum(delay(code, segment) for segment in range(27)) for code in range(64)]
    assert totals == pytest.approx(wanted, abs=1e-16)
    assert totals[-1] > 3 * PERIOD


def test_segment_delays_ignore_edges_in_flight_over_a_change():
    # a segment entered under the old code carries its delay and must not count for the new code
    changes, stop = bench_schedule()
    table = deskew.segment_delays(changes, stop, line_taps(changes, stop, lambda code, s: 10e-12 + 0.15e-12 * code))
    assert np.diff(table.sum(axis=1)) == pytest.approx(np.full(63, 27 * 0.15e-12), abs=1e-16)


def test_segment_delays_wait_for_the_stages_ahead_to_switch():
    # a stage is 1 ps slower while the edge it receives was shaped under another code, as a slow
    # input slew makes it; only stages whose stage ahead saw the same code may count
    changes, stop = bench_schedule()
    taps = [np.arange(7e-12, stop, PERIOD)]
    codes = [np.searchsorted(changes, taps[0], side="right") - 1]
    for segment in range(27):
        leave = taps[-1]
        now = np.searchsorted(changes, leave, side="right") - 1
        mixed = np.zeros(leave.size, dtype=bool)
        for back in codes[-1:]:
            mixed |= back != now
        taps.append(leave + 12e-12 + 0.1e-12 * now + 1e-12 * mixed)
        codes.append(now)
    totals = deskew.segment_delays(changes, stop, taps, settle=0).sum(axis=1)
    assert np.diff(totals) == pytest.approx(np.full(63, 2.7e-12), abs=1e-16)
    loose = deskew.segment_delays(changes, stop, taps, settle=0, lookback=0).sum(axis=1)
    assert np.max(np.abs(np.diff(loose) - 2.7e-12)) > 0.5e-12


def test_segment_delays_fail_when_no_edge_fits_a_code():
    changes = np.array([0.0] + [1e-9 + k * 0.5 * PERIOD for k in range(1, 64)])
    stop = changes[-1] + PERIOD
    with pytest.raises(BenchFailure):
        deskew.segment_delays(changes, stop, line_taps(changes, stop, lambda code, s: 30e-12))


def test_segment_delays_refuse_a_segment_near_a_period():
    changes, stop = bench_schedule()
    with pytest.raises(BenchFailure):
        deskew.segment_delays(changes, stop, line_taps(changes, stop, lambda code, s: 110e-12, segments=2))


def test_segment_delays_refuse_garbled_inputs():
    taps = [np.array([1e-10]), np.array([2e-10])]
    with pytest.raises(BenchFailure):
        deskew.segment_delays([0.0], 1e-9, taps)
    with pytest.raises(BenchFailure):
        deskew.segment_delays([0.0, 2e-9, 1e-9], 3e-9, taps)
    with pytest.raises(BenchFailure):
        deskew.segment_delays([0.0, 1e-9], 2e-9, taps[:1])


def test_high_times_and_output_duty():
    rising = np.arange(0, 2e-9, PERIOD)
    falling = rising + 60e-12
    high = deskew.high_times([0.0, 1e-9], 2e-9, rising, falling)
    assert high == pytest.approx([60e-12, 60e-12])
    # a falling edge slower than the rising one lengthens the high time, a faster one shortens it
    duty = deskew.output_duty(high, [200e-12, 210e-12], [205e-12, 208e-12])
    assert duty == pytest.approx([100 * 65 / 125, 100 * 58 / 125])


def test_high_times_need_a_whole_pulse_in_each_code():
    with pytest.raises(BenchFailure):
        deskew.high_times([0.0, 1e-9], 2e-9, np.array([0.5e-9]), np.array([1.5e-9]))


def test_sweep_figures_known_line():
    delays = 100e-12 + 2.25e-12 * np.arange(64)
    figures = sweep_figures(delays)
    assert figures["range_ps"] == pytest.approx(141.75)
    assert figures["max_step_ps"] == pytest.approx(2.25)
    assert figures["min_step_ps"] == pytest.approx(2.25)
    assert figures["range_ui"] == pytest.approx(141.75 / 62.5)


@pytest.mark.parametrize("where", [(5, 40), (40, 5)])
def test_sweep_figures_pick_the_worst_steps_in_either_order(where):
    big, small = where
    steps = np.full(63, 2e-12)
    steps[big] = 3.9e-12
    steps[small] = -0.5e-12
    figures = sweep_figures(np.concatenate([[50e-12], 50e-12 + np.cumsum(steps)]))
    assert figures["max_step_ps"] == pytest.approx(3.9)
    assert figures["min_step_ps"] == pytest.approx(-0.5)


def test_sweep_figures_shrinking_line_has_negative_range():
    figures = sweep_figures(200e-12 - 2e-12 * np.arange(64))
    assert figures["range_ps"] == pytest.approx(-126)
    assert figures["min_step_ps"] == pytest.approx(-2)


@pytest.mark.parametrize("delays", [np.arange(63) * 1e-12, np.append(np.arange(63) * 1e-12, np.nan), []])
def test_sweep_figures_refuse_incomplete_sweeps(delays):
    with pytest.raises(BenchFailure):
        sweep_figures(delays)


@pytest.mark.parametrize("duties, worst", [([47.0, 52.0], 47.0), ([52.0, 47.0], 47.0), ([48.5, 53.5], 53.5),
                                           ([53.5, 48.5], 53.5)])
def test_worst_duty_is_farthest_from_half(duties, worst):
    assert worst_duty(duties) == worst


def test_worst_duty_needs_a_value():
    with pytest.raises(BenchFailure):
        worst_duty([])


def square(t, bits, hold, swing=0.05, edge=10e-12):
    """NRZ at +/- swing, bit k from k*hold, linear edges centred on the bit boundaries."""
    levels = swing * (2 * np.asarray(bits) - 1.0)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        times += [k * hold - edge / 2, k * hold + edge / 2]
        values += [levels[k - 1], levels[k]]
    times.append(len(bits) * hold)
    values.append(levels[-1])
    return np.interp(t, times, values)


def test_expected_bits_follow_the_data_and_skip_crossings():
    t = np.arange(0, 1e-9, 0.5e-12)
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    hold = 3 * UI
    vref = np.full(t.size, 0.6)
    data = vref + square(t, bits, hold)
    samples = np.array([0.5 * hold, 1.5 * hold, hold + 5e-12, 3 * hold - 30e-12, 3.5 * hold])
    assert list(expected_bits(samples, t, data, vref)) == [1, 0, -1, 0, 1]


def test_expected_bits_sign_follows_vref():
    t = np.arange(0, 200e-12, 1e-12)
    data = np.full(t.size, 0.60)
    assert list(expected_bits([100e-12], t, data, np.full(t.size, 0.55))) == [1]
    assert list(expected_bits([100e-12], t, data, np.full(t.size, 0.65))) == [0]


def test_read_words_marks_a_bit_moving_at_the_edge():
    t = np.arange(0, 1e-9, 1e-12)
    high = np.full(t.size, 0.7)
    low = np.zeros(t.size)
    late = np.where(t < 505e-12, 0.0, 0.7)
    outputs = [high, low, late, low, high, low, high, high]
    words = read_words(t, outputs, 0.35, np.array([300e-12, 500e-12]))
    assert words.tolist() == [[1, 0, 0, 0, 1, 0, 1, 1], [1, 0, -1, 0, 1, 0, 1, 1]]


def demux_case(latency, count=400, seed=3):
    rng = np.random.default_rng(seed)
    samples = 1e-9 + UI * np.arange(count) + 3e-12
    expected = rng.integers(0, 2, count)
    expected[::7] = -1
    truth = rng.integers(0, 2, count)
    truth[expected >= 0] = expected[expected >= 0]
    edges = samples[0] + 20e-12 + 8 * UI * np.arange(2, count // 8 - 1)
    words = []
    for edge in edges:
        last = int(np.searchsorted(samples, edge)) - latency
        words.append(truth[last - 8:last])
    return samples, expected, edges, np.array(words)


def test_demux_errors_finds_the_latency_with_no_errors():
    samples, expected, edges, words = demux_case(latency=5)
    errors, compared, latency = demux_errors(samples, expected, edges, words)
    assert (errors, latency) == (0, 5)
    assert compared == pytest.approx(8 * len(edges) * 6 / 7, rel=0.05)


def test_demux_errors_counts_a_wrong_bit_and_a_swap():
    samples, expected, edges, words = demux_case(latency=5)
    judged = np.nonzero(expected >= 0)[0]
    row = 10
    last = int(np.searchsorted(samples, edges[row])) - 5
    column = next(k for k in range(8) if expected[last - 8 + k] >= 0)
    words[row, column] ^= 1
    assert demux_errors(samples, expected, edges, words)[0] == 1
    assert judged.size > 0

    # d0 and d7 swapped in every word costs bits wherever the two differ
    swapped = words.copy()
    swapped[:, [0, 7]] = swapped[:, [7, 0]]
    assert demux_errors(samples, expected, edges, swapped)[0] > 10


def test_demux_errors_counts_an_unstable_bit():
    samples, expected, edges, words = demux_case(latency=2)
    row = 4
    last = int(np.searchsorted(samples, edges[row])) - 2
    column = next(k for k in range(8) if expected[last - 8 + k] >= 0)
    words[row, column] = -1
    assert demux_errors(samples, expected, edges, words)[0] == 1


def test_demux_errors_slipped_word_is_not_hidden():
    samples, expected, edges, words = demux_case(latency=5)
    words[len(words) // 2:] = np.roll(words[len(words) // 2:], 1, axis=1)
    assert demux_errors(samples, expected, edges, words)[0] > 20


@pytest.mark.parametrize("trim", ["samples", "words", "empty"])
def test_demux_errors_refuse_garbled_inputs(trim):
    samples, expected, edges, words = demux_case(latency=1)
    if trim == "samples":
        expected = expected[:-1]
    elif trim == "words":
        words = words[:, :7]
    else:
        samples, expected = samples[:0], expected[:0]
    with pytest.raises(BenchFailure):
        demux_errors(samples, expected, edges, words)


def test_code_sources_step_each_bit_at_its_change():
    class Corner:
        rx_vdd = 0.7
    changes = [0.0, 1e-9, 1.5e-9, 2e-9]
    text = deskew.code_sources(Corner, changes)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vcode")}
    assert len(lines) == 6
    # bit 0 rises at code 1, falls at 2, rises at 3; bit 2 never moves
    assert lines["vcode0"].count("0.70000") == 4
    assert "1.0075e-09 0.70000" in lines["vcode0"] and "1.5075e-09 0.00000" in lines["vcode0"]
    assert "0.70000" not in lines["vcode2"]


def test_data_changes_only_at_code_changes():
    text = deskew.data_pattern(deskew.FIRST_CHANGE + 3.4e-9)
    values = [float(field) for field in text.split()]
    times = np.array(values[0::2])
    centres = times[1:][np.diff(values[1::2]) != 0] - deskew.EDGE / 2
    phase = np.mod(centres - deskew.FIRST_CHANGE + 1e-15, deskew.CODE_WINDOW)
    assert centres.size > 4
    assert centres[0] > deskew.FIRST_CHANGE - 0.1e-12
    assert np.all(np.minimum(phase, deskew.CODE_WINDOW - phase) < 0.1e-12)


def test_tap_crossings_alternate_through_the_stages():
    t = np.arange(0, 400e-12, 1e-12)
    rise = np.where(t > 100e-12, 0.7, 0.0)
    fall = 0.7 - rise
    waves = {f"v({tap})": (fall if inverts else rise) for tap, inverts in zip(deskew.TAPS, deskew.TAP_INVERTS)}
    rising = deskew.tap_crossings(t, waves, 0.35, True)
    falling = deskew.tap_crossings(t, waves, 0.35, False)
    assert all(edges.size == 1 for edges in rising)
    assert all(edges.size == 0 for edges in falling)
    assert deskew.TAPS[-2:] == ("xdeskew.tail", "clkout") and len(deskew.TAPS) == 29


def test_lane_receive_puts_the_code_nodes_on_the_lane_line():
    text = deskew.lane_receive()
    lines = [line for line in text.splitlines() if line.startswith("xdeskew ")]
    assert len(lines) == 1
    fields = lines[0].split()
    assert fields[2:8] == [f"code{bit}" for bit in range(6)]
    assert fields[-3:] == ["vdd_rx_line", "vss_rx", "deskew_line"]


def test_compared_samples_marks_the_words_samples():
    samples = np.arange(40) * UI
    mask = deskew.compared_samples(samples, [20.5 * UI, 28.5 * UI], latency=3)
    assert np.nonzero(mask)[0].tolist() == list(range(10, 18)) + list(range(18, 26))


def test_covered_needs_a_judged_bit_of_each_slicer_in_every_code():
    even = np.arange(0, 2e-9, PERIOD) + 10e-12
    odd = even + UI
    samples = np.sort(np.concatenate([even, odd]))
    changes = [0.0, 0.5e-9, 1.0e-9, 1.5e-9]
    expected = np.ones(samples.size, dtype=int)
    deskew.covered(samples, expected, even, odd, changes, 2e-9)
    # the odd samples of the third code not judged
    inside = (samples >= 1.0e-9) & (samples < 1.5e-9) & np.isin(samples, odd)
    expected[inside] = -1
    with pytest.raises(BenchFailure, match="code 2 .* odd"):
        deskew.covered(samples, expected, even, odd, changes, 2e-9)


def test_missing_words_counts_absent_clk2_edges():
    edges = 1e-9 + 8 * UI * np.arange(10)
    assert deskew.missing_words(edges, 1e-9, 1e-9 + 8 * UI * 11) == 0
    assert deskew.missing_words(edges[:6], 1e-9, 1e-9 + 8 * UI * 11) == 4


class DeckCorner:
    name = "tt"
    vdd = 0.7
    rx_vdd = 0.71
    res_spread = 1.15
    cap_spread = 1.0
    wire = 1.0


def deck_elements(tmp_path, peak=None):
    corner = DeckCorner()
    corner.header = tmp_path / "header.spice"
    corner.netlist = tmp_path / "cells.spice"
    corner.header.write_text("")
    corner.netlist.write_text("")
    changes = [0.0] + [deskew.FIRST_CHANGE + (code - 1) * deskew.CODE_WINDOW for code in range(1, 64)]
    text = deskew.deck(corner, changes, changes[-1] + deskew.CODE_WINDOW + deskew.TAIL, peak)
    elements = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or line == text.splitlines()[0]:
            continue
        if fields[0][0].lower() == "x":
            nodes = [field for field in fields[1:-1] if "=" not in field]
        else:
            nodes = fields[1:3]
        elements[fields[0]] = (nodes, fields)
    return text, elements


def test_deck_takes_the_reference_from_the_ladder_at_its_nominal_code(tmp_path):
    text, elements = deck_elements(tmp_path)
    ladders = [name for name, (nodes, fields) in elements.items() if fields[-1] == "reference_ladder"]
    assert ladders == ["xladder"]
    nodes = elements["xladder"][0]
    assert nodes[1:7] == ["vss_rx", "vdd_rx_data", "vss_rx", "vdd_rx_data", "vss_rx", "vss_rx"]  # code 20
    assert nodes[0] == "ibias_ladder" and nodes[7:] == ["vref", "vdd_rx_data", "vss_rx"]

    # the ladder's output alone drives vref, into the ctle's reference gate
    touching = sorted(name for name, (nodes, fields) in elements.items() if "vref" in nodes)
    assert touching == ["xctle", "xladder"]
    assert elements["xctle"][0][1] == "vref"
    assert not any(name.lower().startswith(("vreference", "rreference", "creference")) for name in elements)

    # its bias as in the lane, and vref starting at the nominal tap
    assert elements["ibias_ladder"][1][1:4] == ["vdd_rx_data", "ibias_ladder", f"{20e-6 / 1.15:.4e}"]
    assert "v(vref)=0.6100" in text


def test_deck_centres_the_data_on_its_own_source(tmp_path):
    text, elements = deck_elements(tmp_path)
    assert elements["vcentre"][1][1:4] == ["vdd_rx_data", "data_centre", "0.1000"]
    assert elements["vdata"][0] == ["data_source", "data_centre"]
    assert elements["rdata"][0] == ["data_source", "data"]
    assert "vref" not in elements["vdata"][0] + elements["vcentre"][0]


@pytest.mark.parametrize("peak, pins", [(0, ["vss_rx", "vss_rx"]), (1, ["vss_rx", "vdd_rx_data"]),
                                        (2, ["vdd_rx_data", "vss_rx"]), (3, ["vdd_rx_data", "vdd_rx_data"])])
def test_deck_puts_the_ctle_between_the_data_and_both_slicers(tmp_path, peak, pins):
    text, elements = deck_elements(tmp_path, peak)
    assert elements["xctle"][0] == ["data", "vref"] + pins + ["ibias_ctle", "outp", "outn", "vdd_rx_data", "vss_rx"]
    assert elements["xctle"][1][-1] == "ctle"
    assert elements["xslicer_even"][0][:3] == ["outp", "outn", "clkout"]
    assert elements["xslicer_odd"][0][:3] == ["outp", "outn", "clkoutb"]
    touching = sorted(name for name, (nodes, fields) in elements.items() if "data" in nodes)
    assert touching == ["rdata", "xctle", "xdata_pad"]

    # its bias as in the lane, and its outputs saved for the expected bits
    assert elements["ibias_ctle"][1][1:4] == ["vdd_rx_data", "ibias_ctle", f"{25e-6 / 1.15:.4e}"]
    assert "v(outp)=0.5100" in text and "v(outn)=0.5100" in text
    assert "v(ibias_ctle)=0.4300" in text
    saved = text.split("\nsave ")[1].split("\n")[0].split()
    assert saved == deskew.SAVES and {"v(outp)", "v(outn)"} <= set(saved)


def test_deck_takes_the_long_modes_reset_code_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr(deskew, "reset_code", lambda mode: {"long": 2, "short": 1}[mode])
    _, elements = deck_elements(tmp_path)
    assert elements["xctle"][0][2:4] == ["vdd_rx_data", "vss_rx"]
