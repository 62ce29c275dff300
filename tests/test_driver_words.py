import numpy as np
import pytest

from benches import driver_words
from benches.driver_words import deviation_pct, word_averages

NS = 1e-9


def staircase(levels, start, edge=1e-12):
    """Current holding levels[k] over word k from start, with short linear steps between words."""
    times = [0.0]
    values = [levels[0]]
    for k, level in enumerate(levels):
        times += [start + k * NS + edge, start + (k + 1) * NS - edge]
        values += [level, level]
    times.append(start + len(levels) * NS + 1e-10)
    values.append(levels[-1])
    return np.array(times), np.array(values)


# word averages

def test_constant_current_gives_its_value_in_every_word():
    t = np.linspace(0, 20 * NS, 2001)
    averages = word_averages(t, np.full(t.size, 8e-3), 1 * NS, NS, 16)
    assert averages.shape == (16,)
    assert np.allclose(averages, 8e-3, rtol=1e-12)


def test_staircase_gives_each_word_its_level():
    levels = [4e-3, 8e-3, 6e-3, 5e-3]
    t, i = staircase(levels, 1 * NS)
    averages = word_averages(t, i, 1 * NS, NS, 4)
    assert np.allclose(averages, levels, rtol=2e-3)


def test_words_are_counted_from_the_start_given():
    t, i = staircase([4e-3, 8e-3, 4e-3, 8e-3, 4e-3], 1 * NS)
    shifted = word_averages(t, i, 1.5 * NS, NS, 3)
    assert np.allclose(shifted, 6e-3, rtol=2e-3)


def test_a_pulse_inside_one_word_is_averaged_over_that_word():
    t = np.array([0.0, 2.1 * NS, 2.1 * NS + 1e-15, 2.2 * NS, 2.2 * NS + 1e-15, 5 * NS])
    i = np.array([0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0])
    averages = word_averages(t, i, 1 * NS, NS, 3)
    assert averages == pytest.approx([0.0, 1e-3, 0.0], abs=1e-8)


@pytest.mark.parametrize("start", [0.5 * NS, 1.5 * NS])
def test_words_outside_the_trace_fail(start):
    # the trace covers 1 to 17 ns, so 16 words fit only from 1 ns exactly
    t = np.linspace(1 * NS, 17 * NS, 161)
    assert word_averages(t, np.ones(t.size), 1 * NS, NS, 16) == pytest.approx(np.ones(16))
    with pytest.raises(ValueError, match="outside"):
        word_averages(t, np.ones(t.size), start, NS, 16)


def test_garbled_traces_fail():
    t = np.linspace(0, 5 * NS, 11)
    with pytest.raises(ValueError):
        word_averages(t, np.ones(10), 0, NS, 2)
    with pytest.raises(ValueError):
        word_averages(t[::-1], np.ones(11), 0, NS, 2)
    bad = np.ones(11)
    bad[4] = np.nan
    with pytest.raises(ValueError):
        word_averages(t, bad, 0, NS, 2)
    with pytest.raises(ValueError):
        word_averages(t, np.ones(11), 0, NS, 1)


# deviation

def test_deviation_of_a_known_set():
    # mean 8 mA, worst word 2 mA off
    assert deviation_pct([6e-3, 8e-3, 9e-3, 9e-3]) == pytest.approx(25.0)


@pytest.mark.parametrize("averages", [[10e-3, 7e-3, 7e-3], [7e-3, 7e-3, 10e-3], [10e-3, 13e-3, 13e-3]])
def test_deviation_takes_the_worst_side_in_either_order(averages):
    # high outlier, its mirror and a low outlier: all 2 mA from a mean of 8 or 12 mA
    mean = np.mean(averages)
    assert deviation_pct(averages) == pytest.approx(2e-3 / mean * 100)


def test_deviation_is_zero_for_a_constant_supply():
    assert deviation_pct([5e-3] * 16) == 0.0


@pytest.mark.parametrize("averages", [[], [5e-3], [-5e-3, -6e-3], [5e-3, np.nan]])
def test_bad_averages_fail(averages):
    with pytest.raises(ValueError):
        deviation_pct(averages)


# whole script on written traces

def write_mode(folder, mode, t, bump, clock, far, vdd, vss, pad):
    rows = [" ".join(f"{time:.6e} {value:.9e}" for value in values)
            for time, *values in zip(t, bump, clock, far, vdd, vss, pad)]
    (folder / f"driver_prbs_{mode}.txt").write_text("\n".join(rows) + "\n")


def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 17.2 * NS, 17201)
    word = np.clip(np.floor((t - driver_words.FIRST_WORD) / NS), 0, 15)
    near_long = 4e-3 + 4e-3 * (word % 2)          # 4 and 8 mA, alternate words
    far_long = 4e-3 - 4e-3 * (word % 2)           # the far die makes up the rest
    clock = np.full(t.size, 3e-3)
    ripple = 0.005 * np.sin(2 * np.pi * 2e9 * t)
    write_mode(tmp_path, "long", t, near_long + clock, clock, far_long, 0.7 + ripple, 0 * t, 0.6 + 0 * t)
    short = np.full(t.size, 4.4e-3)
    short[word == 3] = 4.4e-3 * 1.1
    write_mode(tmp_path, "short", t, short + clock, clock, 0 * t, 0.7 + 0 * t, 0 * t, 0.6 + 0 * t)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    driver_words.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["supply_deviation_long_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(printed["near_bump_deviation_long_pct"]) == pytest.approx(100 / 3, rel=0.01)
    short_mean = 4.4e-3 * (1 + 0.1 / 16)
    assert float(printed["supply_deviation_short_pct"]) == pytest.approx(
        (4.4e-3 * 1.1 - short_mean) / short_mean * 100, rel=0.01)
    assert float(printed["rail_ripple_mv"]) == pytest.approx(10.0, rel=0.01)
    assert printed["rail_ripple_mode"] == "0.0000"


def test_script_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="missing"):
        driver_words.main()


def test_script_fails_on_a_cut_run(tmp_path, monkeypatch):
    t = np.linspace(0, 9 * NS, 901)
    ones = np.ones(t.size)
    for mode in ("long", "short"):
        write_mode(tmp_path, mode, t, 5e-3 * ones, 0 * t, 0 * t, 0.7 * ones, 0 * t, 0.6 * ones)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="outside"):
        driver_words.main()
