import re

import numpy as np
import pytest

from benches import channel
from benches.channel import aggressor_levels, edge_phase, slicer_errors
from decks.slice_netlist import UI, prbs7

PS = 1e-12


def nrz(bits, phase, high=0.7, low=0.5, edge=10 * PS):
    """Pad waveform with its transitions centred at phase + k*UI."""
    times = [0.0]
    values = [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = phase + k * UI
            times += [centre - edge / 2, centre + edge / 2]
            values += [high if bits[k - 1] else low, high if bits[k] else low]
    times.append(len(bits) * UI + phase)
    values.append(values[-1])
    return np.array(times), np.array(values)


# launch and arrival phase

@pytest.mark.parametrize("phase", [8 * PS, 23.5 * PS, 47 * PS])
def test_edge_phase_gives_the_transition_phase(phase):
    t, v = nrz(prbs7(0x7f, 120), phase)
    assert edge_phase(t, v, 0.5e-9) == pytest.approx(phase, abs=0.2 * PS)


def test_edge_phase_wraps_at_the_ui():
    bits = prbs7(0x35, 120)
    t, v = nrz(bits, 61.5 * PS)
    wrapped = edge_phase(t, v, 0.5e-9)
    assert min(abs(wrapped - 61.5 * PS), abs(wrapped + UI - 61.5 * PS)) < 0.2 * PS


def test_a_silent_pad_fails():
    t = np.linspace(0, 3e-9, 300)
    with pytest.raises(SystemExit, match="toggle"):
        edge_phase(t, 0.6 + 1e-3 * np.sin(2 * np.pi * t / 1e-9) * (t < 0.2e-9), 1e-9)


# slicer decisions

def held_output(bits, edges, rail=0.7, delay=40 * PS):
    """Slicer output that takes each decision delay after its clock edge and holds it."""
    times = [0.0]
    values = [0.0]
    for edge, bit in zip(edges, bits):
        times += [edge + delay - 1 * PS, edge + delay + 1 * PS]
        values += [values[-1], rail * bit]
    times.append(edges[-1] + 2 * UI + 10 * PS)
    values.append(values[-1])
    return np.array(times), np.array(values)


def test_decisions_against_their_bits():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    edges = 1e-9 + np.arange(bits.size) * 2 * UI
    t, q = held_output(bits, edges)
    assert slicer_errors(t, q, 0.7, edges, bits == 1) == 0
    assert slicer_errors(t, q, 0.7, edges, bits == 0) == bits.size
    flipped = bits.copy()
    flipped[3] = 0
    assert slicer_errors(t, q, 0.7, edges, flipped == 1) == 1


def test_a_decision_later_than_the_read_counts_as_the_previous_one():
    bits = np.array([1, 0, 1, 0])
    edges = 1e-9 + np.arange(bits.size) * 2 * UI
    t, q = held_output(bits, edges, delay=channel.READ_AFTER + 5 * PS)
    assert slicer_errors(t, q, 0.7, edges, bits == 1) == bits.size


# stimulus

def test_aggressor_levels_are_the_short_mode_pad_levels():
    assert aggressor_levels([1, 0, 0, 1], 0.7) == pytest.approx([0.7, 0.5, 0.5, 0.7])
    assert aggressor_levels([0], 0.665) == pytest.approx([0.465])


class Corner:
    name = "tt"
    vdd = 0.7
    rx_vdd = 0.69


def source_levels(text, line):
    match = re.search(rf"^vd{line} \S+ \S+ pwl\(([^)]*)\)", text, re.MULTILINE)
    numbers = [float(value) for value in match.group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_data_sources_put_d0_first_and_change_after_clk2_rises():
    bits = prbs7(0x7f, 8 * 12)
    text = channel.data_sources(Corner(), bits)
    for line in range(8):
        t, v = source_levels(text, line)
        for word in range(12):
            # the middle of each clk2 cycle, where mux8to2 samples
            middle = word * 8 * UI + 4 * UI
            assert np.interp(middle, t, v) == pytest.approx(0.7 * bits[8 * word + line])
        changes = t[1:][np.diff(v) != 0]
        assert np.all(np.isclose(np.mod(changes, 8 * UI), 40 * PS, atol=0.01 * PS))
    assert "rd0 d0_src d0 1000" in text


def test_deck_has_no_xspice_device_and_switches_the_termination_off(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")

    class Full(Corner):
        pass
    corner = Full()
    corner.header, corner.netlist = header, netlist
    corner.res_spread = corner.cap_spread = 1.0
    text = channel.deck(corner, prbs7(0x7f, 64), 20 * PS, 30 * PS, 2e-9, False)
    elements = [line.split()[0].lower() for line in text.splitlines()
                if line.strip() and not line.startswith(("*", ".", "+")) and " " in line]
    assert not any(name.startswith("a") for name in elements)
    assert not re.search(r"^r\S* aggressor\d_rx", text, re.MULTILINE)
    # the receiving termination is placed with its mode input low, so it is switched off
    assert re.findall(r"^x\S* rx_pad (\S+) \S+ \S+ rx_termination$", text, re.MULTILINE) == ["vss_rx"]
    assert "channel_short" in text
    assert "xdriver mainp mainn postp postn vss_tx" in text
