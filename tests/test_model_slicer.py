import math
import pathlib

import numpy as np
import pytest

from model import bathtub, bench, slicer

UI = 62.5e-12

CELL = """.subckt strongarm in vref clk q qb vdd vss
NM1 tail clk vss vss nmos_slvt l=20n nfin=12
NM2 xn in tail vss nmos_lvt l=20n nfin=24
NM3 xp vref tail vss nmos_lvt l=20n nfin=24
NM13 set sn vdd vdd pmos_lvt l=20n nfin=1
c1 tail vss {0.15f*cap_spread}
.ends strongarm
"""


def shifts_of(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in text.splitlines()
            if line.startswith("N")}


# one-device copies

def test_each_copy_shifts_its_own_device_alone_by_its_sigma():
    lines = CELL.splitlines()
    copies = slicer.sensitivity_copies(lines, "strongarm_shift", sigmas=1.0)
    assert [device for _, device, _, _ in copies] == ["NM1", "NM2", "NM3", "NM13"]
    expected = {"NM1": 0.010 / math.sqrt(12), "NM2": 0.010 / math.sqrt(24), "NM3": 0.010 / math.sqrt(24),
                "NM13": 0.010}
    for master, device, sigma, text in copies:
        assert sigma == pytest.approx(expected[device])
        assert text.splitlines()[0].split()[1] == master == f"strongarm_shift_{device.lower()}"
        shifts = shifts_of(text)
        assert shifts[device] == pytest.approx(expected[device], rel=1e-6)
        assert all(value == 0.0 for name, value in shifts.items() if name != device)
        assert not any("delvtrand" in line for line in text.splitlines() if line.startswith("c"))


def test_copies_scale_with_the_number_of_sigmas():
    copies = slicer.sensitivity_copies(CELL.splitlines(), "copy", sigmas=2.0)
    assert shifts_of(copies[1][3])["NM2"] == pytest.approx(2 * 0.010 / math.sqrt(24), rel=1e-6)


def test_a_cell_without_transistors_or_fins_fails():
    with pytest.raises(ValueError, match="no transistors"):
        slicer.device_sigmas([".subckt cell a", "r1 a 0 1k", ".ends cell"])
    with pytest.raises(ValueError, match="fin"):
        slicer.sensitivity_copies([".subckt cell a", "NM1 a a a a nmos_lvt l=20n", ".ends cell"], "copy")


# offset sigma from the one-device runs

def test_contributions_are_the_threshold_moves_per_sigma():
    per_device = slicer.sensitivities(-1.0e-3, [1.0e-3, -4.0e-3, -1.0e-3], sigmas=1.0)
    assert per_device == pytest.approx([2.0e-3, -3.0e-3, 0.0])
    assert slicer.sensitivities(-1.0e-3, [1.0e-3], sigmas=2.0) == pytest.approx([1.0e-3])


def test_the_copies_and_their_reading_use_one_number_of_sigmas():
    (_, device, sigma, text), = slicer.sensitivity_copies([".subckt cell a", "NM1 a a a a nmos_lvt l=20n nfin=4",
                                                           ".ends cell"], "copy")
    shift = shifts_of(text)[device]
    # a device that moves the threshold by its own shift contributes its own sigma
    assert slicer.sensitivities(0.0, [shift]) == pytest.approx([sigma])


def test_offset_sigma_is_the_root_sum_of_squares():
    assert slicer.offset_sigma([3e-3, -4e-3]) == pytest.approx(5e-3)
    assert slicer.offset_sigma([-4e-3, 3e-3]) == pytest.approx(5e-3)
    assert slicer.offset_sigma([2e-3] * 4) == pytest.approx(4e-3)


@pytest.mark.parametrize("values", [[], [1e-3, math.nan], [[1e-3, 2e-3]]])
def test_offset_sigma_refuses_missing_or_garbled_contributions(values):
    with pytest.raises(ValueError):
        slicer.offset_sigma(values)


