from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    INTO_PLUS, OUT_OF_PLUS, Rail, Supply, compare_bits, energy_per_bit_pj, eye_height,
    rail_ripple_mv, read_words, read_wrdata, search_eye,
)
from signals import prbs7

CASES = Path(__file__).parent / "cases" / "measure"
UI = 62.5e-12


def random_bits(count, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count)


def nrz(bits, start, amplitude, rise, offsets=None, edge="linear"):
    """NRZ at +/- amplitude, edges `rise` wide centred on the bit edges, bit k from start + k*UI."""
    levels = amplitude * (2.0 * np.asarray(bits) - 1.0)
    if offsets is not None:
        levels = levels + offsets
    times = [start - UI]
    values = [levels[0]]
    for k in range(1, len(bits)):
        edge_time = start + k * UI
        if edge == "linear":
            times += [edge_time - rise / 2, edge_time + rise / 2]
            values += [levels[k - 1], levels[k]]
        else:
            phase = np.linspace(-0.5, 0.5, 201)
            times += list(edge_time + phase * rise)
            values += list(levels[k - 1] + (levels[k] - levels[k - 1]) * (1 + np.sin(np.pi * phase)) / 2)
    times.append(start + (len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


# bit comparison

def test_delayed_stream_gives_its_latency():
    sent = prbs7(400)
    received = np.concatenate(([1, 1, 0, 1, 0, 0, 1, 1, 1], sent[:300]))
    result = compare_bits(sent, received, skip=9, min_bits=254)
    assert result == (0, 300, 9)


def test_stream_starting_late_gives_negative_latency():
    sent = prbs7(400)
    result = compare_bits(sent, sent[37:337], skip=0, min_bits=254)
    assert result.errors == 0
    assert result.bits == 300
    assert (result.latency - (-37)) % 127 == 0


def test_random_stream_latency_is_unique():
    sent = random_bits(500)
    early = compare_bits(sent, sent[60:360], skip=0, min_bits=254)
    late = compare_bits(sent, np.concatenate((np.zeros(20, int), sent[:300])), skip=20, min_bits=254)
    assert early == (0, 300, -60)
    assert late == (0, 300, 20)


def test_errors_are_counted_at_the_right_latency():
    sent = random_bits(500)
    received = sent[60:360].copy()
    received[[5, 100, 299]] ^= 1
    assert compare_bits(sent, received, skip=0, min_bits=254) == (3, 300, -60)


def test_skipped_bits_are_not_compared():
    sent = random_bits(500)
    received = sent[60:360].copy()
    received[:4] ^= 1
    assert compare_bits(sent, received, skip=4, min_bits=254) == (0, 296, -60)
    assert compare_bits(sent, received, skip=0, min_bits=254).errors == 4


def test_inverted_stream_is_not_accepted_unless_asked():
    sent = prbs7(400)
    received = 1 - sent[37:337]
    plain = compare_bits(sent, received, skip=0, min_bits=254)
    assert plain.errors > 75
    asked = compare_bits(sent, received, skip=0, min_bits=254, inverted=True)
    assert asked.errors == 0
    assert compare_bits(sent, sent[37:337], skip=0, min_bits=254, inverted=True).errors > 75


def test_short_overlap_is_refused():
    sent = prbs7(400)
    with pytest.raises(ValueError, match="fewer than 254"):
        compare_bits(sent, sent[:260], skip=10, min_bits=254)
    assert compare_bits(sent, sent[:264], skip=10, min_bits=254).bits == 254


def test_received_longer_than_sent_is_refused():
    sent = prbs7(300)
    with pytest.raises(ValueError, match="only 300 sent"):
        compare_bits(sent, prbs7(320), skip=0, min_bits=254)


@pytest.mark.parametrize("received", [
    [], [0, 1, 2] * 100, [0, 1, None] * 100, "0101" * 100, [0.0, 1.0] * 150, [[0, 1]] * 150,
])
def test_garbled_received_bits_raise(received):
    with pytest.raises(ValueError):
        compare_bits(prbs7(400), received, skip=0, min_bits=254)


@pytest.mark.parametrize("skip, min_bits", [(-1, 254), (1.5, 254), (0, 0), (0, None)])
def test_bad_comparison_arguments_raise(skip, min_bits):
    with pytest.raises(ValueError):
        compare_bits(prbs7(400), prbs7(300), skip=skip, min_bits=min_bits)


# word file

def test_word_file_is_read_bit_zero_first():
    bits = read_words((CASES / "words.txt").read_text().splitlines())
    assert bits.size == 64
    assert list(bits[:16]) == [1] + [0] * 15
    assert list(bits[16:32]) == [0] * 15 + [1]
    assert list(bits[32:48]) == [1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    assert list(bits[48:]) == [1] * 16


def test_word_file_round_trips_a_stream():
    sent = prbs7(160)
    lines = []
    for word in range(10):
        digits = "".join(str(int(bit)) for bit in sent[16 * word:16 * word + 16])
        lines.append(f"{1000 * (word + 1)} {digits}")
    assert list(read_words(lines)) == list(sent)


@pytest.mark.parametrize("lines", [
    [],
    ["", "  "],
    ["1000 000000000000000G"],
    ["1000"],
    ["1000 00000000000000001"],
    ["1000 000000000000001"],
    ["abc 0000000000000001"],
    ["1000 0000000000000001 7"],
    ["1000 xxxxxxxxxxxxxxxx"],
    ["1000 0x01"],
    ["nan 0000000000000001"],
    ["2000 0000000000000001", "1000 0000000000000010"],
    ["1000 0000000000000001", "1000 0000000000000010"],
])
def test_garbled_word_file_raises(lines):
    with pytest.raises(ValueError):
        read_words(lines)


# eye height

def test_ideal_eye_with_slow_edges():
    # opening 4*A*phase/rise at ui/4 from the crossing: 4 * 100 mV * 15.625 / 40 = 156.25 mV
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 40e-12)
    eye = eye_height(t, v, UI, bits, 1e-9)
    assert eye.height_mv == pytest.approx(156.25, abs=1e-6)
    assert eye.centre_ps == pytest.approx(31.25, abs=1e-6)


def test_window_is_half_a_ui():
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 40e-12)
    assert eye_height(t, v, UI, bits, 1e-9, width=0.25).height_mv == pytest.approx(200, abs=1e-6)
    assert eye_height(t, v, UI, bits, 1e-9, width=0.75).height_mv == pytest.approx(78.125, abs=1e-6)


@pytest.mark.parametrize("fraction, centre_ps", [(0.5, 0.0), (0.625, 54.6875)])
def test_eye_across_the_fold_edge(fraction, centre_ps):
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 40e-12)
    eye = eye_height(t, v, UI, bits, 1e-9, origin=1e-9 + fraction * UI)
    assert eye.height_mv == pytest.approx(156.25, abs=1e-6)
    assert eye.centre_ps == pytest.approx(centre_ps, abs=1e-6)


