import os
import pathlib
import re

import numpy as np
import pytest

import benches.lane as lane
from benches import opposite_spreads
from decks import clock_path, slice_netlist
from decks.slice_netlist import BIAS, UI, bias_sources, includes, prbs7, split_netlist
from model import characterise, clock_timing, ladder
from model import slicer as slicer_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANE_CELLS = ["mux8to2", "cml_mux", "cml_driver", "pad", "rx_termination", "reference_ladder", "clock_receiver",
              "clock_spine", "deskew_line", "strongarm", "demux2to8", "decap"]


def cells_text(cells=LANE_CELLS):
    return "* The cells of bench lane\n" + "".join(f"* {cell}\n" + (ROOT / f"spice/{cell}.sp").read_text()
                                                  for cell in cells)


def simulated_cells():
    """The cells as signoff hands them to ngspice, each transistor an instance of the kit's OSDI model."""
    return re.sub(r"(?m)^[mM]", "NM", cells_text())


def make_corner(folder, receiving=None, sending=1.15, header=".param res_spread=1.15\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text())
    (folder / "header.spice").write_text(header)
    fields = {"name": "ss", "vdd": 0.665, "rx_vdd": 0.655, "res_spread": sending, "cap_spread": 1.15,
              "rx_rail_offset": -0.01, "wire": 1.0, "header": folder / "header.spice",
              "netlist": folder / "cells.spice", "folder": folder}
    if receiving is not None:
        fields["rx_res_spread"] = receiving
    return type("Corner", (), fields)()


class Captured(Exception):
    pass


def every_deck(corner, monkeypatch):
    """The text of every deck that the lane bench and the model's characterisation write."""
    def capture(folder, name, text, marker, cpu=None):
        raise Captured(text)

    monkeypatch.setattr(slicer_model, "run_spice", capture)
    masters = corner.folder / "masters.spice"
    decks = {
        "lane": lane.lane_deck(corner, 22, 18, 1e-11, [1e-9, 1.5e-9, 2e-9], [[0, 1] * 4, [1, 0] * 4, [1, 1] * 4]),
        "bias": characterise.bias_deck(corner),
        "energy": characterise.energy_deck(corner, 0.3),
        "clock": characterise.clock_deck(corner, 0.3),
        "clock_path": clock_timing.clock_path_deck(corner),
        "deskew_table": clock_timing.deskew_table_deck(corner, clock_timing.Replay("0.3", 1e-9)),
        "settle": clock_path.settle_deck(corner, 5e-9, "snapshot.raw"),
        "ladder": ladder.deck(corner),
        "slicer_ramp": slicer_model.ramp_deck(corner, masters, [("strongarm", [(0, 0.0), (1e-9, 0.01)])], 1e-9,
                                              {"vref": 0.555}),
        "slicer_step": slicer_model.step_deck(corner, masters, [[(0, 0.0), (1e-9, 0.01)]], 1e-9),
    }
    for mode in characterise.MODES:
        decks[f"step_{mode}"] = characterise.step_deck(corner, mode, 0.3)
        decks[f"passive_{mode}"] = characterise.passive_deck(corner, mode)
    with pytest.raises(Captured) as captured:
        slicer_model.ladder_operating_point(corner, corner.folder)
    decks["slicer_ladder"] = str(captured.value)
    return decks


def subcircuit(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}\b", text)
    assert match, f"no {name}"
    return match.group(0)


# equal spreads

def test_equal_spreads_write_the_decks_of_a_corner_without_a_receiving_spread(tmp_path, monkeypatch):
    alike = every_deck(make_corner(tmp_path, receiving=1.15), monkeypatch)
    plain = every_deck(make_corner(tmp_path), monkeypatch)
    assert alike.keys() == plain.keys() and len(alike) == 15
    for name in alike:
        assert alike[name] == plain[name], name
        assert "rx_res_spread" not in alike[name] and " decap_rx " not in alike[name], name
    assert not (tmp_path / slice_netlist.SPLIT_NETLIST).exists()
    assert f".include {tmp_path / 'cells.spice'}\n" in alike["lane"]
    assert f"ibias_ladder vdd_rx_data ibias_ladder {BIAS['reference_ladder'] / 1.15:.4e}\n" in alike["lane"]


def test_corner_reads_the_receiving_spread_or_takes_the_sending_one(monkeypatch, tmp_path):
    settings = {"CORNER": "ss", "VDD": "0.665", "RES_SPREAD": "1.15", "CAP_SPREAD": "1.15",
                "RX_RAIL_OFFSET": "-0.01", "WIRE": "1", "HEADER": "h", "NETLIST": "n", "DIR": str(tmp_path)}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("SIGNOFF_RX_RES_SPREAD", raising=False)
    corner = slice_netlist.Corner()
    assert corner.rx_res_spread == 1.15 and not slice_netlist.spread_apart(corner)
    monkeypatch.setenv("SIGNOFF_RX_RES_SPREAD", "0.85")
    corner = slice_netlist.Corner()
    assert (corner.res_spread, corner.rx_res_spread) == (1.15, 0.85)
    assert slice_netlist.spread_apart(corner)


# the rewrite

def test_receiving_cells_read_the_receiving_spread_and_sending_cells_do_not():
    text = split_netlist(cells_text())
    for name in ("reference_ladder", "rx_termination", "clock_receiver", "deskew_line_input",
                 "clock_spine_section", "clock_spine_feed", "decap_rx"):
        block = subcircuit(text, name)
        assert "rx_res_spread" in block, name
        assert not re.search(r"(?<!rx_)res_spread", block), name
    for name in ("cml_driver", "cml_mux_select", "decap"):
        block = subcircuit(text, name)
        assert re.search(r"(?<!rx_)res_spread", block) and "rx_res_spread" not in block, name
    assert subcircuit(text, "reference_ladder").count("rx_res_spread") == 40
    # nothing else moves
    original = cells_text()
    body = text.split("* decap on the receiving die")[0].split("\n", 1)[1]
    assert body.replace("rx_res_spread", "res_spread") == original


def test_the_receiving_decap_is_its_own_subcircuit():
    block = subcircuit(split_netlist(cells_text()), "decap_rx")
    assert block.splitlines()[0] == ".subckt decap_rx vdd vss share=1"
    assert "rseries vdd plate {0.08*rx_res_spread/share}" in block


def unit(name, body):
    return f".subckt {name} a b\n{body}\n.ends {name}\n"


BASE = unit("decap", "r1 a b {1*res_spread}") + unit("strongarm", "m1 a b c d nmos")


@pytest.mark.parametrize("text, words", [
    (unit("strongarm", "r1 a b 1"), "no decap"),
    (unit("decap", "r1 a b {1*res_spread}") + unit("cml_driver", "r1 a b {res_spread}"), "none of the receiving"),
    (BASE + unit("mystery", "r1 a b {res_spread}"), "neither die"),
    (BASE + unit("pad", "r1 a b {res_spread}"), "both dies place it"),
    (BASE + unit("shared", "r1 a b {res_spread}") + unit("rx_termination", "x1 a b shared")
     + unit("cml_mux", "x1 a b shared"), "both dies"),
    (BASE + ".subckt rx_termination a b\nr1 a b {res_spread}\n", "no .ends"),
])
def test_a_netlist_the_rewrite_cannot_place_fails(text, words):
    with pytest.raises(SystemExit, match=words):
        split_netlist(text)


def test_a_missing_netlist_fails_with_the_spreads_apart(tmp_path):
    corner = make_corner(tmp_path, receiving=0.85)
    corner.netlist.unlink()
    with pytest.raises(SystemExit, match="missing"):
        includes(corner)
    with pytest.raises((SystemExit, OSError)):
        ladder.deck(corner)


def test_the_spread_comes_from_the_header_or_the_deck(tmp_path):
    own = includes(make_corner(tmp_path / "own", receiving=0.85))
    assert ".param rx_res_spread=0.85\n" in own
    assert own.index("header.spice") < own.index("rx_res_spread") < own.index(slice_netlist.SPLIT_NETLIST)
    header = ".param res_spread=1.15\n.param rx_res_spread=0.85\n"
    told = includes(make_corner(tmp_path / "told", receiving=0.85, header=header))
    assert "rx_res_spread" not in told
    with pytest.raises(SystemExit, match="not 0.75"):
        includes(make_corner(tmp_path / "other", receiving=0.75, header=header))


def test_split_decks_place_the_receiving_die_on_its_spread(tmp_path, monkeypatch):
    decks = every_deck(make_corner(tmp_path, receiving=0.85), monkeypatch)
    copy = tmp_path / slice_netlist.SPLIT_NETLIST
    for name, text in decks.items():
        if name.startswith("passive"):
            continue
        assert f".include {copy}\n" in text and f"{tmp_path / 'cells.spice'}\n" not in text, name
    for name in ("lane", "step_long", "step_short", "energy", "clock", "clock_path", "settle"):
        assert "xdecap_rx vdd_rx vss_rx decap_rx " in decks[name] and "xdecap_tx vdd_tx vss_tx decap " in decks[name]
    assert decks["lane"].count("vdd_rx {50*rx_res_spread}\n") == 2
    assert decks["step_long"].count("vdd_rx {50*rx_res_spread}\n") == 2
    assert re.findall(r"^r\S+_far \S+ 0 (\S+)$", decks["passive_long"], re.MULTILINE) == ["42.5"] * 9
    assert re.findall(r"^rv_v \S+ \S+ (\S+)$", decks["passive_long"], re.MULTILINE) == ["57.5"]
    for name in ("ladder", "slicer_ladder", "slicer_ramp"):
        assert f"ibias_ladder {BIAS['reference_ladder'] / 0.85:.4e}\n" in decks[name], name


@pytest.mark.parametrize("sending, receiving", [(1.15, 0.85), (0.85, 1.15)])
def test_bias_currents_follow_their_own_die(sending, receiving):
    corner = type("Corner", (), {"res_spread": sending, "rx_res_spread": receiving})()
    text = bias_sources(corner, [("a", "cml_mux", "r"), ("b", "cml_driver", "r"), ("c", "clock_receiver", "r"),
                                 ("d", "reference_ladder", "r")])
    values = dict(re.findall(r"^ibias_(\w) \S+ \S+ (\S+)$", text, re.MULTILINE))
    assert float(values["a"]) == pytest.approx(30e-6 / sending, rel=1e-4)
    assert float(values["b"]) == pytest.approx(100e-6 / sending, rel=1e-4)
    assert float(values["c"]) == pytest.approx(100e-6 / receiving, rel=1e-4)
    assert float(values["d"]) == pytest.approx(20e-6 / receiving, rel=1e-4)
    with pytest.raises(SystemExit):
        bias_sources(corner, [("e", "pad", "r")])


def test_the_receiving_ladder_runs_on_the_receiving_spread(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice/7nm_SS.pm"
    header = f".include {models}\n.temp 105\n.param vdd=0.665\n.param cap_spread=1.15\n.param wire=1\n"
    taps = {}
    # the header's res_spread differs between the two, so equal taps show that the ladder does not read it
    for name, sending, receiving in (("split", 1.15, 0.85), ("low", 0.85, 0.85)):
        corner = make_corner(tmp_path / name, receiving=receiving, sending=sending,
                             header=header + f".param res_spread={sending}\n")
        corner.netlist.write_text(simulated_cells())
        taps[name] = ladder.characterise_ladder(corner, tmp_path / name / "ladder")
    assert taps["split"] == pytest.approx(taps["low"], abs=1e-6)
    assert taps["split"][20] == pytest.approx(0.1, abs=0.01)


# the record

def test_values_are_read_once_each_and_must_be_numbers():
    assert opposite_spreads.read_values("errors = 0\nnoise\nbits = 280\n") == {"errors": 0.0, "bits": 280.0}
    with pytest.raises(ValueError, match="twice"):
        opposite_spreads.read_values("errors = 0\nerrors = 1\n")
    with pytest.raises(ValueError, match="reads"):
        opposite_spreads.read_values("eye_height_mv = nan-ish\n")


def verdict_lines(errors="met", bits="met", eye="met"):
    where = "at ss res_spread=1.15 rx_res_spread=0.85 wire=1.0"
    return (f"row prbs_typical, met on the schematic: 0 bits (at most 0) {where}\n"
            f"row prbs, {errors} on the schematic: 0 bits (at most 0) {where}\n"
            f"row prbs_bits, {bits} on the schematic: 272 bits (at least 254) {where}\n"
            f"row eye_long, {eye} on the schematic: 31.5 mV (at least 40) {where}\n")


def test_points_take_signoffs_own_verdicts():
    assert opposite_spreads.verdicts(verdict_lines()) == []
    assert opposite_spreads.verdicts(verdict_lines(errors="missed")) == [
        "row prbs missed: 0 bits (at most 0) at ss res_spread=1.15 rx_res_spread=0.85 wire=1.0"]
    missing = verdict_lines().replace("row eye_long,", "row other,")
    assert opposite_spreads.verdicts(missing) == ["row eye_long: no verdict printed"]
    assert opposite_spreads.verdicts("") == [f"row {name}: no verdict printed" for name in opposite_spreads.ROWS]


def write_point(folder, point, log, taps=True, verdicts=verdict_lines()):
    run = folder / point.run / "spec/lane" / f"{point.corner}_res_spread_{point.sending}_wire_1.0"
    run.mkdir(parents=True)
    (folder / f"{point.run}.log").write_text(verdicts)
    (run / "command.log").write_text(log)
    if taps:
        (run / "ladder").mkdir()
        (run / "ladder/ladder.log").write_text("".join(f"tap {code} = {0.005 * code:.4f}\n" for code in range(41)))


def test_the_record_lists_every_failing_point(tmp_path, monkeypatch):
    monkeypatch.setattr(opposite_spreads, "lane_centre", lambda run: (80.72, 8.57, 88.61))
    points = [opposite_spreads.Point.parse(text) for text in ("ss:1.15:0.85", "ss:0.85:1.15", "ff:1.15:0.85",
                                                                   "ff:0.85:1.15")]
    figures = "deskew_code = 28\ntrim_code = 17\ndeskew_codes_spread = 1\nerrors = {}\nbits = 272\neye_height_mv = {}\n"
    write_point(tmp_path, points[0], figures.format(0, 49.26))
    write_point(tmp_path, points[1], figures.format(3, 31.5), verdicts=verdict_lines(errors="missed", eye="missed"))
    write_point(tmp_path, points[2], "lane: the logic ended training failed with status 4\n", taps=False,
                verdicts="row prbs, not measured on the schematic: 1 of 1 runs gave no value\n")
    text, failed = opposite_spreads.record(tmp_path, points, "2026-12-22")
    rows = [line for line in text.splitlines() if line.startswith("| ss") or line.startswith("| ff")]
    assert rows[0] == "| ss | 1.15 | 0.85 | 0 | 272 | 49.26 | 28 | 1 | 17 | 85.0 | 80.7 | 8.6 | 88.6 | pass |"
    assert rows[1].endswith("| 31.5 | 28 | 1 | 17 | 85.0 | 80.7 | 8.6 | 88.6 | fail |")
    assert rows[2].endswith("| - | - | - | - | fail |") and rows[3].endswith("| - | - | - | - | fail |")
    assert len(failed) == 3
    assert failed[0].startswith("ss_tx0.85_rx1.15: row prbs missed") and "row eye_long missed: 31.5 mV" in failed[0]
    assert "training failed with status 4" in failed[1] and "row prbs not measured: 1 of 1 runs gave no value" in failed[1]
    assert "row eye_long: no verdict printed" in failed[1]
    assert failed[2].startswith("ff_tx0.85_rx1.15: no lane figures")
    assert "make sweep-opposite-spreads on 2026-12-22" in text and "prove no low error rate" in text
    assert text.count("\n- ") == 3


def test_a_point_whose_centre_cannot_be_measured_fails(tmp_path):
    point = opposite_spreads.Point.parse("ss:1.15:0.85")
    write_point(tmp_path, point, "deskew_code = 28\ntrim_code = 17\nerrors = 0\nbits = 272\neye_height_mv = 49\n")
    values, centre, failures = opposite_spreads.outcome(tmp_path, point)
    assert values["errors"] == 0 and centre == ()
    assert len(failures) == 1 and failures[0].startswith("eye centre or tap not measured")


def nrz(bits, one, zero, edge=15e-12, step=1e-12):
    t = np.arange(0.0, len(bits) * UI, step)
    levels = np.where(np.asarray(bits) == 1, one, zero).astype(float)
    edges = np.arange(len(bits)) * UI
    v = np.interp(t, np.ravel(np.column_stack((edges + edge / 2, edges + UI - edge / 2))), np.repeat(levels, 2))
    return t, v


@pytest.mark.parametrize("one, zero, reference, centre, above", [
    (0.050, 0.130, 0.095, 90.0, 5.0),
    (0.040, 0.100, 0.060, 70.0, -10.0),
])
def test_eye_centre_of_a_known_eye(one, zero, reference, centre, above):
    rail = 0.655
    bits = prbs7(0x35, 180)
    t, below = nrz(bits, one, zero)
    pad = rail - below
    figures = opposite_spreads.eye_centre(t, pad, np.full(t.shape, rail - reference), np.full(t.shape, rail),
                                          bits + prbs7(0x5a, 20))
    assert figures == pytest.approx((centre, above, 1e3 * reference), abs=0.3)


def test_eye_levels_need_ones_and_zeros():
    t, v = nrz([1] * 40, 0.6, 0.5)
    with pytest.raises(ValueError):
        opposite_spreads.eye_levels(t, v, [1] * 40, 0.0, UI / 2)
    low, high = opposite_spreads.eye_levels(*nrz([1, 0] * 20, 0.6, 0.5), [1, 0] * 20, 0.0, UI / 2)
    assert (low, high) == pytest.approx((0.6, 0.5))


def test_a_point_needs_three_fields_and_positive_spreads():
    assert opposite_spreads.Point.parse("ff:0.85:1.15").run == "ff_tx0.85_rx1.15"
    for text in ("ss:1.15", "ss:1.15:0.85:1", "ss:0:1.15", "ss:a:1.15"):
        with pytest.raises(ValueError):
            opposite_spreads.Point.parse(text)
