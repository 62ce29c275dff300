import pathlib
import re

import numpy as np
import pytest

from benches import channel
from benches.channel import aggressor_levels, edge_phase, peak_code, slicer_errors
from decks import peaking
from decks.slice_netlist import UI, prbs7

ROOT = pathlib.Path(__file__).resolve().parents[1]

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


def full_deck(tmp_path, code=2, rx_res_spread=None):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")

    class Full(Corner):
        pass
    corner = Full()
    corner.header, corner.netlist = header, netlist
    corner.res_spread = corner.cap_spread = 1.0
    if rx_res_spread is not None:
        corner.rx_res_spread = rx_res_spread
        corner.folder = tmp_path
        netlist.write_text(".subckt decap a b\n.ends decap\n.subckt ctle a\nr1 a 0 {800*res_spread}\n.ends ctle\n")
    return channel.deck(corner, prbs7(0x7f, 64), 20 * PS, 30 * PS, 2e-9, False, code)


def test_deck_has_no_xspice_device_and_switches_the_termination_off(tmp_path):
    text = full_deck(tmp_path)
    elements = [line.split()[0].lower() for line in text.splitlines()
                if line.strip() and not line.startswith(("*", ".", "+")) and " " in line]
    assert not any(name.startswith("a") for name in elements)
    assert not re.search(r"^r\S* aggressor\d_rx", text, re.MULTILINE)
    # the receiving termination is placed with its mode input low, so it is switched off
    assert re.findall(r"^x\S* rx_pad (\S+) \S+ \S+ rx_termination$", text, re.MULTILINE) == ["vss_rx"]
    assert "channel_short" in text
    assert "xdriver mainp mainn postp postn vss_tx" in text


# equaliser between the pad and the slicers

def instances(text, cell):
    return [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == cell
            and line.startswith("x")]


@pytest.mark.parametrize("code, peak1, peak0", [(0, "vss_rx", "vss_rx"), (1, "vss_rx", "vdd_rx_data"),
                                                (2, "vdd_rx_data", "vss_rx"), (3, "vdd_rx_data", "vdd_rx_data")])
def test_ctle_takes_the_pad_and_vref_at_its_code(tmp_path, code, peak1, peak0):
    text = full_deck(tmp_path, code)
    assert instances(text, "ctle") == [["xctle", "rx_pad", "vref", peak1, peak0, "ibias_ctle", "outp", "outn",
                                        "vdd_rx_data", "vss_rx", "ctle"]]


def test_both_slicers_take_the_ctle_outputs_and_nothing_else_loads_the_pad(tmp_path):
    text = full_deck(tmp_path)
    slicers = {fields[0]: fields[1:4] for fields in instances(text, "strongarm")}
    assert slicers == {"xslicer_even": ["outp", "outn", "clk_even"], "xslicer_odd": ["outp", "outn", "clk_odd"]}
    on_pad = sorted(fields[-1] for fields in (line.split() for line in text.splitlines())
                    if fields and fields[0].startswith("x") and "rx_pad" in fields[1:])
    assert on_pad == ["channel_short", "ctle", "pad", "rx_termination"]


def test_ctle_bias_and_initial_conditions(tmp_path):
    text = full_deck(tmp_path)
    assert re.findall(r"^ibias_ctle vdd_rx_data ibias_ctle (\S+)$", text, re.MULTILINE) == ["2.5000e-05"]
    ic = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(outp)=0.4900" in ic and "v(outn)=0.4900" in ic
    assert "v(ibias_ctle)=0.4300" in ic
    assert "v(outp) v(outn)" in channel.SAVES


def test_ctle_bias_reads_the_receiving_die_spread(tmp_path):
    text = full_deck(tmp_path, rx_res_spread=1.25)
    assert re.findall(r"^ibias_ctle vdd_rx_data ibias_ctle (\S+)$", text, re.MULTILINE) == ["2.0000e-05"]


# peaking code

