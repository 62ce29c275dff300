import math

import numpy as np
import pytest

from model import slicer
from model.slicer import aperture, cell_lines, mismatch_copy, noise_estimate, offset_statistics, split_level

NETLIST = """* strongarm
.subckt strongarm in vref clk q qb vdd vss
NM1 tail clk vss vss nmos_lvt l=20n nfin=12
NM2 xn in tail vss nmos_lvt l=20n nfin=24
NM6 sn sr vdd vdd pmos_lvt l=20n nfin=4
c1 tail vss {0.15f*cap_spread}
.ends strongarm
.subckt other a b
NM1 a b b b nmos_lvt l=20n nfin=1
.ends other
"""


# threshold from decisions

def test_rising_ramp_gives_the_midpoint_of_the_flip():
    levels = np.arange(-5, 6) * 1e-3
    decisions = levels > 1.5e-3
    assert split_level(levels, decisions) == pytest.approx(1.5e-3)


def test_falling_ramp_gives_the_same_threshold():
    levels = np.arange(5, -6, -1) * 1e-3
    assert split_level(levels, levels > -2.5e-3) == pytest.approx(-2.5e-3)


def test_sign_follows_the_decisions():
    levels = np.linspace(-4e-3, 4e-3, 9)
    # a slicer that needs the input 2 mV above the reference against one that needs it 2 mV below
    assert split_level(levels, levels > 2.5e-3) > 0
    assert split_level(levels, levels > -2.5e-3) < 0


def test_a_stray_decision_moves_the_threshold_by_no_more_than_a_step():
    levels = np.arange(-10, 11) * 1e-4
    decisions = levels > 0.5e-4
    decisions[3] = True
    assert split_level(levels, decisions) == pytest.approx(0.5e-4)


@pytest.mark.parametrize("decisions", [[1] * 6, [0] * 6])
def test_no_flip_fails(decisions):
    with pytest.raises(ValueError, match="do not change"):
        split_level(np.arange(6) * 1e-3, decisions)


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        split_level([0.0, 1e-3, 2e-3], [0, 1])
    with pytest.raises(ValueError):
        split_level([0.0, 1e-3, 2e-3], [0, 2, 1])
    with pytest.raises(ValueError):
        split_level([0.0, np.nan, 2e-3], [0, 1, 1])


# offset statistics

def test_worst_and_sigma_of_a_known_set():
    worst, sigma = offset_statistics([1e-3, -3e-3, 2e-3, 0.0])
    assert worst == pytest.approx(3e-3)
    assert sigma == pytest.approx(np.std([1, -3, 2, 0], ddof=1) * 1e-3)


@pytest.mark.parametrize("offsets", [[4e-3, -1e-3, 2e-3], [-1e-3, 2e-3, -4e-3], [2e-3, -4e-3, -1e-3]])
def test_worst_is_the_largest_magnitude_in_any_order(offsets):
    assert offset_statistics(offsets)[0] == pytest.approx(4e-3)


def test_too_few_or_bad_offsets_fail():
    with pytest.raises(ValueError):
        offset_statistics([1e-3])
    with pytest.raises(ValueError):
        offset_statistics([1e-3, np.inf])


# aperture

def boxcar_decisions(times, start, width, before, after):
    """A slicer that integrates over [start, start + width]: 1 where the step's new level wins."""
    share_after = np.clip((start + width - times) / width, 0, 1)
    return (share_after * after + (1 - share_after) * before) > 0


def test_boxcar_window_gives_its_width_and_centre():
    times = np.arange(-30, 31) * 1e-12
    early = boxcar_decisions(times, 2e-12, 10e-12, -0.018, 0.002)
    late = boxcar_decisions(times, 2e-12, 10e-12, -0.002, 0.018)
    width, centre = aperture(times, early, late)
    # flips at 10% and 90% of the window: 3 and 11 ps, each to the 1 ps sweep step
    assert width == pytest.approx(8e-12, abs=1.01e-12)
    assert centre == pytest.approx(7e-12, abs=1.01e-12)


def test_swapped_step_sets_fail():
    times = np.arange(-30, 31) * 1e-12
    early = boxcar_decisions(times, 2e-12, 10e-12, -0.018, 0.002)
    late = boxcar_decisions(times, 2e-12, 10e-12, -0.002, 0.018)
    with pytest.raises(ValueError, match="not after"):
        aperture(times, late, early)


def test_a_window_outside_the_sweep_fails():
    times = np.arange(-30, 31) * 1e-12
    late_window = boxcar_decisions(times, 40e-12, 10e-12, -0.018, 0.002)
    with pytest.raises(ValueError, match="do not change"):
        aperture(times, late_window, late_window)


# noise estimate

