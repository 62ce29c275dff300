import pathlib

import numpy as np
import pytest

from model import characterise

UI = 62.5e-12


def test_periodic_ripple_of_a_drifting_clock_tone():
    # a 4 mV tone at clk8 with its peak a quarter period after clk8 rises, on a 10 mV/ns drift
    t = np.arange(0.0, 2e-9, 0.7e-12)
    period = 2 * UI
    v = 0.5 + 0.01e9 * t + 0.004 * np.sin(2 * np.pi * t / period)
    phase, ripple = characterise.periodic_ripple(t, v, [(0.2e-9, 0.6e-9), (1.1e-9, 1.4e-9)])
    assert phase.size == 250
    assert ripple.max() == pytest.approx(0.004, abs=2e-4)
    assert phase[int(np.argmax(ripple))] == pytest.approx(period / 4, abs=2e-12)
    with pytest.raises(SystemExit):
        characterise.periodic_ripple(t, v, [(0.2e-9, 0.3e-9)])


def test_step_responses_time_both_edges_from_the_rising_launch():
    # sending pad 150 mV below a 0.7 V rail on zeros and 50 mV on ones, 10 ps edges; the
    # receiving signal follows 100 ps later at 80% of the swing
    t = np.arange(0.0, 3.1e-9, 0.5e-12)
    rise_at, fall_at = 0.655e-9, 0.655e-9 + 20 * UI + 3e-12

    def edges(delay, swing):
        up = np.clip((t - rise_at - delay) / 10e-12 + 0.5, 0, 1)
        down = np.clip((t - fall_at - delay) / 10e-12 + 0.5, 0, 1)
        return swing * (up - down)

    tx_pad = 0.55 + edges(0.0, 0.1)
    rx_pad = 0.56 + edges(100e-12, 0.08)
    tau, responses, rise, fall = characterise.step_responses(t, tx_pad, {"pad": rx_pad}, 0.5e-9, 1.75e-9)
    # quarter swing is reached 2.5 ps before the middle of the edge
    assert rise == pytest.approx(rise_at - 2.5e-12, abs=0.5e-12)
    assert fall == pytest.approx(rise + 20 * UI)
    pad = responses["pad"]
    assert pad["low"] == pytest.approx(0.56)
    assert pad["high"] == pytest.approx(0.64)
    assert np.interp(150e-12, tau, pad["rise"]) == pytest.approx(0.08)
    assert np.interp(50e-12, tau, pad["rise"]) == pytest.approx(0.0, abs=1e-9)
    # the falling record is timed from the rising launch, so the 3 ps late fall shows in it
    assert np.interp(102.5e-12 + 3e-12, tau, pad["fall"]) == pytest.approx(0.04, abs=1e-3)
    assert np.all(np.abs(pad["ripple"]) < 1e-9)


def test_step_responses_fail_on_a_pad_that_does_not_move():
    t = np.arange(0.0, 3.1e-9, 0.5e-12)
    flat = np.full_like(t, 0.6)
    with pytest.raises(SystemExit):
        characterise.step_responses(t, flat, {"pad": flat}, 0.5e-9, 1.75e-9)


def test_instance_lines_follow_the_cells_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt reference_ladder ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vref vdd vss\n"
                       ".ends\n.subckt pad pad vdd vss\n.ends\n")
    line = characterise.instance(netlist, "xladder", "reference_ladder",
                                 {"ibias": "b", "vref": "r", "vdd": "v", "vss": "g"})
    # trim code 20 is 010100, bit 0 first
    assert line == "xladder b g g v g v g r v g reference_ladder\n"
    with pytest.raises(SystemExit):
        characterise.instance(netlist, "xpad", "pad", {"vdd": "v", "vss": "g"})
    with pytest.raises(SystemExit):
        characterise.instance(netlist, "xmux", "mux8to2", {})


def test_zero_levels_of_each_mode():
    assert characterise.zero_level("long") == pytest.approx(0.15)
    assert characterise.zero_level("short") == pytest.approx(0.2)


# equaliser steps

CASES = pathlib.Path(__file__).parent / "cases" / "model_ctle"


def equaliser_outputs(gain, time_constant, swing, sign=1.0):
    """outp and outn of a first-order equaliser, 0.52 V common mode, to the deck's pad steps."""
    t = np.arange(0.0, characterise.CTLE_END, 0.25e-12)
    pad = np.full_like(t, -swing / 2)
    for edge, change in ((characterise.CTLE_RISE, swing), (characterise.CTLE_FALL, -swing)):
        after = t >= edge
        pad[after] += change * (1 - np.exp(-(t[after] - edge) / time_constant))
    difference = sign * gain * pad
    return t, 0.52 + difference / 2, 0.52 - difference / 2


def test_equaliser_steps_of_a_known_first_order_response():
    t, outp, outn = equaliser_outputs(0.8, 30e-12, 0.02)
    tau, rise, fall = characterise.ctle_steps(t, outp, outn, 0.02)
    assert tau[0] == 0.0 and np.allclose(np.diff(tau), characterise.STEP)
    expected = 0.8 * (1 - np.exp(-tau / 30e-12))
    assert rise == pytest.approx(expected, abs=2e-3)
    assert fall == pytest.approx(expected, abs=2e-3)
    # per volt of the step: a swing stated twice as large halves it
    _, half, _ = characterise.ctle_steps(t, outp, outn, 0.04)
    assert half[-1] == pytest.approx(0.4, abs=1e-3)


def test_equaliser_steps_fail_on_a_swapped_output_or_an_unsettled_step():
    t, outp, outn = equaliser_outputs(0.8, 30e-12, 0.02, sign=-1.0)
    with pytest.raises(SystemExit):
        characterise.ctle_steps(t, outp, outn, 0.02)
    t, outp, outn = equaliser_outputs(0.8, 300e-12, 0.02)
    with pytest.raises(SystemExit):
        characterise.ctle_steps(t, outp, outn, 0.02)


LEVELS = {"small": (-0.01, 0.01), "long": (-0.05, 0.035)}


@pytest.mark.parametrize("case", ["truncated", "garbled", "missing"])
def test_a_missing_or_garbled_equaliser_run_fails(case):
    with pytest.raises((SystemExit, ValueError, FileNotFoundError)):
        characterise.read_ctle(CASES / case, LEVELS)


def test_equaliser_levels_are_the_pads_own_against_vref():
    modes = {"long": {"responses": {"slicer": {"low": -0.15, "high": -0.065}}},
             "short": {"responses": {"slicer": {"low": -0.19, "high": -0.005}}}}
    levels = characterise.ctle_levels(modes)
    assert list(levels) == ["small", "long", "short"]
    assert levels["small"] == pytest.approx((-0.01, 0.01))
    assert levels["long"] == pytest.approx((-0.05, 0.035))
    assert levels["short"] == pytest.approx((-0.09, 0.095))
    modes["long"]["responses"]["slicer"]["high"] = -0.15
    with pytest.raises(SystemExit):
        characterise.ctle_levels(modes)
    with pytest.raises(ValueError):
        characterise.read_ctle(CASES / "truncated", {"long": (-0.05, 0.035), "small": (-0.01, 0.01)})
