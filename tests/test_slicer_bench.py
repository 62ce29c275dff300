import math
import pathlib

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


# the ctle's gain at DC and its own offset

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "slicer_ctle"


def test_dc_transfer_of_a_known_stage():
    levels = np.array([-5e-3, 0.0, 5e-3])
    gain, offset = slicer.dc_transfer(levels, 0.8 * (levels - 2e-3))
    assert gain == pytest.approx(0.8)
    assert offset == pytest.approx(2e-3)
    # the same output offset behind half the gain is twice the input offset
    gain, offset = slicer.dc_transfer(levels, 0.4 * (levels - 3.2e-3))
    assert gain == pytest.approx(0.4)
    assert offset == pytest.approx(3.2e-3)
    assert slicer.dc_transfer(levels[::-1], (0.8 * (levels + 1e-3))[::-1]) == pytest.approx((0.8, -1e-3))


@pytest.mark.parametrize("levels, outputs", [
    ([-5e-3, 0.0, 5e-3], [4e-3, 0.0, -4e-3]),
    ([0.0, 0.0, 0.0], [0.0, 1e-3, 2e-3]),
    ([-5e-3, 0.0], [0.0, 1e-3, 2e-3]),
    ([-5e-3, 0.0, 5e-3], [0.0, np.nan, 2e-3]),
])
def test_dc_transfer_refuses_a_swapped_or_garbled_sweep(levels, outputs):
    with pytest.raises(ValueError):
        slicer.dc_transfer(levels, outputs)


def test_ctle_sweep_gives_each_instance_its_gain_offset_and_common_mode():
    levels, vectors = slicer.read_run_rows(CASES / "ctle.txt", 14, 3)
    result = slicer.ctle_transfer(levels, vectors, 3)
    assert result["code_gains"] == pytest.approx([0.8] * 4)
    assert result["gain"] == pytest.approx(0.8)
    assert result["common_mode"] == pytest.approx(0.52)
    assert result["gains"] == pytest.approx([0.8, 0.8, 0.4])
    assert result["offsets"] == pytest.approx([0.0, 2e-3, -3e-3], abs=1e-12)
    assert result["common_modes"] == pytest.approx([0.52, 0.521, 0.515])
    with pytest.raises(ValueError, match="vectors"):
        slicer.ctle_transfer(levels, vectors, 2)
    with pytest.raises(ValueError, match="reference"):
        slicer.ctle_transfer(levels + 1e-3, vectors, 3)


@pytest.mark.parametrize("name", ["ctle_two_rows.txt", "ctle_garbled.txt"])
def test_a_short_or_garbled_ctle_sweep_fails(name):
    with pytest.raises(ValueError):
        slicer.read_run_rows(CASES / name, 14, 3)


def test_a_missing_ctle_sweep_fails():
    with pytest.raises(FileNotFoundError):
        slicer.read_run_rows(CASES / "absent.txt", 14, 3)


def test_ctle_start_from_its_operating_point():
    start = slicer.ctle_start((CASES / "ctle_op.log").read_text())
    assert start == pytest.approx({"bank0": 0.2249892, "bank1": 0.2255791, "source_n": 0.2324117,
                                   "source_p": 0.2324117, "ibias": 0.4215669, "outp": 0.5162191, "outn": 0.5162191})


@pytest.mark.parametrize("dropped", ["outp_code0 =", "ibias_ctle_code0 =", "xctle_code0."])
def test_ctle_start_without_a_node_fails(dropped):
    log = "\n".join(line for line in (CASES / "ctle_op.log").read_text().splitlines()
                    if not line.startswith(dropped))
    with pytest.raises(SystemExit):
        slicer.ctle_start(log)


# ctle and strongarm in series

def chain_run(pairs, cycles, levels, rail=0.7):
    """Synthetic ctle and slicer pairs: pairs holds (gain, ctle offset at the pad, slicer offset at its input);
    the pad is held at each level about vref through each decision."""
    t = np.arange(0.0, slicer.FIRST_EDGE + cycles * slicer.PERIOD, 0.5e-12)
    clock = np.where(np.mod(t - slicer.FIRST_EDGE, slicer.PERIOD) < slicer.PERIOD / 2, rail, 0.0)
    clock[t < slicer.FIRST_EDGE] = 0.0
    vref = np.full_like(t, 0.601)
    held = np.array(slicer.held_points(levels))
    pad = np.interp(t, held[:, 0], held[:, 1]) + vref
    vectors = [clock, vref]
    index = np.floor((t - slicer.FIRST_EDGE - 50e-12) / slicer.PERIOD).astype(int)
    for gain, ctle_offset, slicer_offset in pairs:
        differential = gain * (pad - vref - ctle_offset)
        decided = np.where(index >= 0, (gain * (np.asarray(levels) - ctle_offset) > slicer_offset)[
            np.clip(index, 0, cycles - 1)], False)
        vectors += [pad, np.where(decided, rail, 0.0), 0.52 + differential / 2, 0.52 - differential / 2]
    return t, vectors