def test_sensitivities_refuse_garbled_thresholds():
    with pytest.raises(ValueError):
        slicer.sensitivities(0.0, [])
    with pytest.raises(ValueError):
        slicer.sensitivities(math.nan, [1e-3])
    with pytest.raises(ValueError):
        slicer.sensitivities(0.0, [1e-3, math.inf])
    with pytest.raises(ValueError):
        slicer.sensitivities(0.0, [1e-3], sigmas=0.0)


def test_prediction_of_a_seed_from_the_contributions():
    # 2 mV and -3 mV a sigma; the seed moves the first device by +1 sigma, the second by -2 sigma
    sigmas = [2e-3, 5e-3]
    predicted = slicer.predicted_offsets(-1e-3, [2e-3, -3e-3], [[2e-3, -10e-3]], sigmas)
    assert predicted == pytest.approx([-1e-3 + 2e-3 + 6e-3])
    with pytest.raises(ValueError):
        slicer.predicted_offsets(0.0, [2e-3, -3e-3], [[2e-3]], sigmas)


def test_largest_magnitude_in_either_order():
    assert slicer.largest([1e-3, -4e-3, 2e-3]) == pytest.approx(4e-3)
    assert slicer.largest([2e-3, 1e-3, -4e-3][::-1]) == pytest.approx(4e-3)
    assert slicer.largest([4e-3, -1e-3]) == pytest.approx(4e-3)
    assert slicer.largest([-1e-3, 4e-3]) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        slicer.largest([])
    with pytest.raises(ValueError):
        slicer.largest([1e-3, math.nan])


# fine ramp up and down

def test_up_and_down_gives_the_midpoint_and_the_hysteresis():
    half = 11
    up = np.linspace(-1e-3, 1e-3, half)
    levels = np.concatenate((up, up[::-1]))
    # flips up at +0.3 mV and back down at -0.1 mV
    decisions = np.concatenate((up > 0.3e-3, up[::-1] > -0.1e-3))
    threshold, hysteresis = slicer.up_and_down(levels, decisions, half)
    assert threshold == pytest.approx(0.1e-3)
    assert hysteresis == pytest.approx(0.4e-3)


def test_up_and_down_needs_both_halves():
    levels = np.linspace(-1e-3, 1e-3, 10)
    with pytest.raises(ValueError):
        slicer.up_and_down(levels, levels > 0, 6)
    with pytest.raises(ValueError, match="do not change"):
        slicer.up_and_down(np.concatenate((levels, levels[::-1])), np.ones(20, dtype=bool), 10)


# reading a ramp run

def ramp_run(private, thresholds, references, cycles=8):
    rail = 0.7
    t = np.arange(0.0, slicer.FIRST_EDGE + cycles * slicer.PERIOD, 0.5e-12)
    clock = np.where(np.mod(t - slicer.FIRST_EDGE, slicer.PERIOD) < slicer.PERIOD / 2, rail, 0.0)
    clock[t < slicer.FIRST_EDGE] = 0.0
    edges = slicer.FIRST_EDGE + np.arange(cycles) * slicer.PERIOD
    levels = np.linspace(-4e-3, 3e-3, cycles)
    vectors = [clock]
    shared = np.full_like(t, 0.6)
    if not private:
        vectors.append(shared)
    for threshold, reference in zip(thresholds, references):
        vref = np.full_like(t, 0.6 + reference)
        held = np.array(slicer.held_points(levels))
        source = np.interp(t, held[:, 0], held[:, 1]) + vref
        # each decision shows from 50 ps after its edge to 50 ps after the next
        index = np.floor((t - slicer.FIRST_EDGE - 50e-12) / slicer.PERIOD).astype(int)
        decided = np.where(index >= 0, (levels > threshold)[np.clip(index, 0, cycles - 1)], False)
        output = np.where(decided, rail, 0.0)
        vectors += [source, output, vref] if private else [source - vref + shared, output]
    return t, vectors, levels