def test_twice_the_amplitude_gives_twice_the_eye():
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.2, 40e-12)
    assert eye_height(t, v, UI, bits, 1e-9).height_mv == pytest.approx(312.5, abs=1e-6)


def run_of(bits, value):
    return next(k for k in range(1, len(bits) - 1) if bits[k - 1] == bits[k] == bits[k + 1] == value)


@pytest.mark.parametrize("value, offset, height", [(1, -0.03, 170), (0, 0.03, 170), (1, 0.03, 200), (0, -0.03, 200)])
def test_one_perturbed_bit(value, offset, height):
    bits = random_bits(200)
    offsets = np.zeros(len(bits))
    offsets[run_of(bits, value)] = offset
    t, v = nrz(bits, 1e-9, 0.1, 10e-12, offsets)
    assert eye_height(t, v, UI, bits, 1e-9).height_mv == pytest.approx(height, abs=1e-6)


def test_swapped_polarity_closes_the_eye():
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 10e-12)
    assert eye_height(t, v, UI, 1 - bits, 1e-9).height_mv == pytest.approx(-200, abs=1e-6)
    assert eye_height(t, -v, UI, bits, 1e-9).height_mv == pytest.approx(-200, abs=1e-6)


def test_flat_topped_eye_centres_on_its_open_phases():
    # 10 ps edges centred on the bit boundaries: fully open from 5 to 57.5 ps, so the centre is at
    # 31.25 ps, where the first of the tied phases would give 21.5 ps
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 10e-12)
    eye = eye_height(t, v, UI, bits, 1e-9)
    assert eye.height_mv == pytest.approx(200, abs=1e-6)
    assert eye.centre_ps == pytest.approx(31.25, abs=1.0)
    shifted = eye_height(t, v, UI, bits, 1e-9, origin=1e-9 + 0.75 * UI)
    assert shifted.centre_ps == pytest.approx(31.25 + 0.25 * UI * 1e12, abs=1.0)