def test_code_defaults_to_the_short_mode_reset_value(monkeypatch):
    monkeypatch.setattr(peaking, "reset_code", lambda mode: {"short": 3, "long": 1}[mode])
    assert peak_code({}) == 3
    monkeypatch.setattr(peaking, "reset_code", lambda mode: {"short": 1, "long": 3}[mode])
    assert peak_code({}) == 1


def test_code_defaults_to_the_register_file():
    assert peak_code({"OTHER": "1"}) == peaking.reset_code("short")


@pytest.mark.parametrize("value", ["0", "1", "2", "3"])
def test_ctle_code_overrides_the_reset_value(monkeypatch, value):
    monkeypatch.setattr(peaking, "reset_code", lambda mode: 3 - int(value))
    assert peak_code({"CTLE_CODE": value}) == int(value)


@pytest.mark.parametrize("value", ["4", "-1", "2.0", "", " 1", "1 ", "x", "01", "\uff12"])
def test_a_bad_ctle_code_fails(value):
    with pytest.raises(SystemExit, match="CTLE_CODE"):
        peak_code({"CTLE_CODE": value})


def test_an_unreadable_reset_value_fails(monkeypatch):
    def garbled(mode):
        raise ValueError("cannot read PEAK_SHORT_RESET")
    monkeypatch.setattr(peaking, "reset_code", garbled)
    with pytest.raises(SystemExit, match="PEAK_SHORT_RESET"):
        peak_code({})


# receiver deck

def test_receiver_slicers_sit_behind_equalisers_at_the_short_reset_code():
    text = (ROOT / "benches/receiver.sp").read_text()
    ctles = {fields[0]: fields[1:] for fields in instances(text, "ctle")}
    slicers = {fields[0]: fields[1:3] for fields in instances(text, "strongarm")}
    assert len(slicers) == 5 and len(ctles) == 4
    code = peaking.reset_code("short")
    outputs = set()
    for name, (inp, vref, peak1, peak0, ibias, outp, outn, vdd, vss, _) in ctles.items():
        assert (peak1 == vdd) == bool(code & 2) and (peak0 == vdd) == bool(code & 1), name
        assert {peak1, peak0} <= {vdd, vss} and vss == "0"
        assert re.search("^" + re.escape(f"{ibias} {vdd} {ibias} {{25u/res_spread}}") + "$", text, re.MULTILINE), name
        outputs.add((outp, outn))
    assert ctles["xctle"][:2] == ["data", "vref"]
    assert slicers["xeven"] == slicers["xodd"] == ["outp", "outn"]
    assert all(tuple(pins) in outputs for pins in slicers.values())


# record of the code sweep

def write_point(folder, corner, code, eye, pad, printed_code=None, verdict="met", netlist="schematic", cpu=300.0,
                cells=".subckt ctle in vref peak1 peak0 ibias outp outn vdd vss\n.ends ctle\n"):
    run = folder / f"{corner}_code{code}"
    logs = run / "spec/channel" / f"{corner}_wire_1.0"
    logs.mkdir(parents=True)
    (logs / "cells.spice").write_text(cells)
    printed = code if printed_code is None else printed_code
    (logs / "command.log").write_text(f"peak_code = {printed}\nslicer_errors = 0\nbits = 260\n"
                                      f"eye_pad_mv = {pad}\neye_height_mv = {eye}\n")
    (folder / f"{corner}_code{code}.log").write_text(
        f"channel {corner}: eye_height_mv={eye}\nrow eye_short, {verdict} on the {netlist}: {eye} mV (at least 80)\n")
    (folder / f"{corner}_code{code}.time").write_text(f"Command exited with non-zero status 1\n{cpu - 1:.2f} 1.00\n")


def sweep(tmp_path, corners=("ss", "tt")):
    for index, corner in enumerate(corners):
        for code in range(4):
            write_point(tmp_path, corner, code, 70.0 + 5 * code + index, 60.0 + index)
    return tmp_path


def table(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("| ") and line[2].isdigit()]


