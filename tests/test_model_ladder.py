import pathlib
import re
import subprocess

import pytest

from decks import slice_netlist
from decks.slice_netlist import ladder_line, trim_node, trim_nodes
from model import bench, ladder
from model import slicer as slicer_model

ROOT = pathlib.Path(__file__).resolve().parents[1]


# trim nodes

def test_trim_nodes_are_msb_first():
    assert trim_nodes(20, "h", "l") == ["l", "h", "l", "h", "l", "l"]
    assert trim_nodes(1, "h", "l") == ["l", "l", "l", "l", "l", "h"]
    assert trim_nodes(32, "h", "l") == ["h", "l", "l", "l", "l", "l"]
    assert trim_nodes(0, "h", "l") == ["l"] * 6
    assert trim_nodes(63, "h", "l") == ["h"] * 6


@pytest.mark.parametrize("code", [-1, 64, 20.0, True, "20", None])
def test_trim_nodes_refuse_a_code_outside_six_bits(code):
    with pytest.raises(ValueError):
        trim_nodes(code, "h", "l")


def test_trim_node_reads_both_port_spellings():
    assert trim_node("trim0", 1, "h", "l") == "h"
    assert trim_node("trim[0]", 2, "h", "l") == "l"
    assert trim_node("trim[1]", 2, "h", "l") == "h"
    assert trim_node("trim5", 32, "h", "l") == "h"
    assert slice_netlist.trim_port_bit("vref") is None
    with pytest.raises(ValueError):
        slice_netlist.trim_port_bit("trim6")


def test_ladder_line_at_the_nominal_and_a_trimmed_code():
    assert ladder_line(20, "b", "r", "v", "g") == "xladder b g v g v g g r v g reference_ladder\n"
    assert ladder_line(41, "b", "r", "v", "g", name="x2").split()[2:8] == ["v", "g", "v", "g", "g", "v"]


def test_slicer_ladder_instance_follows_the_cells_trim_ports(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt reference_ladder ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vref vdd vss\n"
                       ".ends reference_ladder\n")
    corner = type("Corner", (), {"netlist": netlist, "res_spread": 1.0})()
    assert slicer_model.ladder_instance(corner).split()[1:8] == ["ibias_ladder", "0", "0", "vdd_rx", "0", "vdd_rx",
                                                                   "0"]
    assert slicer_model.ladder_instance(corner, code=3, suffix="_2").split()[2:4] == ["vdd_rx", "vdd_rx"]


# characterisation deck and its reading

def fake_corner(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt reference_ladder {ports}\n.ends reference_ladder\n")
    return type("Corner", (), {"name": "tt", "rx_vdd": 0.69, "res_spread": 1.15, "netlist": netlist,
                               "header": tmp_path / "header.sp"})()


def test_deck_drives_each_trim_pin_at_each_code(tmp_path):
    corner = fake_corner(tmp_path, "ibias trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] vref vdd vss")
    text = ladder.deck(corner)
    assert "xladder ibias_ladder trim0 trim1 trim2 trim3 trim4 trim5 vref vdd_rx 0 reference_ladder" in text
    assert "ibias_ladder vdd_rx ibias_ladder 1.7391e-05" in text
    blocks = text.split("op\n")
    assert len(blocks) == 42
    # the block before the 21st operating point sets code 20, 010100
    code20 = [line for line in blocks[20].splitlines() if line.startswith("alter")]
    assert code20 == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 0", "alter vtrim2 dc = 0.6900",
                      "alter vtrim3 dc = 0", "alter vtrim4 dc = 0.6900", "alter vtrim5 dc = 0"]
    assert 'echo "tap 40 = $&below"' in text


def test_deck_refuses_a_ladder_without_six_trim_bits(tmp_path):
    with pytest.raises(SystemExit):
        ladder.deck(fake_corner(tmp_path, "ibias trim0 trim1 trim2 trim3 trim4 vref vdd vss"))
    with pytest.raises(SystemExit):
        ladder.deck(fake_corner(tmp_path, "ibias trim0 trim1 trim2 trim3 trim4 trim5 vref vdd vss enable"))


def tap_log(values):
    return "".join(f"tap {code} = {value}\n" for code, value in enumerate(values))


def test_read_taps_in_code_order():
    values = [0.005 * code + 1e-4 * (code % 3) for code in range(41)]
    log = "Circuit: ladder\n" + tap_log(values) + "ladder taps done\n"
    reversed_log = "\n".join(reversed(log.splitlines()))
    assert ladder.read_taps(log) == pytest.approx(values)
    assert ladder.read_taps(reversed_log) == pytest.approx(values)
    assert ladder.read_taps(log)[20] == pytest.approx(0.1002)


