import re
import subprocess
import types

import numpy as np
import pytest

from decks import slice_netlist
from decks.slice_netlist import LANES, ROOT

# one lane's share of 8 VDD and 8 VSS bumps of 10 mohm and 25 pH and a 1 nF decap behind 0.08 ohm
BUMP_OHM = 10e-3 / 8
BUMP_H = 25e-12 / 8
DECAP_OHM = 0.08
DECAP_F = 1e-9
CLOCK_HZ = 8e9
CORNER = types.SimpleNamespace(name="tt", vdd=0.7, rx_vdd=0.7, res_spread=1.0)


def run(folder, loads):
    """DC drop and 8 GHz magnitude of both dies' rails with loads (name, plus, minus, amps)."""
    lines = "".join(f"i{name} {plus} {minus} dc {amps:.6e} ac {amps:.6e}\n" for name, plus, minus, amps in loads)
    deck = (f"supply share\n.param res_spread=1 cap_spread=1\n.include {ROOT / 'channel/package.sp'}\n"
            f".include {ROOT / 'spice/decap.sp'}\n" + slice_netlist.supplies(CORNER) + lines + f"""
.control
set numdgt=12
op
print v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) v(vdd_tx_clock) v(vss_tx_clock) v(vdd_rx_clock) v(vss_rx_clock)
ac lin 1 {CLOCK_HZ:g} {CLOCK_HZ:g}
let tx_ac = mag(v(vdd_tx) - v(vss_tx))
let rx_ac = mag(v(vdd_rx) - v(vss_rx))
print tx_ac rx_ac
.endc
.end
""")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)$", result.stdout, re.MULTILINE):
        values[name.removeprefix("v(").removesuffix(")")] = float(value)
    for name in ("vdd_tx", "vss_tx", "vdd_rx", "vss_rx", "vdd_tx_clock", "vss_tx_clock", "vdd_rx_clock",
                 "vss_rx_clock", "tx_ac", "rx_ac"):
        assert name in values, result.stdout[-2000:]
    return values


def full_network_ohm(hz):
    """Impedance of the whole slice's bumps (VDD and VSS in series) beside its decap."""
    w = 2 * np.pi * hz
    bumps = 2 * (BUMP_OHM + 1j * w * BUMP_H)
    decap = DECAP_OHM + 1 / (1j * w * DECAP_F)
    return abs(bumps * decap / (bumps + decap))


def drops(values):
    return (CORNER.vdd - values["vdd_tx"], values["vss_tx"], CORNER.rx_vdd - values["vdd_rx"], values["vss_rx"])


def test_clock_lane_current_counts_once_on_the_share(tmp_path):
    clock = run(tmp_path, [("clock", "vdd_tx_clock", "vss_tx_clock", 17e-3)])
    # the whole slice's bumps carry the clock lane's 17 mA
    assert drops(clock)[0] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)
    assert drops(clock)[1] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)
    assert clock["tx_ac"] == pytest.approx(full_network_ohm(CLOCK_HZ) * 17e-3, rel=0.01)
    assert abs(drops(clock)[2]) < 1e-9 and clock["rx_ac"] < 1e-9


def test_a_seventeenth_of_the_clock_lane_bounces_the_share_as_the_lane_does(tmp_path):
    clock = run(tmp_path, [("clock", "vdd_tx_clock", "vss_tx_clock", LANES * 1e-3)])
    data = run(tmp_path, [("data", "vdd_tx_data", "vss_tx", 1e-3)])
    assert np.allclose(drops(clock), drops(data), rtol=1e-3, atol=1e-10)
    assert clock["tx_ac"] == pytest.approx(data["tx_ac"], rel=1e-3)


def test_clock_rails_copy_the_share_rails(tmp_path):
    values = run(tmp_path, [("data", "vdd_tx_data", "vss_tx", 5e-3), ("receive", "vdd_rx_data", "vss_rx", 3e-3)])
    assert drops(values)[0] > 1e-5 and drops(values)[2] > 1e-5
    for rail in ("vdd_tx", "vss_tx", "vdd_rx", "vss_rx"):
        clock = rail.replace("_tx", "_tx_clock").replace("_rx", "_rx_clock")
        assert values[clock] == pytest.approx(values[rail], abs=1e-9)


def test_clock_signal_current_crosses_both_dies_at_the_slice_weight(tmp_path):
    # long mode: the clock lane's line current leaves the receiving die's VDD and the sending die's VSS
    clock = run(tmp_path, [("line", "vdd_rx_clock", "vss_tx_clock", 17e-3)])
    data = run(tmp_path, [("line", "vdd_rx_data", "vss_tx", 1e-3)])
    assert drops(clock)[2] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)
    assert drops(clock)[1] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)
    assert abs(drops(clock)[0]) < 1e-9 and abs(drops(clock)[3]) < 1e-9
    assert np.allclose(drops(clock), drops(data), rtol=1e-3, atol=1e-10)


def test_spine_loads_of_the_other_lanes_draw_a_seventeenth(tmp_path):
    other = run(tmp_path, [("other", "vdd_rx_other", "vss_rx_clock", 17e-3)])
    assert drops(other)[2] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)
    assert drops(other)[3] == pytest.approx(BUMP_OHM * 17e-3, rel=0.01)


SHARE_RAILS = {"vdd_tx", "vss_tx", "vdd_rx", "vss_rx"}


def instance_lines(text, prefixes):
    return [line.split() for line in text.splitlines() if line.startswith(prefixes)]


def test_clock_path_sits_on_the_clock_rails():
    from decks import clock_path

    lines = instance_lines(clock_path.TRANSMIT + clock_path.receive(0), ("xclock_", "xspine_"))
    assert len(lines) >= 6 + 4 + 35
    for fields in lines:
        assert not SHARE_RAILS & set(fields), fields
    lane = instance_lines(clock_path.receive(0), ("xdeskew",))
    assert len(lane) == 1 and "vdd_rx_data" in lane[0] and "vss_rx" in lane[0]


@pytest.mark.parametrize("mode", ["long", "short"])
def test_step_deck_clock_lane_sits_on_the_clock_rails(tmp_path, mode):
    from model import characterise

    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text()
                               for cell in ("cml_mux", "cml_driver", "rx_termination")))
    corner = types.SimpleNamespace(name="tt", vdd=0.7, rx_vdd=0.7, res_spread=1.0, netlist=netlist)
    lines = instance_lines(characterise.clock_lane_load(corner, mode), ("xclock_",))
    assert len(lines) == 6
    for fields in lines:
        assert not SHARE_RAILS & set(fields), fields
    rails = {"long": ("vdd_tx_clock", "vdd_rx_clock"), "short": ("vss_tx_clock", "vss_rx_clock")}[mode]
    driver = next(fields for fields in lines if fields[0] == "xclock_driver")
    termination = next(fields for fields in lines if fields[0] == "xclock_term")
    assert rails[0] in driver and rails[1] in termination