def fine_levels(half):
    path = np.linspace(-slicer.FINE_SPAN, slicer.FINE_SPAN, half)
    return np.concatenate((path, path[::-1]))


def test_threshold_of_a_synthetic_pair_at_the_pad_and_at_the_slicer():
    half = 21
    # 1 mV at the pad, then -0.8 mV at the slicer behind a gain of 0.5: -0.6 mV at the pad
    t, vectors = chain_run([(0.5, 1e-3, -0.8e-3)], 2 * half, fine_levels(half))
    results, reference = slicer.chain_decisions(t, vectors, 1, 2 * half, 0.7)
    assert reference == pytest.approx(np.full(2 * half, 0.601))
    assert results[0][0] == pytest.approx(fine_levels(half), abs=1e-9)
    assert results[0][1] == pytest.approx(0.5 * (fine_levels(half) - 1e-3), abs=1e-9)
    combined, own, hysteresis = slicer.chain_thresholds(results, half)
    step = slicer.FINE_STEP
    assert combined[0] == pytest.approx(-0.6e-3, abs=step / 2)
    assert own[0] == pytest.approx(-0.8e-3, abs=0.5 * step / 2)
    assert hysteresis[0] == pytest.approx(0.0)


def test_pairs_keep_their_own_thresholds_in_either_order():
    half = 21
    first, second = (0.8, -1.5e-3, 0.4e-3), (0.4, 0.5e-3, 0.6e-3)
    # -1 mV and 2 mV at the pad, 0.4 and 0.6 mV at the slicer
    expected = np.array([[-1.0e-3, 0.4e-3], [2.0e-3, 0.6e-3]])
    for order in ([first, second], [second, first]):
        t, vectors = chain_run(order, 2 * half, fine_levels(half))
        results, _ = slicer.chain_decisions(t, vectors, 2, 2 * half, 0.7)
        combined, own, _ = slicer.chain_thresholds(results, half)
        rows = expected if order[0] is first else expected[::-1]
        assert combined == pytest.approx(rows[:, 0], abs=slicer.FINE_STEP / 2)
        assert own == pytest.approx(rows[:, 1], abs=slicer.FINE_STEP / 2)
        assert offset_statistics(combined)[0] == pytest.approx(2.0e-3, abs=slicer.FINE_STEP / 2)


def test_a_garbled_or_short_pair_run_fails():
    half = 21
    t, vectors = chain_run([(0.5, 1e-3, -0.8e-3)], 2 * half, fine_levels(half))
    with pytest.raises(ValueError):
        slicer.chain_decisions(t, vectors[:-1], 1, 2 * half, 0.7)
    with pytest.raises(SystemExit):
        slicer.chain_decisions(t, vectors, 1, 2 * half + 1, 0.7)
    with pytest.raises(SystemExit, match="does not toggle"):
        slicer.chain_decisions(t, [np.zeros_like(t)] + vectors[1:], 1, 2 * half, 0.7)
    results, _ = slicer.chain_decisions(t, vectors, 1, 2 * half, 0.7)
    with pytest.raises(ValueError):
        slicer.chain_thresholds(results, half + 1)


def test_series_residual_of_a_known_sum():
    residual = slicer.series_residual([-0.6e-3, 2e-3], [1e-3, 0.5e-3], [-0.8e-3, 0.6e-3], [0.5, 0.4])
    assert residual == pytest.approx([0.0, 0.0], abs=1e-15)
    # a slicer offset referred through twice the gain leaves half of it over
    residual = slicer.series_residual([-0.6e-3], [1e-3], [-0.8e-3], [1.0])
    assert residual == pytest.approx([-0.8e-3])
    with pytest.raises(ValueError):
        slicer.series_residual([0.0, 0.0], [0.0], [0.0, 0.0], [0.5, 0.5])
    with pytest.raises(ValueError):
        slicer.series_residual([0.0], [0.0], [0.0], [0.0])


# the ctle's mismatch copies and decks

CTLE_NETLIST = """.subckt ctle in vref peak1 peak0 ibias outp outn vdd vss
NM1 ibias ibias vss vss nmos_lvt l=20n nfin=2
NM4 outn in source_p vss nmos_lvt l=20n nfin=32
NM5 outp vref source_n vss nmos_lvt l=20n nfin=32
r1 vdd outp {800*res_spread}
.ends ctle
"""