def test_ramp_run_with_private_references():
    t, vectors, levels = ramp_run(True, [0.5e-3, -2.5e-3], [2e-3, -1e-3])
    results, references = slicer.ramp_decisions(t, vectors, 2, 8, 0.7, private=True)
    assert results[0][0] == pytest.approx(levels, abs=1e-9)
    assert slicer.split_level(*results[0]) == pytest.approx(np.mean(levels[4:6]))
    assert slicer.split_level(*results[1]) == pytest.approx(np.mean(levels[1:3]))
    assert references[0] == pytest.approx(0.602)
    assert references[1] == pytest.approx(0.599)


def test_ramp_run_with_a_shared_reference():
    t, vectors, levels = ramp_run(False, [0.5e-3, -2.5e-3], [0.0, 0.0])
    results, references = slicer.ramp_decisions(t, vectors, 2, 8, 0.7)
    assert slicer.split_level(*results[0]) > slicer.split_level(*results[1])
    assert references[0] is references[1] or np.array_equal(references[0], references[1])


def test_ramp_run_with_missing_vectors_or_edges_fails():
    t, vectors, _ = ramp_run(True, [0.5e-3, -2.5e-3], [0.0, 0.0])
    with pytest.raises(ValueError):
        slicer.ramp_decisions(t, vectors[:-1], 2, 8, 0.7, private=True)
    with pytest.raises(ValueError):
        slicer.ramp_decisions(t, vectors, 2, 8, 0.7, private=False)
    with pytest.raises(SystemExit):
        slicer.ramp_decisions(t, vectors, 2, 9, 0.7, private=True)
    flat = [np.zeros_like(t)] + vectors[1:]
    with pytest.raises(SystemExit, match="does not toggle"):
        slicer.ramp_decisions(t, flat, 2, 8, 0.7, private=True)


# private ladders