@pytest.mark.parametrize("log", [
    tap_log([0.005 * code for code in range(40)]),
    tap_log([0.005 * code for code in range(42)]),
    tap_log([0.005 * code for code in range(41)]).replace("tap 7 = 0.035", "tap 7 = nan"),
    tap_log([0.005 * code for code in range(41)]).replace("tap 7 = 0.035", "tap 7 = 0.0.35"),
    tap_log([0.005 * code for code in range(41)]).replace("tap 7 = 0.035", "tap 8 = 0.035"),
    "",
])
def test_read_taps_refuses_missing_extra_or_garbled_lines(log):
    with pytest.raises(ValueError):
        ladder.read_taps(log)


@pytest.mark.parametrize("count", [40, 42, 0])
def test_parameters_refuse_a_ladder_of_another_length(count):
    with pytest.raises(SystemExit):
        bench.parameters({}, {}, {}, {}, {}, {}, [0.005] * count, None)


# deck bench on an ideal stand-in for the cells

FAKE_CELLS = """
.subckt reference_ladder ibias trim5 trim4 trim3 trim2 trim1 trim0 vref vdd vss
rbias ibias vss 1k
rload vdd vss 7k
bcode code vss v = (v(trim0) > 0.35 ? 1 : 0) + (v(trim1) > 0.35 ? 2 : 0) + (v(trim2) > 0.35 ? 4 : 0)
+ + (v(trim3) > 0.35 ? 8 : 0) + (v(trim4) > 0.35 ? 16 : 0) + (v(trim5) > 0.35 ? 32 : 0)
bselected selected vss v = v(vdd) - 0.0051*(SELECTED)
rout selected vref 5k
cdecouple vref vdd {10p*cap_spread}
TAPS
.ends reference_ladder

.subckt strongarm in vref clk q qb vdd vss
idraw vref vss 1n
ckick vref in 1f
rq q vss 1k
rqb qb vss 1k
.ends strongarm
"""


def run_deck_bench(folder, selected):
    taps = "".join(f"btap{k} tap{k} vss v = v(vdd) - {0.0051 * k:.4f}\n" for k in range(1, 41))
    header = (".param vdd=0.7\n.param res_spread=1.0\n.param cap_spread=1.0\n.param rx_rail_offset=0.0\n"
              ".param wire=1\n")
    title, body = (ROOT / "benches/reference_ladder.sp").read_text().split("\n", 1)
    cells = FAKE_CELLS.replace("TAPS\n", taps).replace("SELECTED", selected)
    (folder / "run.sp").write_text(title + "\n" + header + cells + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


# A 5.1 mV a code ladder behind 5 kohm and 10 pF, with 34 slicers drawing 1 nA each (0.17 mV more below
# the rail) and coupling 1 fF each to a 100 mV data swing.
SHIFT_MV = 34 * 1e-9 * 5e3 * 1e3


def test_deck_bench_figures_on_an_ideal_ladder(tmp_path):
    figures = run_deck_bench(tmp_path, "min(v(code), 40)")
    assert figures["tap_error_max_mv"] == pytest.approx(4.0 + SHIFT_MV, abs=0.01)
    assert figures["tap_error_code20_mv"] == pytest.approx(2.0 + SHIFT_MV, abs=0.01)
    assert figures["step_min_mv"] == pytest.approx(5.1, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(5.1, abs=0.01)
    assert figures["monotonic"] == 1
    assert figures["hold_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["switch_error_mv"] == pytest.approx(SHIFT_MV, abs=0.01)
    assert figures["out_resistance_kohm"] == pytest.approx(5.0, rel=0.01)
    assert figures["power_mw"] == pytest.approx(0.7 * (20e-6 + 0.1e-3) * 1e3, rel=0.01)
    # 50 ns time constant: 5.1 mV to 0.5 mV, and 204 mV to 0.5 mV
    assert figures["settle_step_ns"] == pytest.approx(116.1, abs=3)
    assert figures["settle_full_ns"] == pytest.approx(300.6, abs=3)
    assert figures["settle_residual_mv"] < 0.01
    assert figures["kickback_ripple_mv"] == pytest.approx(0.34, abs=0.03)
    assert figures["kickback_shift_mv"] == pytest.approx(SHIFT_MV, abs=0.01)


def test_deck_bench_finds_a_swapped_pair_and_a_tap_that_does_not_hold(tmp_path):
    # taps 10 and 11 swapped, and codes up to 45 keep stepping
    swapped = "(v(code) > 9.5 && v(code) < 10.5 ? 1 : 0) - (v(code) > 10.5 && v(code) < 11.5 ? 1 : 0)"
    figures = run_deck_bench(tmp_path, f"min(v(code), 45) + {swapped}")
    assert figures["monotonic"] == 0
    assert figures["step_min_mv"] == pytest.approx(-5.1, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(10.2, abs=0.01)
    assert figures["hold_error_mv"] == pytest.approx(25.5, abs=0.01)
    assert figures["tap_error_max_mv"] == pytest.approx(29.5 + SHIFT_MV, abs=0.01)
    # 0 to 63 is now the larger full step, 229.5 mV against 204 mV
    assert figures["settle_full_ns"] == pytest.approx(50 * 6.129, abs=3)
