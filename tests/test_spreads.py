import os
import pathlib
import re

import numpy as np
import pytest

import benches.lane as lane
from benches import channel, deskew, opposite_spreads
from benches import ctle as ctle_bench
from decks import clock_path, slice_netlist
from decks.slice_netlist import BIAS, UI, bias_sources, includes, prbs7, split_netlist
from model import characterise, clock_timing, ladder
from model import slicer as slicer_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANE_CELLS = ["mux8to2", "cml_mux", "cml_driver", "pad", "rx_termination", "reference_ladder", "clock_receiver",
              "clock_spine", "deskew_line", "strongarm", "demux2to8", "decap", "ctle"]
CODE = 2
CTLE_START = {"ibias": 0.43, "outp": 0.5, "outn": 0.5, "source_p": 0.23}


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
    """The text of every deck that the lane, deskew, channel, ctle and slicer benches and the model's
    characterisation write."""
    def capture(folder, name, text, marker, cpu=None):
        raise Captured(text)

    monkeypatch.setattr(slicer_model, "run_spice", capture)
    masters = corner.folder / "masters.spice"
    changes = [0.0] + [deskew.FIRST_CHANGE + (code - 1) * deskew.CODE_WINDOW for code in range(1, 64)]
    decks = {
        "lane": lane.lane_deck(corner, 22, 18, 1e-11, [1e-9, 1.5e-9, 2e-9], [[0, 1] * 4, [1, 0] * 4, [1, 1] * 4],
                               CODE),
        "deskew": deskew.deck(corner, changes, changes[-1] + deskew.CODE_WINDOW + deskew.TAIL, CODE),
        "channel": channel.deck(corner, prbs7(0x7f, 64), 1e-11, 2e-11, 5e-9, False, CODE),
        "bias": characterise.bias_deck(corner),
        "energy": characterise.energy_deck(corner, 0.3, CODE),
        "ctle_model": characterise.ctle_deck(corner, {"small": (-0.01, 0.01), "long": (-0.06, 0.05)}),
        "ctle_codes": ctle_bench.codes_deck(corner),
        "ctle_seeds": ctle_bench.seeds_deck(corner, masters),
        "slicer_ctle": slicer_model.ctle_op_deck(corner, masters, ["ctle", "ctle_seed1"], 0.555),
        "slicer_chain": slicer_model.chain_deck(corner, masters, [(("ctle_seed1", "strongarm_seed1"),
                                                                   [(0, 0.0), (1e-9, 0.01)])], 1e-9,
                                                {"vref": 0.555}, CTLE_START, CODE),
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
        decks[f"step_{mode}"] = characterise.step_deck(corner, mode, 0.3, CODE)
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
    assert alike.keys() == plain.keys() and len(alike) == 22
    for name in alike:
        assert alike[name] == plain[name], name
        assert "rx_res_spread" not in alike[name] and " decap_rx " not in alike[name], name
    assert not (tmp_path / slice_netlist.SPLIT_NETLIST).exists()
    assert f".include {tmp_path / 'cells.spice'}\n" in alike["lane"]
    assert f"ibias_ladder vdd_rx_data ibias_ladder {BIAS['reference_ladder'] / 1.15:.4e}\n" in alike["lane"]
    assert f"ibias_ctle vdd_rx_data ibias_ctle {BIAS['ctle'] / 1.15:.4e}\n" in alike["lane"]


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
                 "clock_spine_section", "clock_spine_feed", "decap_rx", "ctle"):
        block = subcircuit(text, name)
        assert "rx_res_spread" in block, name
        assert not re.search(r"(?<!rx_)res_spread", block), name
    for name in ("cml_driver", "cml_mux_select", "decap"):
        block = subcircuit(text, name)
        assert re.search(r"(?<!rx_)res_spread", block) and "rx_res_spread" not in block, name
    assert subcircuit(text, "reference_ladder").count("rx_res_spread") == 40
    assert subcircuit(text, "ctle").count("rx_res_spread") == 6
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


def ctle_instances(text):
    """Fields of every ctle instance line (its ten nodes and its subcircuit)."""
    return [fields for fields in map(str.split, text.splitlines())
            if fields[:1] and fields[0].lower().startswith(("xctle", "xcode", "xseed")) and len(fields) == 11]