def test_private_ladder_and_its_operating_point(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias vref vdd vss\nr1 vdd vref 1k\n.ends reference_ladder\n")
    corner = type("Corner", (), {"netlist": netlist, "res_spread": 1.0})()
    assert slicer.ladder_instance(corner, suffix="_3").split() == [
        "xladder_3", "ibias_ladder_3", "vref_3", "vdd_rx", "0", "reference_ladder"]
    assert slicer.ladder_source(corner, "_3").split()[:3] == ["ibias_ladder_3", "vdd_rx", "ibias_ladder_3"]
    assert slicer.private_reference(3, 4.5e3).splitlines() == [
        "ebuffer_3 buffer_3 0 vref 0 1", "rbuffer_3 buffer_3 vref_3 4.5000e+03",
        "cbuffer_3 vref_3 vdd_rx {1e-11*cap_spread}"]


@pytest.mark.parametrize("log, expected", [("ladder resistance = 3300.47\n", 3300.47),
                                           ("v(vref) = 0.6\nladder resistance = 4.5e3\nladder op done\n", 4500.0)])
def test_ladder_resistance_from_its_log(log, expected):
    assert slicer.read_resistance(log) == pytest.approx(expected)


@pytest.mark.parametrize("log", ["", "ladder resistance = \n", "ladder resistance = -3300\n",
                                 "ladder resistance = nan\n", "ladder resistance = 3.3k\n"])
def test_ladder_resistance_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(SystemExit):
        slicer.read_resistance(log)


def test_private_references_share_one_ladder(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias trim5 trim4 trim3 trim2 trim1 trim0 vref vdd vss\n"
                       ".ends reference_ladder\n")
    corner = type("Corner", (), {"netlist": netlist, "header": tmp_path / "h.sp", "res_spread": 1.0,
                                 "rx_vdd": 0.7, "name": "tt"})()
    ramps = [("strongarm", [(0.0, -0.01), (1e-9, 0.01)]), ("strongarm_shift1", [(0.0, -0.01), (1e-9, 0.01)])]
    levels = {"vref": 0.6, "xladder.tap20": 0.6, slicer.RESISTANCE_KEY: 5e3}
    text = slicer.ramp_deck(corner, tmp_path / "c.sp", ramps, 2e-9, levels, private=True)
    assert text.count("reference_ladder\n") == 1
    assert "xladder ibias_ladder 0 vdd_rx 0 vdd_rx 0 0 vref vdd_rx 0 reference_ladder" in text
    assert "rbuffer_1 buffer_1 vref_1 5.0000e+03" in text
    assert "vref_1 in1" not in text and "in1 vref_1 clk1" in text
    assert "output_resistance" not in text
    shared = slicer.ramp_deck(corner, tmp_path / "c.sp", ramps, 2e-9, levels)
    assert "ebuffer" not in shared and "in1 vref clk1" in shared
    del levels[slicer.RESISTANCE_KEY]
    with pytest.raises(SystemExit):
        slicer.ramp_deck(corner, tmp_path / "c.sp", ramps, 2e-9, levels, private=True)


# window and temperature

def test_boxcar_of_a_measured_aperture():
    assert slicer.boxcar_width(4e-12) == pytest.approx(5e-12)
    for bad in (0.0, -1e-12, math.nan):
        with pytest.raises(ValueError):
            slicer.boxcar_width(bad)


def test_temperature_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.pm\n.temp 125\n.param vdd=0.63\n")
    assert slicer.temperature_of(header) == pytest.approx(398.15)
    header.write_text("* tt\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert slicer.temperature_of(header) == pytest.approx(273.15)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit):
        slicer.temperature_of(header)


def test_characterisation_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias vref vdd vss\n.ends reference_ladder\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    corner = type("Corner", (), {"netlist": netlist, "header": header})()
    with pytest.raises(SystemExit, match="no subcircuit strongarm"):
        slicer.characterise_slicer(corner, tmp_path / "run")


def test_characterisation_without_the_ctle_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias vref vdd vss\n.ends reference_ladder\n"
                       ".subckt strongarm in vref clk q qb vdd vss\nN1 q in vss vss nmos_slvt l=20n nfin=8\n"
                       ".ends strongarm\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    corner = type("Corner", (), {"netlist": netlist, "header": header})()
    with pytest.raises(SystemExit, match="no subcircuit ctle"):
        slicer.characterise_slicer(corner, tmp_path / "run")


# the slicer in the bathtub

CLOCK = {"duty_cycle_error": 0.03, "deskew_step_s": 4e-12}


def characterised(sigma=4e-3, width=6e-12, centre=2e-12, noise=1.2e-3, ctle_sigma=0.0, ctle_gain=0.9,
                  ctle_noise=(0.0, 0.0, 0.0, 0.0)):
    return {"offset_sigma_v": sigma, "aperture_width_s": width, "aperture_centre_s": centre, "noise_rms_v": noise,
            "ctle_offset_sigma_v": ctle_sigma, "ctle_gain": ctle_gain, "common_mode_v": 0.52,
            "ctle_device_offset_v": {"NM4": ctle_sigma}, "ctle_noise_rms_v": dict(enumerate(ctle_noise))}


def test_bathtub_terms_come_from_the_characterised_slicer():
    assumed = bench.assumptions(characterised(), CLOCK)
    assert assumed["offset_v"] == pytest.approx(3 * 4e-3 + 2.5e-3)
    assert assumed["slicer_offset_sigma_v"] == pytest.approx(4e-3)
    assert assumed["offset_sigma_v"] == pytest.approx(4e-3)
    assert assumed["aperture_s"] == pytest.approx(7.5e-12)
    assert assumed["aperture_centre_s"] == pytest.approx(2e-12)
    assert assumed["noise_rms_v"] == pytest.approx(1.2e-3)
    doubled = bench.assumptions(characterised(sigma=8e-3), CLOCK)
    assert doubled["offset_v"] - assumed["offset_v"] == pytest.approx(12e-3)


def test_bathtub_terms_refuse_a_slicer_without_a_window():
    with pytest.raises(ValueError):
        bench.assumptions(characterised(width=0.0), CLOCK)
    with pytest.raises(KeyError):
        bench.assumptions({"offset_sigma_v": 4e-3}, CLOCK)
    without_ctle = characterised()
    without_ctle.pop("ctle_offset_sigma_v")
    with pytest.raises(KeyError):
        bench.assumptions(without_ctle, CLOCK)
    with pytest.raises(ValueError):
        bench.assumptions(characterised(ctle_sigma=math.nan), CLOCK)


def test_bathtub_adds_the_ctles_noise_at_the_modes_codes():
    figures = characterised(noise=1.2e-3, ctle_noise=(0.5e-3, 0.9e-3, 1.6e-3, 1.1e-3))
    # 1.2 and 1.6 mV: 2 mV, at code 2 whichever order the codes come in
    assert bench.assumptions(figures, CLOCK, [2, 0])["noise_rms_v"] == pytest.approx(2e-3)
    assert bench.assumptions(figures, CLOCK, [0, 2])["noise_rms_v"] == pytest.approx(2e-3)
    assert bench.assumptions(figures, CLOCK, [2, 0])["ctle_noise_rms_v"] == pytest.approx(1.6e-3)
    assert bench.assumptions(figures, CLOCK, [0])["noise_rms_v"] == pytest.approx(1.3e-3)
    assert bench.assumptions(figures, CLOCK, [3, 3])["noise_rms_v"] == pytest.approx(math.hypot(1.2e-3, 1.1e-3))
    # without codes the largest of all
    assert bench.assumptions(figures, CLOCK)["noise_rms_v"] == pytest.approx(2e-3)
    assert bench.assumptions(figures, CLOCK)["slicer_noise_rms_v"] == pytest.approx(1.2e-3)
    with pytest.raises(ValueError):
        bench.assumptions(figures, CLOCK, [4])
    with pytest.raises(ValueError):
        bench.assumptions(figures, CLOCK, [])
    with pytest.raises(ValueError):
        bench.assumptions(characterised(ctle_noise=(math.nan,) * 4), CLOCK, [1])


def test_windowed_noise_of_a_white_density():
    frequency = np.logspace(6, 12, 601)
    # white density averaged over T: density / sqrt(2 T)
    window = 7.5e-12
    assert slicer.windowed_noise(frequency, np.full_like(frequency, 1e-9), window) == pytest.approx(
        1e-9 / math.sqrt(2 * window), rel=0.02)
    # twice the window, the power halves; twice the density, the rms doubles
    assert slicer.windowed_noise(frequency, np.full_like(frequency, 1e-9), 2 * window) == pytest.approx(
        1e-9 / math.sqrt(4 * window), rel=0.02)
    assert slicer.windowed_noise(frequency, np.full_like(frequency, 2e-9), window) == pytest.approx(
        2e-9 / math.sqrt(2 * window), rel=0.02)
    with pytest.raises(ValueError):
        slicer.windowed_noise(frequency[:300], np.full(300, 1e-9), window)
    with pytest.raises(ValueError):
        slicer.windowed_noise(frequency[::-1], np.full_like(frequency, 1e-9), window)
    with pytest.raises(ValueError):
        slicer.windowed_noise(frequency, np.full_like(frequency, math.nan), window)
    with pytest.raises(ValueError):
        slicer.windowed_noise(frequency, np.full_like(frequency, 1e-9), 0.0)


def test_the_ctle_noise_deck_runs_every_code_with_the_sparse_solver():
    corner = type("Corner", (), {"name": "tt", "rx_vdd": 0.7, "res_spread": 1.0, "rx_res_spread": 1.0,
                                 "header": pathlib.Path("header.spice"), "netlist": pathlib.Path("cells.spice")})()
    text = slicer.ctle_noise_deck(corner, 0.6)
    assert "option sparse" in text
    for code in slicer.CTLE_CODES:
        assert f"noise v(outp_code{code},outn_code{code}) vdifference" in text
        assert f"wrdata noise{code}.txt onoise_spectrum" in text
    assert text.index("setplot noise7") > text.index("noise v(outp_code3")
    # two slicers on each code's outputs, their clocks low
    for code in slicer.CTLE_CODES:
        assert text.count(f"outp_code{code} outn_code{code} 0 ") == 2


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_a_missing_or_garbled_ctle_noise_run_fails(tmp_path, monkeypatch, case):
    monkeypatch.setattr(slicer, "run_spice", lambda *arguments, **keywords: "")
    monkeypatch.setattr(slicer, "ctle_noise_deck", lambda *arguments: "")
    folder = tmp_path / "ctle_noise"
    folder.mkdir()
    frequency = np.logspace(6, 12, 121)
    for code in slicer.CTLE_CODES:
        if case == "garbled" and code == 2:
            (folder / f"noise{code}.txt").write_text("1e6 x\n")
        elif case == "missing" and code == 3:
            continue
        else:
            (folder / f"noise{code}.txt").write_text("".join(f"{f:.6e} 1e-9\n" for f in frequency))
    with pytest.raises(SystemExit):
        slicer.ctle_noise(None, tmp_path, 0.6, 7.5e-12)


def test_bathtub_adds_the_ctles_offset_through_its_gain():
    # 3 mV at the pad through a gain of 1 beside the slicer's 4 mV: 5 mV
    assumed = bench.assumptions(characterised(ctle_sigma=3e-3, ctle_gain=1.0), CLOCK)
    assert assumed["offset_sigma_v"] == pytest.approx(5e-3)
    assert assumed["ctle_offset_sigma_at_slicer_v"] == pytest.approx(3e-3)
    assert assumed["offset_v"] == pytest.approx(3 * 5e-3 + 2.5e-3)
    # through a gain of 0.5 it reaches the slicer as 1.5 mV, and slicer and ctle swapped give the same
    half = bench.assumptions(characterised(ctle_sigma=3e-3, ctle_gain=0.5), CLOCK)
    assert half["offset_sigma_v"] == pytest.approx(math.hypot(4e-3, 1.5e-3))
    swapped = bench.assumptions(characterised(sigma=1.5e-3, ctle_sigma=4e-3, ctle_gain=1.0), CLOCK)
    assert swapped["offset_sigma_v"] == pytest.approx(half["offset_sigma_v"] * math.hypot(1.5e-3, 4e-3)
                                                      / math.hypot(4e-3, 1.5e-3))
    assert bench.assumptions(None, CLOCK)["offset_sigma_v"] > bench.SLICER_TARGET["offset_sigma_v"]


def step_stream(edge_at):
    """Alternating bits whose edges come edge_at into each UI, sampled every 0.5 ps."""
    bits = np.array([0, 1] * 32)
    t = np.arange(0.0, (bits.size + 1) * UI, 0.5e-12)
    index = np.clip(np.floor((t - edge_at) / UI).astype(int), 0, bits.size - 1)
    return t, np.where(bits[index] == 1, 0.05, -0.05), bits


def test_aperture_centre_samples_later_by_its_own_amount():
    # the level changes 20 ps into each UI; a window 10 ps later sees the change 10 ps sooner
    t, v, bits = step_stream(20e-12)
    points = 125
    plain = bathtub.levels_by_phase(t, v, bits, 0.0, UI, skip=2, points=points)
    later = bathtub.levels_by_phase(t, v, bits, 0.0, UI, skip=2, points=points, aperture_centre=10e-12)
    shift = int(round(10e-12 / (UI / points)))
    assert shift == 20
    # phase k sampled 10 ps later is phase k + 20 of the plain sweep, within one bit
    assert later[0][:points - shift] == pytest.approx(plain[0][shift:])
    assert later[1][:points - shift] == pytest.approx(plain[1][shift:])
    assert np.count_nonzero(later[0] > 0) == np.count_nonzero(plain[0] > 0) + shift
    earlier = bathtub.levels_by_phase(t, v, bits, 0.0, UI, skip=2, points=points, aperture_centre=-10e-12)
    assert earlier[0][shift:] == pytest.approx(plain[0][:points - shift])
    assert np.count_nonzero(earlier[0] > 0) == np.count_nonzero(plain[0] > 0) - shift


def test_aperture_centre_outside_a_ui_fails():
    t, v, bits = step_stream(20e-12)
    for bad in (UI, -2 * UI, math.nan):
        with pytest.raises(ValueError):
            bathtub.levels_by_phase(t, v, bits, 0.0, UI, skip=2, aperture_centre=bad)


# aperture from a coarse sweep and a refinement

def boxcar(times, start, width, before, after):
    """A slicer that integrates over [start, start + width]: 1 where the step's new level wins."""
    share_after = np.clip((start + width - np.asarray(times)) / width, 0, 1)
    return (share_after * after + (1 - share_after) * before) > 0


def test_refinement_fills_the_coarse_gap_about_the_flip():
    coarse = np.arange(-10, 13, 2) * 1e-12
    # a window from 0 to 10 ps: the early set flips at 1 ps (between 0 and 2 ps), the late one at 9 ps
    early = boxcar(coarse, 0.0, 10e-12, -0.018, 0.002)
    late = boxcar(coarse, 0.0, 10e-12, -0.002, 0.018)
    assert slicer.refined_times(coarse, early, 0.5e-12) == pytest.approx(np.array([0.5, 1.0, 1.5]) * 1e-12)
    assert slicer.refined_times(coarse, late, 0.5e-12) == pytest.approx(np.array([8.5, 9.0, 9.5]) * 1e-12)
    assert slicer.refined_times(coarse[::-1], early[::-1], 0.5e-12) == pytest.approx(
        np.array([0.5, 1.0, 1.5]) * 1e-12)
    with pytest.raises(ValueError, match="multiple"):
        slicer.refined_times(coarse, early, 0.3e-12)


def test_window_of_a_refined_sweep_matches_a_fine_one():
    coarse = np.arange(-10, 13, 2) * 1e-12
    start, width = 0.3e-12, 10e-12
    early_times = np.concatenate((coarse, slicer.refined_times(coarse, boxcar(coarse, start, width, -0.018, 0.002),
                                                               0.5e-12)))
    late_times = np.concatenate((coarse, slicer.refined_times(coarse, boxcar(coarse, start, width, -0.002, 0.018),
                                                              0.5e-12)))
    refined = slicer.window(early_times, boxcar(early_times, start, width, -0.018, 0.002),
                            late_times, boxcar(late_times, start, width, -0.002, 0.018))
    fine = np.arange(-20, 25) * 0.5e-12
    full = slicer.aperture(fine, boxcar(fine, start, width, -0.018, 0.002), boxcar(fine, start, width, -0.002, 0.018))
    assert refined == pytest.approx(full)
    # flips at 10% and 90% of the window: 1.3 and 9.3 ps, each to the 0.5 ps step
    assert refined[0] == pytest.approx(8e-12, abs=0.51e-12)
    assert refined[1] == pytest.approx(5.3e-12, abs=0.51e-12)


def test_window_with_the_sets_swapped_fails():
    times = np.arange(-10, 13, 2) * 1e-12
    early = boxcar(times, 0.0, 10e-12, -0.018, 0.002)
    late = boxcar(times, 0.0, 10e-12, -0.002, 0.018)
    with pytest.raises(ValueError, match="not after"):
        slicer.window(times, late, times, early)
    with pytest.raises(ValueError):
        slicer.window(times, early, times[:-1], late)


# the slicer section of the parameters

class FakeLink:
    tau = np.arange(-100, 1000) * 1e-12
    rise = np.clip(tau / 20e-12, 0, 1) * 0.1
    crosstalk_tau = tau
    crosstalk = [rise * 0.01, rise * 0.02]

    def peak_delay(self):
        return 50e-12


# a characterised ctle, its step the same at every code
STEP_VV = np.clip(FakeLink.tau / 20e-12, 0, 1) * 0.81
CTLE = {"output_cm_v": 0.52, "current_a": 0.5e-3, "dc_gain": [0.81] * 4, "tau": FakeLink.tau,
        "step_vv": [STEP_VV] * 4, "mode_step_vv": {"long": [STEP_VV] * 4, "short": [STEP_VV] * 4}}


def test_parameters_carry_the_characterised_slicer():
    link = FakeLink()
    mode = {"responses": {"slicer": {"rise": link.rise, "low": -0.2}}, "tau": link.tau, "tx_low": 0.2,
            "tx_high": 0.0, "delay": 20e-12}
    characterisation = {"corner": "tt", "vdd": 0.7, "rx_vdd": 0.7, "res_spread": 1.0, "cap_spread": 1.0, "wire": 1.0,
                        "modes": {"long": mode, "short": mode}, "data_energy_pj": {}, "clock_energy_pj": {},
                        "ctle": CTLE, "lane_codes": {"long": 0, "short": 2}}
    figures = dict(characterised(sigma=3.8e-3, width=5e-12, centre=1.4e-12, noise=1.1e-3),
                   offset_nominal_v=0.5e-3, device_offset_v={"NM2": -2e-3, "NM3": 2e-3}, pair_gm_s=2.1e-3)
    assumed = bench.assumptions(figures, CLOCK)
    taps = [0.005 * code for code in range(41)]
    result = bench.parameters(characterisation, {"long": link, "short": link}, assumed, figures, {},
                              {"long": 0.05, "short": 0.03}, taps, clock_timing_of())
    assert result["ladder"]["taps_below_rail_v"] == pytest.approx(taps)
    assert "operating point" in result["ladder"]["source"]
    result = result["slicer"]
    assert result["offset_sigma_v"] == pytest.approx(3.8e-3)
    assert result["aperture_width_s"] == pytest.approx(5e-12)
    assert result["aperture_centre_s"] == pytest.approx(1.4e-12)
    assert result["aperture_s"] == pytest.approx(6.25e-12)
    assert result["noise_rms_v"] == pytest.approx(1.1e-3)
    assert result["device_offset_v"] == {"NM2": -2e-3, "NM3": 2e-3}
    assert "Measured" in result["source"] and "Estimated" in result["source"]
    with pytest.raises(TypeError):
        bench.parameters(characterisation, {"long": link, "short": link}, assumed, figures, {},
                         {"long": 0.05, "short": 0.03}, taps)


def clock_timing_of(duties=None):
    from model.clock_timing import ClockTiming

    duties = duties or {"path_clkout": 0.495, "path_slicer_clocks": 0.493, "table_code0": 0.49,
                        "table_code16": 0.49, "table_code32": 0.49, "table_code48": 0.49, "table_code63": 0.481}
    return ClockTiming(0.0, 0.0, {}, np.arange(64) * 2.5e-12, 0.0, duties)


def parameters_of(figures, assumed, timing):
    link = FakeLink()
    mode = {"responses": {"slicer": {"rise": link.rise, "low": -0.2}}, "tau": link.tau, "tx_low": 0.2,
            "tx_high": 0.0, "delay": 20e-12}
    characterisation = {"corner": "tt", "vdd": 0.7, "rx_vdd": 0.7, "res_spread": 1.0, "cap_spread": 1.0, "wire": 1.0,
                        "modes": {"long": mode, "short": mode}, "data_energy_pj": {}, "clock_energy_pj": {},
                        "ctle": CTLE, "lane_codes": {"long": 0, "short": 2}}
    return bench.parameters(characterisation, {"long": link, "short": link}, assumed, figures, {},
                            {"long": 0.05, "short": 0.03}, [0.005 * code for code in range(41)], timing)


def test_parameters_say_where_the_clock_terms_came_from():
    figures = dict(characterised(sigma=3.8e-3, width=5e-12, centre=1.4e-12, noise=1.1e-3),
                   offset_nominal_v=0.5e-3, device_offset_v={"NM2": -2e-3}, pair_gm_s=2.1e-3)
    timing = clock_timing_of()
    duties = timing.duties
    assumed = bench.assumptions(figures, bench.clock_terms(timing))
    result = parameters_of(figures, assumed, timing)
    assert result["clock"]["duty_cycle_error"] == pytest.approx(0.016)
    assert result["clock"]["duty_cycles"] == duties
    assert result["clock"]["source"].startswith("characterised: ")
    assert result["clock"]["rj_source"] == "assumed"
    assert result["deskew"]["step_s"] == pytest.approx(2.5e-12)
    assert result["deskew"]["source"].startswith("characterised: ")
    assert result["deskew"]["table_delays_s"]["63"] == pytest.approx(63 * 2.5e-12)