def test_the_ctle_stream_of_a_seed_is_its_own():
    slicer_lines = cell_lines(NETLIST, "strongarm")
    ctle_lines = cell_lines(CTLE_NETLIST, "ctle")
    assert mismatch_copy(slicer_lines, "s", 4) == mismatch_copy(slicer_lines, "s", 4, stream=0)
    plain = [float(line.split("delvtrand=")[1]) * math.sqrt(slicer.fins(line))
             for line in mismatch_copy(ctle_lines, "c", 4)[0].splitlines() if "delvtrand=" in line]
    own = [float(line.split("delvtrand=")[1]) * math.sqrt(slicer.fins(line))
           for line in mismatch_copy(ctle_lines, "c", 4, slicer.CTLE_STREAM)[0].splitlines() if "delvtrand=" in line]
    assert len(own) == 3 and not np.allclose(own, plain)
    assert mismatch_copy(ctle_lines, "c", 4, 1) == mismatch_copy(ctle_lines, "c", 4, 1)


def test_ctle_instance_at_its_code_with_a_copy_as_master():
    assert slicer.ctle_instance(0, "ctle_seed3", 3, "pad3", "vref").split() == [
        "xctle3", "pad3", "vref", "0", "0", "ibias_ctle3", "outp3", "outn3", "vdd_rx", "0", "ctle_seed3"]
    assert slicer.ctle_instance(3, "ctle", "_code3", "pad", "vref").split()[3:5] == ["vdd_rx", "vdd_rx"]


def chain_corner(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias trim5 trim4 trim3 trim2 trim1 trim0 vref vdd vss\n"
                       ".ends reference_ladder\n" + CTLE_NETLIST)
    return type("Corner", (), {"netlist": netlist, "header": tmp_path / "h.sp", "res_spread": 1.0, "rx_vdd": 0.7,
                               "name": "tt"})()


def test_chain_deck_puts_the_ctle_between_the_pad_and_the_slicer(tmp_path):
    corner = chain_corner(tmp_path)
    start = {"source_p": 0.23, "bank0": 0.22, "ibias": 0.42, "outp": 0.516, "outn": 0.517}
    ramps = [(("ctle", "strongarm"), [(0.0, -0.04), (1e-9, 0.04)]),
             (("ctle_seed1", "strongarm_seed1"), [(0.0, -0.03), (1e-9, 0.04)])]
    text = slicer.chain_deck(corner, tmp_path / "c.sp", ramps, 2e-9, {"vref": 0.6003}, start)
    assert "xctle1 pad1 vref 0 0 ibias_ctle1 outp1 outn1 vdd_rx 0 ctle_seed1\n" in text
    assert "x1 outp1 outn1 clk1 q1 qb1 vdd_rx 0 strongarm_seed1\n" in text
    assert "ibias_ctle1 vdd_rx ibias_ctle1 2.5000e-05" in text
    assert "rin1 ramp1 pad1 50\n" in text and text.count("reference_ladder\n") == 1
    initial = text.split(".ic ")[1].split("\n")[0]
    for node in ("v(pad1)=0.5700", "v(xctle1.source_p)=0.2300", "v(ibias_ctle0)=0.4200", "v(outn1)=0.5170"):
        assert node in initial
    assert "v(xctle0.ibias)" not in initial
    assert "save v(clk0) v(vref) v(pad0) v(q0) v(outp0) v(outn0) v(pad1)" in text


def test_ctle_op_deck_sweeps_the_pad_about_vref(tmp_path):
    corner = chain_corner(tmp_path)
    text = slicer.ctle_op_deck(corner, tmp_path / "c.sp", ["ctle", "ctle_seed1"], 0.6003)
    assert "vreference vref 0 0.60030\nvdifference pad vref 0\n" in text
    assert "dc vdifference -0.005 0.005 0.005" in text
    assert "xctle_code2 pad vref vdd_rx 0 ibias_ctle_code2 outp_code2 outn_code2 vdd_rx 0 ctle\n" in text
    assert "xctle_copy1 pad vref 0 0 ibias_ctle_copy1 outp_copy1 outn_copy1 vdd_rx 0 ctle_seed1\n" in text
    assert "wrdata ctle.txt v(outp_code0) v(outn_code0)" in text and text.count("ibias_ctle_") == 6 * 3


def test_aperture_deck_at_the_ctle_common_mode(tmp_path):
    corner = chain_corner(tmp_path)
    steps = [[(0.0, -0.018), (1e-9, 0.002)]]
    text = slicer.step_deck(corner, tmp_path / "c.sp", steps, 1e-9, level=0.5162)
    assert "vreference reference_src 0 0.5162\n" in text
    assert "vstep0 step0 0 pwl(0.0000e+00 0.49820 1.0000e-09 0.51820)" in text
    assert "v(in0)=0.4982 v(ref0)=0.5162" in text
    assert "vreference reference_src 0 0.6000\n" in slicer.step_deck(corner, tmp_path / "c.sp", steps, 1e-9)
