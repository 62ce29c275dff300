#!/usr/bin/env python3
"""Short-mode driver and channel at one corner, run by signoff as the command bench `channel`."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks import slice_netlist  # noqa: E402
from decks.slice_netlist import (  # noqa: E402
    DATA_SOURCE_OHM, EDGE, TRIM_NOMINAL, UI, Corner, bias_sources, channel_initial_conditions, crossings, includes,
    initial_conditions, ladder_line, mean_level, nrz_points, prbs7, pwl, rail_levels, read_run, supplies,
    transmit_clocks)
from model import measure  # noqa: E402

CHANNEL_FILE = "channel/channel_short.sp"
VICTIM_SEED = 0x7f
AGGRESSOR_SEEDS = (0x35, 0x5a)
SWING = 0.2

PHASE_END = 3.5e-9
PHASE_FROM = 1.5e-9
MEASURE_START = 2.5e-9
WINDOW_BITS = 260
SIM_END = MEASURE_START + WINDOW_BITS * UI
MIN_BITS = 254
LATENCIES = range(0, 32)
READ_AFTER = 110e-12
NGSPICE_TIMEOUT = 20 * 60
SAVES = "v(tx_pad) v(rx_pad) v(vref) v(clk_even) v(q_even) v(q_odd) v(vdd_tx) v(vss_tx)"


def data_sources(corner, bits):
    """PRBS7 into mux8to2, d0 first on the line; each word changes 25 to 40 ps after a clk2 rise."""
    vdd = corner.vdd
    words = len(bits) // 8
    text = "* serial data, one word of eight bits each clk2 cycle\n"
    for line in range(8):
        levels = [vdd * bits[8 * word + line] for word in range(words)]
        points = nrz_points(levels, 25e-12 + EDGE / 2, 8 * UI, EDGE)
        text += (f"vd{line} d{line}_src vss_tx pwl({pwl(points)})\n"
                 f"rd{line} d{line}_src d{line} {DATA_SOURCE_OHM}\n")
    return text


def transmit():
    data = " ".join(f"d{line}" for line in range(8))
    return f"""
* data lane, sending die, short mode
xmux {data} clk2 clk2b clk4 clk4b even odd vdd_tx_data vss_tx mux8to2
xcml_mux even odd clk8 clk8n ibias_data_mux mainp mainn postp postn vdd_tx_data vss_tx cml_mux
xdriver mainp mainn postp postn vss_tx ibias_data_driver tx_pad vdd_tx_data vss_tx cml_driver
xtx_pad tx_pad vdd_tx vss_tx pad
xchannel tx_pad aggressor1_tx aggressor2_tx rx_pad aggressor1_rx aggressor2_rx 0 channel_short
"""


def aggressor_levels(bits, vdd):
    """Thevenin levels behind 50 ohm for the short-mode pad levels, 0 and 200 mV below the rail."""
    return [vdd - SWING * (1 - bit) for bit in bits]


def aggressors(corner, launch, count):
    """The aggressor lanes draw their line current from their own shares of the bumps, so their
    sources return to the plane and not through the victim's share."""
    text = "* aggressor lanes, PRBS7 on the victim's clock edges, short-mode levels, open far ends\n"
    for index, seed in enumerate(AGGRESSOR_SEEDS, 1):
        levels = aggressor_levels(prbs7(seed, count), corner.vdd)
        text += (f"vaggressor{index} aggressor{index}_src 0 pwl({pwl(nrz_points(levels, launch, UI, EDGE))})\n"
                 f"raggressor{index} aggressor{index}_src aggressor{index}_tx 50\n"
                 f"caggressor{index}_tx aggressor{index}_tx vss_tx {{150f*cap_spread}}\n"
                 f"caggressor{index}_rx aggressor{index}_rx vss_rx {{150f*cap_spread}}\n")
    return text


def quiet_aggressors(corner):
    text = "* aggressor lanes held at their mean\n"
    for index in (1, 2):
        text += (f"vaggressor{index} aggressor{index}_src 0 {corner.vdd - SWING / 2:.4f}\n"
                 f"raggressor{index} aggressor{index}_src aggressor{index}_tx 50\n"
                 f"caggressor{index}_tx aggressor{index}_tx vss_tx {{150f*cap_spread}}\n"
                 f"caggressor{index}_rx aggressor{index}_rx vss_rx {{150f*cap_spread}}\n")
    return text


def receive(corner, sample):
    """Unterminated pad into both slicers; sample is the time of the first rising edge of clk_even."""
    rx = corner.rx_vdd
    ladder = ladder_line(TRIM_NOMINAL, "ibias_ladder", "vref", "vdd_rx_data", "vss_rx")
    return f"""
* data lane, receiving die, short mode
xrx_pad rx_pad vdd_rx vss_rx pad
xterm rx_pad vss_rx vdd_rx_data vss_rx rx_termination
{ladder}xslicer_even rx_pad vref clk_even q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd rx_pad vref clk_odd q_odd qb_odd vdd_rx_data vss_rx strongarm

* demux2to8 inputs
cq_even q_even vss_rx {{1f*cap_spread}}
cqb_even qb_even vss_rx {{0.15f*cap_spread}}
cq_odd q_odd vss_rx {{1f*cap_spread}}
cqb_odd qb_odd vss_rx {{0.15f*cap_spread}}

* slicer clocks on opposite edges, from the bench
""" + slice_netlist.clock_source("clk_even", "clk_even", "vss_rx", 2 * UI, rx, delay=sample) \
        + slice_netlist.clock_source("clk_odd", "clk_odd", "vss_rx", 2 * UI, rx, invert=True, delay=sample)