def test_record_lists_every_code_at_every_corner(tmp_path):
    text, failed = channel.sweep_record(sweep(tmp_path), ["ss", "tt"], "abc1234", "2026-12-22", 2)
    assert failed == []
    rows = table(text)
    assert [row[:2] for row in rows] == [[str(code), corner] for code in range(4) for corner in ("ss", "tt")]
    assert rows[5] == ["2", "tt", "81.00", "61.00", "0", "met", "300"]
    assert rows[0] == ["0", "ss", "70.00", "60.00", "0", "met", "300"]
    assert "2400 s" in text
    assert re.search(r"every run on the cells' netlist [0-9a-f]{12} ", text)
    assert "reset peaking code (PEAK_SHORT_RESET) was 2 " in text
    assert "commit abc1234" in text and "2026-12-22" in text and "schematic" in text
    assert "--corner CORNER --at wire=1" in text and "ss, tt" in text


def test_record_fails_a_run_that_ran_another_code(tmp_path):
    folder = sweep(tmp_path, ["ss"])
    (folder / "ss_code1").rename(folder / "spare")
    write_point(folder, "ss", 1, 90.0, 60.0, printed_code=2)
    text, failed = channel.sweep_record(folder, ["ss"], "abc1234", "2026-12-22", 2)
    assert len(failed) == 1 and "ss_code1" in failed[0] and "code 2" in failed[0]
    assert table(text)[1] == ["1", "ss", "-", "-", "-", "failed", "-"]


def test_record_fails_every_run_when_the_cells_changed_during_the_sweep(tmp_path):
    folder = sweep(tmp_path, ["ss", "tt"])
    (folder / "tt_code3").rename(folder / "spare")
    write_point(folder, "tt", 3, 90.0, 60.0, cells="* another ctle\n")
    text, failed = channel.sweep_record(folder, ["ss", "tt"], "abc1234", "2026-12-22", 2)
    assert len(failed) == 8 and all("one of 2" in entry for entry in failed)
    assert len(re.findall(r"\b[0-9a-f]{12}\b", text.split("|")[0])) == 2
    assert "the runs on 2 netlists of the cells" in text


@pytest.mark.parametrize("damage", ["command", "figure", "verdict", "extracted", "time", "twice", "cells"])
def test_record_fails_a_missing_or_garbled_log(tmp_path, damage):
    folder = sweep(tmp_path, ["tt"])
    command = folder / "tt_code3/spec/channel/tt_wire_1.0/command.log"
    if damage == "command":
        command.unlink()
    elif damage == "figure":
        command.write_text(command.read_text().replace("eye_pad_mv = 60.0", "eye_pad_mv = nan mV"))
    elif damage == "verdict":
        (folder / "tt_code3.log").write_text("ngspice failed\n")
    elif damage == "extracted":
        write_log = (folder / "tt_code3.log")
        write_log.write_text(write_log.read_text().replace("on the schematic", "on the layout"))
    elif damage == "time":
        (folder / "tt_code3.time").write_text("")
    elif damage == "cells":
        (command.parent / "cells.spice").unlink()
    else:
        command.write_text(command.read_text() + "eye_height_mv = 90\n")
    text, failed = channel.sweep_record(folder, ["tt"], "abc1234", "2026-12-22", 2)
    assert len(failed) == 1 and failed[0].startswith("tt_code3")
    assert table(text)[3][5] == "failed"
    assert table(text)[2][5] == "met"


def test_record_command_writes_the_record_and_exits_non_zero_on_a_failure(tmp_path):
    folder = sweep(tmp_path / "runs", ["ff"])
    target = tmp_path / "ctle_codes.txt"
    assert channel.record_main(["record", str(folder), str(target), "abc1234", "ff"]) == 0
    assert len(table(target.read_text())) == 4
    assert channel.record_main(["record", str(folder), str(target), "abc1234", "ff", "ss"]) == 1
    assert sum(row[5] == "failed" for row in table(target.read_text())) == 4
    with pytest.raises(SystemExit, match="usage"):
        channel.record_main(["record", str(folder), str(target), "abc1234"])