def test_noise_estimate_of_known_values():
    # 4 k T / (gm T) with gm = 2 mS, T = 10 ps at 300 K
    expected = math.sqrt(4 * 1.380649e-23 * 300 / (2e-3 * 10e-12))
    assert noise_estimate(2e-3, 10e-12, 300) == pytest.approx(expected)
    assert noise_estimate(2e-3, 10e-12, 300) == pytest.approx(0.9102e-3, rel=1e-3)
    assert noise_estimate(8e-3, 10e-12, 300) == pytest.approx(expected / 2)


@pytest.mark.parametrize("gm, window, temperature", [(0, 1e-11, 300), (2e-3, -1e-11, 300), (2e-3, 1e-11, 0)])
def test_noise_estimate_refuses_non_positive_inputs(gm, window, temperature):
    with pytest.raises(ValueError):
        noise_estimate(gm, window, temperature)


# mismatch copies

def test_copy_renames_and_shifts_every_transistor():
    lines = cell_lines(NETLIST, "strongarm")
    text, devices = mismatch_copy(lines, "strongarm_seed3", 3)
    assert devices == 3
    out = text.splitlines()
    assert out[0] == ".subckt strongarm_seed3 in vref clk q qb vdd vss"
    assert out[-1] == ".ends strongarm_seed3"
    assert all("delvtrand=" in line for line in out if line.startswith("N"))
    assert not any("delvtrand=" in line for line in out if line.startswith("c"))


def test_copy_is_fixed_by_its_seed():
    lines = cell_lines(NETLIST, "strongarm")
    assert mismatch_copy(lines, "a", 5) == mismatch_copy(lines, "a", 5)
    assert mismatch_copy(lines, "a", 5) != mismatch_copy(lines, "a", 6)


def test_shift_sigma_falls_with_the_square_root_of_fins():
    lines = [".subckt cell a b", "NM1 a b b b nmos_lvt l=20n nfin=1", "NM2 a b b b nmos_lvt l=20n nfin=16",
             ".ends cell"]
    shifts = {1: [], 16: []}
    for seed in range(2000):
        text, _ = mismatch_copy(lines, "cell_copy", seed)
        for line in text.splitlines()[1:3]:
            fins = int(line.split("nfin=")[1].split()[0])
            shifts[fins].append(float(line.split("delvtrand=")[1]))
    assert np.std(shifts[1]) == pytest.approx(0.010, rel=0.05)
    assert np.std(shifts[16]) == pytest.approx(0.0025, rel=0.05)


def test_missing_cell_or_fin_count_fails():
    with pytest.raises(SystemExit):
        cell_lines(NETLIST, "deskew_line")
    with pytest.raises(SystemExit):
        cell_lines(".subckt strongarm a b\nNM1 a b b b nmos_lvt nfin=2\n", "strongarm")
    with pytest.raises(ValueError, match="fin"):
        mismatch_copy([".subckt cell a", "NM1 a a a a nmos_lvt l=20n", ".ends cell"], "copy", 1)


def test_ladder_with_a_trim_port_is_set_to_code_20(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vref vdd vss\n"
                       "r1 vdd vref 1k\n.ends reference_ladder\n")
    corner = type("Corner", (), {"netlist": netlist})()
    assert slicer.ladder_instance(corner).split()[1:-1] == [
        "ibias_ladder", "0", "0", "vdd_rx", "0", "vdd_rx", "0", "vref", "vdd_rx", "0"]


# ramp stimulus

def value_at_edges(points, count):
    t, v = np.array(points).T
    edges = slicer.FIRST_EDGE + np.arange(count) * slicer.PERIOD
    return np.interp(edges, t, v), np.interp(edges - 35e-12, t, v), np.interp(edges + 35e-12, t, v)


def test_coarse_ramp_holds_each_level_through_its_decision():
    at, before, after = value_at_edges(slicer.ramp_points(-0.04, 0.04, 41), 41)
    assert at == pytest.approx(np.linspace(-0.04, 0.04, 41))
    assert before == pytest.approx(at)
    assert after == pytest.approx(at)


def test_fine_ramp_goes_up_then_down_on_the_reference_drift():
    half = 21
    drift = np.linspace(0.009, 0.006, 41)
    at, _, _ = value_at_edges(slicer.fine_points(0.003, drift, half), 2 * half)
    path = 0.003 + np.linspace(-slicer.FINE_SPAN, slicer.FINE_SPAN, half)
    expected = np.concatenate((path, path[::-1])) + np.interp(np.arange(2 * half), np.arange(41), drift)
    assert at == pytest.approx(expected)
    assert at[half - 1] - at[0] == pytest.approx(2 * slicer.FINE_SPAN + drift[half - 1] - drift[0])