def ctle_biases(text):
    """Node and current of every bias source in a deck that feeds a ctle instance's ibias."""
    fed = {fields[5] for fields in ctle_instances(text)}
    return {node: float(value) for node, value in re.findall(r"^ibias_\S+ \S+ (\S+) (\S+)$", text, re.MULTILINE)
            if node in fed}


@pytest.mark.parametrize("sending, receiving", [(1.15, 0.85), (0.85, 1.15)])
def test_every_ctle_reads_the_receiving_spread(tmp_path, monkeypatch, sending, receiving):
    decks = every_deck(make_corner(tmp_path, receiving=receiving, sending=sending), monkeypatch)
    split = (tmp_path / slice_netlist.SPLIT_NETLIST).read_text()
    assert "rx_res_spread" in subcircuit(split, "ctle") and not re.search(r"(?<!rx_)res_spread",
                                                                          subcircuit(split, "ctle"))
    expected = {"lane": 1, "deskew": 1, "channel": 1, "step_long": 1, "step_short": 1, "energy": 1,
                "ctle_model": 8, "ctle_codes": 4, "ctle_seeds": 32, "slicer_ctle": 6, "slicer_chain": 1}
    for name, count in expected.items():
        text = decks[name]
        assert len(ctle_instances(text)) == count, name
        biases = ctle_biases(text)
        assert len(biases) == count, name
        for node, value in biases.items():
            assert float(value) == pytest.approx(BIAS["ctle"] / receiving, rel=1e-4), (name, node)
            assert float(value) != pytest.approx(BIAS["ctle"] / sending, rel=1e-3), (name, node)
    for name in expected.keys() - {"ctle_seeds", "slicer_chain", "slicer_ctle"}:
        assert all(fields[-1] == "ctle" for fields in ctle_instances(decks[name])), name
    # pad on in, the ladder on vref, and code 2 on the data lane's receiving rails
    for name, pad in (("lane", "rx_pad"), ("deskew", "data"), ("channel", "rx_pad")):
        assert ctle_instances(decks[name])[0][1:3] == [pad, "vref"], name
        assert ctle_instances(decks[name])[0][3:5] == ["vdd_rx_data", "vss_rx"], name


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
    monkeypatch.setattr(opposite_spreads, "lane_centre", lambda run: (80.72, 8.57, -3.21, 88.61))
    points = [opposite_spreads.Point.parse(text) for text in ("ss:1.15:0.85", "ss:0.85:1.15", "ff:1.15:0.85",
                                                                   "ff:0.85:1.15")]
    figures = ("peak_code = 0\ndeskew_code = 28\ntrim_code = 17\ndeskew_codes_spread = 1\nerrors = {}\nbits = 272\n"
               "eye_height_mv = {}\neye_pad_mv = {}\n")
    write_point(tmp_path, points[0], figures.format(0, 49.26, 35.1))
    write_point(tmp_path, points[1], figures.format(3, 31.5, 30.2),
                verdicts=verdict_lines(errors="missed", eye="missed"))
    write_point(tmp_path, points[2], "lane: the logic ended training failed with status 4\n", taps=False,
                verdicts="row prbs, not measured on the schematic: 1 of 1 runs gave no value\n")
    text, failed = opposite_spreads.record(tmp_path, points, "2026-12-22")
    rows = [line for line in text.splitlines() if line.startswith("| ss") or line.startswith("| ff")]
    assert rows[0] == ("| ss | 1.15 | 0.85 | 0 | 0 | 272 | 49.26 | 35.1 | 28 | 1 | 17 | 85.0 | 80.7 | 8.6 | -3.2 "
                       "| 88.6 | pass |")
    assert rows[1].endswith("| 3 | 272 | 31.5 | 30.2 | 28 | 1 | 17 | 85.0 | 80.7 | 8.6 | -3.2 | 88.6 | fail |")
    assert rows[2].endswith("| - | - | - | - | - | fail |") and rows[3].endswith("| - | - | - | - | - | fail |")
    header = next(line for line in text.splitlines() if line.startswith("| corner"))
    assert header.count("|") - 1 == len(rows[0].split("|")) - 2 == 17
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