def test_eye_from_variable_time_steps():
    # sine edges 40 ps wide: 2 * 100 mV * sin(pi * 15.625 / 40)
    expected = 200 * np.sin(np.pi * 15.625 / 40)
    bits = random_bits(120)
    t, v = nrz(bits, 1e-9, 0.1, 40e-12, edge="sine")
    uniform = np.arange(t[0], t[-1], 0.1e-12)
    steps = np.random.default_rng(3).uniform(0.05e-12, 0.5e-12, 40000)
    variable = t[0] + np.cumsum(steps)
    variable = variable[variable < t[-1]]
    for grid in (uniform, variable):
        eye = eye_height(grid, np.interp(grid, t, v), UI, bits, 1e-9)
        assert eye.height_mv == pytest.approx(expected, abs=0.1)
        assert eye.centre_ps == pytest.approx(31.25, abs=1e-6)


def test_search_finds_latency_and_alignment():
    bits = random_bits(160)
    start = (5 + 0.25) * UI
    t, v = nrz(bits, start, 0.1, 40e-12)
    eye = search_eye(t, v, UI, bits, 0.0, range(0, 12))
    assert eye.height_mv == pytest.approx(156.25, abs=1e-6)
    assert eye.latency == 5
    assert eye.start == pytest.approx(start, abs=1e-18)
    assert eye.centre_ps == pytest.approx(46.875, abs=1e-6)


def test_search_without_the_right_latency_finds_no_eye():
    bits = random_bits(160)
    t, v = nrz(bits, 5.25 * UI, 0.1, 40e-12)
    assert search_eye(t, v, UI, bits, 0.0, [0, 1, 2, 3, 6, 7]).height_mv < 0


def eye_inputs():
    bits = random_bits(200)
    t, v = nrz(bits, 1e-9, 0.1, 40e-12)
    return t, v, bits


@pytest.mark.parametrize("change", [
    lambda t, v, b: (t[::-1], v, b),
    lambda t, v, b: (t, np.where(np.arange(v.size) == 50, np.nan, v), b),
    lambda t, v, b: (t, v[:-1], b),
    lambda t, v, b: (t, v, np.where(np.arange(b.size) == 3, 2, b)),
    lambda t, v, b: (t, v, np.ones_like(b)),
    lambda t, v, b: (t, v, b[:20]),
    lambda t, v, b: (t * 1e12, v, b),
    lambda t, v, b: (t[:3], v[:3], b),
])
def test_garbled_eye_input_raises(change):
    t, v, bits = change(*eye_inputs())
    with pytest.raises(ValueError):
        eye_height(t, v, UI, bits, 1e-9)


@pytest.mark.parametrize("ui, width, start", [(0.0, 0.5, 1e-9), (-UI, 0.5, 1e-9), (UI, 0.0, 1e-9),
                                              (UI, 1.5, 1e-9), (UI, 0.5, np.nan)])
def test_bad_eye_arguments_raise(ui, width, start):
    t, v, bits = eye_inputs()
    with pytest.raises(ValueError):
        eye_height(t, v, ui, bits, start, width=width)
    with pytest.raises(ValueError):
        search_eye(t, v, ui, bits, start - UI, range(3), width=width)


# energy per bit

def supplies_at(sign):
    t = np.linspace(0, 2e-9, 201)
    return [
        Supply("data", t, np.full(t.size, 0.7), np.full(t.size, sign * 10e-3)),
        Supply("clock", t, np.full(t.size, 0.7), np.full(t.size, sign * 16e-3), 1 / 16),
    ]


def test_energy_of_constant_supplies():
    # 0.7 V * 10 mA * 1 ns / 16 bits + (0.7 V * 16 mA * 1 ns / 16) / 16 bits
    energy = energy_per_bit_pj(supplies_at(-1), 0.5e-9, 1.5e-9, 16, current_sign=INTO_PLUS)
    assert energy == pytest.approx(0.48125, rel=1e-12)


