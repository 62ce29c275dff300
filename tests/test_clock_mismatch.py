from pathlib import Path

import numpy as np
import pytest

from benches.clock_mismatch import (
    deck, draws, duty_cycle_pct, mismatched, read_snapshot, slot_start, subcircuits, worst_duty,
)

CASES = Path(__file__).parent / "cases" / "clock"
PERIOD = 125e-12

NETLIST = """* The cells of bench clock_mismatch
.subckt clock_receiver pad ibias clk8 clk8b vdd vss
NM1 ibias ibias vss vss nmos_lvt l=20n nfin=10
NM5 first_n pad input_tail vss nmos_lvt l=20n nfin=256
caverage average vss {0.15f*cap_spread*wire}
.ends clock_receiver
.subckt clock_spine_repeater in out vdd vss
NM1 mid in vdd vdd pmos_lvt l=20n nfin=30
NM4 out mid vss vss nmos_lvt l=20n nfin=96
.ends clock_spine_repeater
.subckt clock_spine in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 vdd vss
x1 in start vdd vss clock_spine_repeater
x4 start tap1 vss clock_spine_section
x2 tap3 middle vdd vss clock_spine_repeater
.ends clock_spine
.subckt deskew_line_input in out vdd vss
NM1 trip trip vdd vdd pmos_lvt l=20n nfin=1
.ends deskew_line_input
.subckt deskew_line clk code0 code1 code2 code3 code4 code5 clkout clkoutb phase vdd vss
xinput clk entry vdd vss deskew_line_input
NM1 gain entry vdd vdd pmos_lvt l=20n nfin=3
NM5 split_b line18 vdd vdd pmos_lvt l=20n nfin=2
NM17 data gain vdd vdd pmos_lvt l=20n nfin=1
NM39 load0 code0_bar vdd vdd pmos_lvt l=20n nfin=1
NM13 clkout split_b vdd vdd pmos_lvt l=20n nfin=4
.ends deskew_line
"""


def square(duty, periods=12, start=0.0, rise=10e-12, low=0.0, high=0.7, points=40):
    """Trapezoidal clock whose crossings of the middle level give exactly duty (a fraction)."""
    times, values = [start], [low]
    for k in range(periods):
        up = start + 20e-12 + k * PERIOD
        down = up + duty * PERIOD
        times += [up - rise / 2, up + rise / 2, down - rise / 2, down + rise / 2]
        values += [low, high, high, low]
    times.append(start + 20e-12 + periods * PERIOD)
    values.append(low)
    t = np.linspace(times[0], times[-1], periods * points)
    return t, np.interp(t, times, values)


# duty cycle

def test_square_wave_gives_its_duty_cycle():
    t, v = square(0.30)
    assert duty_cycle_pct(t, v, 0.35, 0.0) == pytest.approx(30.0, abs=0.05)


def test_inverted_clock_gives_the_complement():
    t, v = square(0.30)
    assert duty_cycle_pct(t, 0.7 - v, 0.35, 0.0) == pytest.approx(70.0, abs=0.05)


def test_measurement_starts_at_a_rising_edge_after_start():
    t, v = square(0.40)
    assert duty_cycle_pct(t, v, 0.35, 3.3 * PERIOD) == pytest.approx(40.0, abs=0.05)


def test_window_keeps_only_its_own_periods():
    t1, v1 = square(0.45, periods=6)
    t2, v2 = square(0.55, periods=6, start=t1[-1] + 1e-13)
    t, v = np.concatenate([t1, t2]), np.concatenate([v1, v2])
    assert duty_cycle_pct(t, v, 0.35, 0.0, t1[-1]) == pytest.approx(45.0, abs=0.05)
    assert duty_cycle_pct(t, v, 0.35, t2[0]) == pytest.approx(55.0, abs=0.05)


def test_level_outside_the_swing_fails():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        duty_cycle_pct(t, v, 0.9, 0.0)


def test_too_few_periods_fail():
    t, v = square(0.5, periods=2)
    with pytest.raises(ValueError):
        duty_cycle_pct(t, v, 0.35, 0.0)


def test_trace_that_stops_early_fails():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        duty_cycle_pct(t, v, 0.35, 0.0, t[-1] + PERIOD)


def test_garbled_traces_fail():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        duty_cycle_pct(t, v[:-1], 0.35, 0.0)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        duty_cycle_pct(t, bad, 0.35, 0.0)
    with pytest.raises(ValueError):
        duty_cycle_pct(t[::-1], v, 0.35, 0.0)


# worst over seeds

def test_worst_takes_both_ends_in_either_order():
    assert worst_duty([48.0, 52.5, 50.0]) == (48.0, 52.5)
    assert worst_duty([52.5, 50.0, 48.0]) == (48.0, 52.5)


def test_missing_seed_fails():
    with pytest.raises(ValueError):
        worst_duty([])
    with pytest.raises(ValueError):
        worst_duty([50.0, float("nan")])


# settled state

def test_snapshot_takes_the_last_point():
    voltages, currents = read_snapshot(CASES / "snapshot.txt")
    assert voltages == {"clock_rx_pad": pytest.approx(0.57), "xclock_receiver.average": pytest.approx(0.568)}
    assert currents == {"l.xclock_channel.xseries1.lv": pytest.approx(-1.5e-3)}


def test_garbled_snapshot_fails(tmp_path):
    text = [line for line in (CASES / "snapshot.txt").read_text().splitlines() if line.strip()]
    short = tmp_path / "short.raw"
    short.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_snapshot(short)
    other = tmp_path / "other.raw"
    other.write_text("time v\n0 1\n")
    with pytest.raises(ValueError):
        read_snapshot(other)


# mismatched devices

def test_devices_are_named_by_instance_path():
    names = [name for name, _ in mismatched(subcircuits(NETLIST))]
    assert names == ["n.xclock_receiver.nm1", "n.xclock_receiver.nm5",
                     "n.xspine_east.x1.nm1", "n.xspine_east.x1.nm4",
                     "n.xspine_east.x2.nm1", "n.xspine_east.x2.nm4",
                     "n.xdeskew.nm1", "n.xdeskew.nm5", "n.xdeskew.nm13", "n.xdeskew.xinput.nm1"]


def test_sigma_falls_with_the_square_root_of_the_fins():
    parts = [("a", 1.0), ("b", 4.0)]
    normal = np.random.default_rng(3).standard_normal(2)
    assert draws(parts, 3) == pytest.approx([0.010 * normal[0], 0.005 * normal[1]])
    assert draws(parts, 3) == draws(parts, 3)
    assert draws(parts, 3) != draws(parts, 4)


def test_netlist_without_the_spine_fails():
    cells = subcircuits(NETLIST)
    del cells["clock_spine"]
    with pytest.raises(ValueError):
        mismatched(cells)


def test_every_seed_gets_its_own_slot():
    class Corner:
        name = "ss"
        rx_vdd = 0.655
        vdd = 0.665
        res_spread = 1.15
        header = CASES / "snapshot.txt"
        netlist = CASES / "snapshot.txt"

    parts = [("n.xclock_receiver.nm5", 256.0)]
    state = ({"clock_rx_pad": 0.57}, {"l.xclock_channel.xseries1.lv": -1.5e-3})
    text, slots = deck(Corner(), parts, state)
    assert slots == 34
    assert text.count("alter @n.xclock_receiver.nm5[delvtrand]") == slots - 1
    assert text.count("resume") == slots - 1
    assert f"stop when time > {slot_start(slots - 1):.4e}" in text