def nrz(bits, one, zero, edge=15e-12, step=1e-12, delay=0.0):
    t = np.arange(0.0, len(bits) * UI, step)
    levels = np.where(np.asarray(bits) == 1, one, zero).astype(float)
    edges = np.arange(len(bits)) * UI + delay
    v = np.interp(t, np.ravel(np.column_stack((edges + edge / 2, edges + UI - edge / 2))), np.repeat(levels, 2))
    return t, v


# the slicer input lags the pad by the equaliser's delay
@pytest.mark.parametrize("one, zero, reference, centre, above, high, low, middle", [
    (0.050, 0.130, 0.095, 90.0, 5.0, 0.080, -0.060, 10.0),
    (0.040, 0.100, 0.060, 70.0, -10.0, 0.050, -0.090, -20.0),
])
def test_eye_centre_of_a_known_eye(one, zero, reference, centre, above, high, low, middle):
    rail = 0.655
    bits = prbs7(0x35, 180)
    t, below = nrz(bits, one, zero)
    _, difference = nrz(bits, high, low, delay=20e-12)
    waves = {"v(rx_pad)": rail - below, "v(vref)": np.full(t.shape, rail - reference),
             "v(vdd_rx)": np.full(t.shape, rail), "v(outp)": 0.5 + difference / 2, "v(outn)": 0.5 - difference / 2}
    figures = opposite_spreads.eye_centre(t, waves, bits + prbs7(0x5a, 20))
    assert figures == pytest.approx((centre, above, middle, 1e3 * reference), abs=0.3)

    # outp and outn swapped read a different eye
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    swapped = opposite_spreads.eye_centre(t, waves, bits + prbs7(0x5a, 20))
    assert abs(swapped[2] - middle) > 5


def write_lane_run(run, names, end=lane.SIM_END):
    """A lane.txt whose vector k holds k + 1 at every time, under wrdata's t v pairs."""
    (run / "lane").mkdir(parents=True)
    rows = [" ".join(f"{time:.4e} {index + 1:.4e}" for index in range(len(names))) for time in (0.0, end / 2, end)]
    (run / "lane/lane.txt").write_text("\n".join(rows) + "\n")


def test_lane_waves_are_named_by_the_lanes_own_saves(tmp_path):
    names = lane.LANE_SAVES.split()
    write_lane_run(tmp_path, names)
    t, waves = opposite_spreads.lane_waves(tmp_path)
    assert list(waves) == names and t[-1] == pytest.approx(lane.SIM_END)
    for name in ("v(rx_pad)", "v(vref)", "v(vdd_rx)", "v(outp)", "v(outn)"):
        assert waves[name] == pytest.approx(np.full(3, names.index(name) + 1.0)), name
    assert waves["v(outp)"][0] == len(names) - 1 and waves["v(outn)"][0] == len(names)


@pytest.mark.parametrize("count, end", [(23, lane.SIM_END), (25, lane.SIM_END / 2)])
def test_a_lane_run_of_the_wrong_width_or_length_fails(tmp_path, count, end):
    write_lane_run(tmp_path, [f"v(n{index})" for index in range(count)], end)
    with pytest.raises((ValueError, SystemExit)):
        opposite_spreads.lane_waves(tmp_path)


def test_lane_waves_need_the_lane_to_save_what_it_reads(tmp_path, monkeypatch):
    write_lane_run(tmp_path, lane.LANE_SAVES.split())
    monkeypatch.setattr(lane, "LANE_VECTORS", 23)
    with pytest.raises(ValueError, match="saves 25 vectors but reads 23"):
        opposite_spreads.lane_waves(tmp_path)


def test_a_missing_or_garbled_lane_run_fails(tmp_path):
    with pytest.raises(OSError):
        opposite_spreads.lane_waves(tmp_path)
    write_lane_run(tmp_path, lane.LANE_SAVES.split())
    path = tmp_path / "lane/lane.txt"
    path.write_text(path.read_text().replace("1.1000e-08", "x.1000e-08", 1))
    with pytest.raises(ValueError, match="non-numeric"):
        opposite_spreads.lane_waves(tmp_path)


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