def test_current_sign_convention():
    delivered = energy_per_bit_pj(supplies_at(1), 0.5e-9, 1.5e-9, 16, current_sign=OUT_OF_PLUS)
    assert delivered == pytest.approx(0.48125, rel=1e-12)
    with pytest.raises(ValueError, match="current sign"):
        energy_per_bit_pj(supplies_at(1), 0.5e-9, 1.5e-9, 16, current_sign=INTO_PLUS)
    with pytest.raises(ValueError, match="current sign"):
        energy_per_bit_pj(supplies_at(-1), 0.5e-9, 1.5e-9, 16, current_sign=OUT_OF_PLUS)
    with pytest.raises(ValueError):
        energy_per_bit_pj(supplies_at(-1), 0.5e-9, 1.5e-9, 16, current_sign="ngspice")
    with pytest.raises(TypeError):
        energy_per_bit_pj(supplies_at(-1), 0.5e-9, 1.5e-9, 16)


def test_energy_of_a_ramp_on_uneven_steps():
    # i = -(2 mA + 4e6 A/s * t) at 0.7 V over 0.33 to 1.71 ns, window ends between samples
    t = np.sort(np.concatenate(([0.0, 2e-9], np.random.default_rng(5).uniform(0, 2e-9, 300))))
    current = -(2e-3 + 4e6 * t)
    start, stop = 0.33e-9, 1.71e-9
    joules = 0.7 * (2e-3 * (stop - start) + 4e6 * (stop ** 2 - start ** 2) / 2)
    energy = energy_per_bit_pj([Supply("vdd", t, 0.7, current)], start, stop, 22, current_sign=INTO_PLUS)
    assert energy == pytest.approx(joules / 22 * 1e12, rel=1e-9)


def test_varying_voltage_multiplies_current_in_time():
    # 0.7 V + 50 mV square wave against a current that draws only in the high half
    t = np.array([0, 0.5e-9, 0.5e-9 + 1e-15, 1e-9])
    v = np.array([0.75, 0.75, 0.65, 0.65])
    i = np.array([-10e-3, -10e-3, 0.0, 0.0])
    energy = energy_per_bit_pj([Supply("vdd", t, v, i)], 0, 1e-9, 16, current_sign=INTO_PLUS)
    assert energy == pytest.approx(0.75 * 10e-3 * 0.5e-9 / 16 * 1e12, rel=1e-4)


@pytest.mark.parametrize("start, stop, bits", [(0.5e-9, 2.5e-9, 16), (1e-9, 1e-9, 16), (1.5e-9, 0.5e-9, 16),
                                               (0.5e-9, 1.5e-9, 0), (0.5e-9, 1.5e-9, 16.0)])
def test_bad_energy_window_raises(start, stop, bits):
    with pytest.raises(ValueError):
        energy_per_bit_pj(supplies_at(-1), start, stop, bits, current_sign=INTO_PLUS)


def test_garbled_supply_raises():
    t = np.linspace(0, 2e-9, 201)
    current = np.full(t.size, -10e-3)
    current[7] = np.nan
    for supplies in ([], [Supply("vdd", t, 0.7, current)], [Supply("vdd", t, 0.7, current[:-1])],
                     [Supply("vdd", t, 0.7, np.full(t.size, -1e-3), 0.0)]):
        with pytest.raises(ValueError):
            energy_per_bit_pj(supplies, 0.5e-9, 1.5e-9, 16, current_sign=INTO_PLUS)


# rail ripple

def rails():
    t = np.arange(0, 2001) * 1e-12
    wave = np.sin(2 * np.pi * 1e9 * t)
    quiet = Rail("quiet", t, 0.7 + 0.006 * wave, np.zeros(t.size))
    noisy = Rail("noisy", t, 0.7 + 0.015 * wave, np.zeros(t.size))
    return quiet, noisy


def test_worst_die_in_either_order():
    quiet, noisy = rails()
    for order in ([quiet, noisy], [noisy, quiet]):
        worst = rail_ripple_mv(order, 0, 2e-9)
        assert worst.mv == pytest.approx(30, abs=1e-9)
        assert worst.die == "noisy"