def deck(corner, bits, launch, sample, end, quiet):
    tx, rx = corner.vdd, corner.rx_vdd
    levels = {**rail_levels(corner), "vref": rx - 0.1, "tx_pad": tx - SWING / 2, "rx_pad": tx - SWING / 2}
    for index in (1, 2):
        levels[f"aggressor{index}_tx"] = tx - SWING / 2
        levels[f"aggressor{index}_rx"] = tx - SWING / 2
    stimulus = quiet_aggressors(corner) if quiet else aggressors(corner, launch, int(end / UI) + 2)
    return (f"channel bench, short mode, at {corner.name}\n" + includes(corner, CHANNEL_FILE) + supplies(corner)
            + bias_sources(corner, [("data_mux", "cml_mux", "vdd_tx_data"),
                                    ("data_driver", "cml_driver", "vdd_tx_data"),
                                    ("ladder", "reference_ladder", "vdd_rx_data")])
            + transmit_clocks(corner) + data_sources(corner, bits) + transmit() + stimulus
            + receive(corner, sample)
            + initial_conditions(levels)
            + channel_initial_conditions(ROOT / CHANNEL_FILE, "xchannel", tx - SWING / 2)
            + f"""
.control
set norefvalue
option noinit
option method=gear
save {SAVES}
tran 1p {end:.4e} 0 2p uic
wrdata channel.txt {SAVES}
echo channel run done
.endc
.end
""")


def run(folder, name, text, end):
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    slice_netlist.run_ngspice(path, folder / f"{name}.log", "channel run done", NGSPICE_TIMEOUT)
    return read_run(folder / "channel.txt", len(SAVES.split()), end)


def edge_phase(t, v, after):
    """Phase within a UI of a pad's crossings of its own mean, as a circular median."""
    edges = crossings(t, v, mean_level(t, v, after), after=after)
    if len(edges) < 8:
        raise SystemExit("channel: the data pad does not toggle")
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / UI)))
    return float(np.mod(angle / (2 * np.pi) * UI, UI))


def slicer_errors(t, q, rail, clock_edges, expected):
    """Decisions that differ from the expected bits, read just before the slicer's next decision.

    The output latch holds through precharge, and at ss a small input takes over 40 ps to resolve.
    """
    decided = np.interp(clock_edges + READ_AFTER, t, q) > rail / 2
    return int(np.count_nonzero(decided != expected))


def main():
    corner = Corner()
    folder = corner.folder
    bits = prbs7(VICTIM_SEED, 8 * (int(SIM_END / (8 * UI)) + 2))

    # launch and sampling phases, with the aggressors quiet
    t, (tx_pad, rx_pad, *_) = run(folder / "phase", "phase", deck(corner, bits, 0.0, 0.0, PHASE_END, True),
                                  PHASE_END)
    launch = edge_phase(t, tx_pad, PHASE_FROM)
    arrival = edge_phase(t, rx_pad, PHASE_FROM)
    sample = float(np.mod(arrival + UI / 2 - EDGE / 2, UI))

    t, (tx_pad, rx_pad, vref, clk_even, q_even, q_odd, vdd_tx, vss_tx) = run(
        folder / "eye", "eye", deck(corner, bits, launch, sample, SIM_END, False), SIM_END)

    keep = t >= MEASURE_START
    eye = measure.search_eye(t[keep], rx_pad[keep], UI, bits, 0.0, LATENCIES, min_bits=MIN_BITS)
    window_bits = int(np.floor((SIM_END - MEASURE_START) / UI))

    # slicer decisions against the bits at the eye's alignment
    rail = corner.rx_vdd
    edges = crossings(t, clk_even, rail / 2, rising=True, after=MEASURE_START)
    errors = 0
    decisions = 0
    for q, shift in ((q_even, 0.0), (q_odd, UI)):
        times = edges + shift
        times = times[times < SIM_END - READ_AFTER]
        index = np.floor((times - eye.start) / UI).astype(int)
        valid = (index >= 0) & (index < len(bits))
        errors += slicer_errors(t, q, rail, times[valid], np.asarray(bits)[index[valid]] == 1)
        decisions += int(np.count_nonzero(valid))

    plot_eye(folder / "eye.png", t[keep], rx_pad[keep], eye, corner)
    ripple = measure.rail_ripple_mv([measure.Rail("sending", t, vdd_tx, vss_tx)], MEASURE_START, SIM_END)

    print(f"launch_phase_ps = {launch * 1e12:.2f}")
    print(f"sampling_phase_ps = {sample * 1e12:.2f}")
    print(f"eye_centre_ps = {eye.centre_ps:.2f}")
    print(f"latency_bits = {eye.latency}")
    print(f"slicer_decisions = {decisions}")
    print(f"slicer_errors = {errors}")
    print(f"rail_ripple_tx_mv = {ripple.mv:.2f}")
    print(f"bits = {window_bits}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")


def plot_eye(path, t, v, eye, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=90)
    span = 2 * UI
    phase = np.mod(t - eye.centre_ps * 1e-12 + UI, span)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, (piece_v - corner.vdd) * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvspan(UI * 0.75e12, UI * 1.25e12, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input below the sending rail (mV)")
    axes.set_title(f"short mode, {corner.name}: eye {eye.height_mv:.1f} mV over 0.5 UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


if __name__ == "__main__":
    main()