def test_ripple_is_of_vdd_minus_vss():
    t = np.arange(0, 2001) * 1e-12
    wave = np.sin(2 * np.pi * 1e9 * t)
    bouncing = Rail("bouncing", t, 0.7 + 0.010 * wave, 0.004 * wave)
    assert rail_ripple_mv([bouncing], 0, 2e-9).mv == pytest.approx(12, abs=1e-9)


def test_ripple_outside_the_window_is_ignored():
    quiet, _ = rails()
    spiked = quiet.vdd.copy()
    spiked[100] += 0.05
    result = rail_ripple_mv([quiet._replace(vdd=spiked)], 0.5e-9, 2e-9)
    assert result.mv == pytest.approx(12, abs=1e-9)


def test_garbled_rails_raise():
    quiet, _ = rails()
    broken = quiet.vdd.copy()
    broken[10] = np.inf
    for dies, start, stop in (([], 0, 2e-9), ([quiet], 0, 3e-9), ([quiet], 1e-9, 1e-9),
                              ([quiet._replace(vdd=broken)], 0, 2e-9), ([quiet._replace(vss=quiet.vss[:5])], 0, 2e-9)):
        with pytest.raises(ValueError):
            rail_ripple_mv(dies, start, stop)


# wrdata reader

def test_wrdata_pairs_are_read():
    time, values = read_wrdata(CASES / "pwl_rc.txt", 2)
    assert time.shape == (68,)
    assert values.shape == (2, 68)
    assert time[0] == 0 and time[-1] == pytest.approx(50e-12)
    assert np.interp(10e-12, time, values[0]) == pytest.approx(0.7, abs=1e-12)
    assert np.interp(35.5e-12, time, values[0]) == pytest.approx(0.315, abs=1e-9)
    assert np.all(np.diff(values[1][time <= 30e-12]) > 0)


def test_wrdata_header_is_accepted():
    time, values = read_wrdata(CASES / "pwl_rc.txt", 2)
    named_time, named_values = read_wrdata(CASES / "pwl_rc_named.txt", 2)
    assert np.array_equal(time, named_time)
    assert np.array_equal(values, named_values)


@pytest.mark.parametrize("count", [1, 3, 0])
def test_wrdata_wrong_column_count_raises(count):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "pwl_rc.txt", count)


def test_wrdata_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.txt", 2)


def test_wrdata_time_printed_twice_keeps_the_later_point(tmp_path):
    rows = (CASES / "pwl_rc.txt").read_text().splitlines()
    fields = rows[6].split()
    later = [fields[0], "0.123", fields[0], "0.456"]
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join(rows[:7] + ["  ".join(later)] + rows[7:]) + "\n")
    time, values = read_wrdata(path, 2)
    plain_time, plain_values = read_wrdata(CASES / "pwl_rc.txt", 2)
    assert np.array_equal(time, plain_time)
    assert values[0][6] == 0.123 and values[1][6] == 0.456
    assert np.array_equal(np.delete(values, 6, axis=1), np.delete(plain_values, 6, axis=1))


def test_wrdata_of_one_time_printed_twice_raises(tmp_path):
    rows = (CASES / "pwl_rc.txt").read_text().splitlines()
    path = tmp_path / "single.txt"
    path.write_text("\n".join([rows[3], rows[3]]) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(path, 2)


@pytest.mark.parametrize("edit", [
    lambda rows: rows[:-1] + [" ".join(rows[-1].split()[:3])],
    lambda rows: rows[:5] + [rows[5].replace("e-", "e-x", 1)] + rows[6:],
    lambda rows: rows[:5] + ["  1.0e-13  abc  1.0e-13  0.1"] + rows[6:],
    lambda rows: rows[:5] + [" ".join(rows[5].split()[:2] + ["9e-9"] + rows[5].split()[3:])] + rows[6:],
    lambda rows: rows[:5] + [rows[5].replace(rows[5].split()[1], "nan")] + rows[6:],
    lambda rows: rows[:1],
    lambda rows: [rows[1], rows[0]] + rows[2:],
    lambda rows: ["time v(a) v(b)"] + rows,
])
def test_garbled_wrdata_raises(edit, tmp_path):
    rows = (CASES / "pwl_rc.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(path, 2)
