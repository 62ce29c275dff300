#!/usr/bin/env python3
"""Transistor lane of the slice at one corner, run by signoff as the command bench `lane`."""
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import clock_path  # noqa: E402
from benches.slice_netlist import (  # noqa: E402
    DATA_LANES, DATA_SOURCE_OHM, EDGE, UI, Corner, bias_sources, channel_initial_conditions, crossings,
    includes, initial_conditions, mean_level, nrz_points, prbs7, pwl, rail_levels, read_run, supplies,
    transmit_clocks)
from benches import slice_netlist  # noqa: E402
from benches.lane_logic import icarus  # noqa: E402
from model import lane_model, measure  # noqa: E402

MEASURE_START = 4e-9
SETTLE = 1.0e-9
RECEIVE_PHASE = 370e-12
STABLE_WINDOW = 10e-12
BRIDGE_DELAY = 1e-12
DRAIN = 5e-9
SIM_END = 22e-9
CLOCK_PATH_END = 5e-9
CLOCK_SETTLED = 3.75e-9
NGSPICE_TIMEOUT = 35 * 60   # one ngspice run; the lane deck takes about 20 CPU minutes, and signoff gives the bench 45
TABLE_CODES = (0, 16, 32, 48, 63)
REPLAY_TILES = 3

AGGRESSOR_SEEDS = (0x35, 0x5a)
AGGRESSOR_BITS = int(SIM_END / UI) + 2
DECK_FILES = ("channel/channel_long.sp", clock_path.CHANNEL_FILE)


def run_ngspice(deck_path, log_path, marker):
    return slice_netlist.run_ngspice(deck_path, log_path, marker, NGSPICE_TIMEOUT)


def data_lane_transmit():
    data = " ".join(f"txd{bit}" for bit in range(8))
    return f"""
* data lane, sending die
xmux {data} clk2 clk2b clk4 clk4b even odd vdd_tx_data vss_tx mux8to2
xcml_mux even odd clk8 clk8n ibias_data_mux mainp mainn postp postn vdd_tx_data vss_tx cml_mux
xdriver mainp mainn postp postn vdd_tx_data ibias_data_driver tx_pad vdd_tx_data vss_tx cml_driver
xtx_pad tx_pad vdd_tx vss_tx pad
"""


def data_lane_receive():
    data = " ".join(f"rxd{bit}" for bit in range(8))
    return f"""
* data lane, receiving die
xrx_pad rx_pad vdd_rx vss_rx pad
xterm rx_pad vdd_rx_data vdd_rx_data vss_rx rx_termination
xladder ibias_ladder vref vdd_rx_data vss_rx reference_ladder
xslicer_even rx_pad vref clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd rx_pad vref clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
xdemux q_even q_odd clkout clkoutb {data} rclk2 vdd_rx_data vss_rx demux2to8
"""


def aggressor_levels(bits, vdd):
    """Thevenin source behind 50 ohm that gives the victim's long-mode pad levels."""
    levels = []
    previous = 1
    for bit in bits:
        # the driver pulls 6 mA on a zero and 2 mA after a one, through a 50 ohm pull-up
        current = 6e-3 * (1 - bit) + 2e-3 * previous
        levels.append(vdd - 50.0 * current)
        previous = bit
    return levels


def aggressors(corner, launch, count):
    text = "* aggressor lanes, PRBS7 on the victim's clock edges, long-mode levels behind 50 ohm\n"
    for index, seed in enumerate(AGGRESSOR_SEEDS, 1):
        levels = aggressor_levels(prbs7(seed, count), corner.vdd)
        text += (f"vaggressor{index} aggressor{index}_src vss_tx pwl({pwl(nrz_points(levels, launch, UI, EDGE))})\n"
                 f"raggressor{index} aggressor{index}_src aggressor{index}_tx 50\n"
                 f"caggressor{index}_tx aggressor{index}_tx vss_tx {{150f*cap_spread}}\n"
                 f"caggressor{index}_rx aggressor{index}_rx vss_rx {{150f*cap_spread}}\n"
                 f"raggressor{index}_far aggressor{index}_rx vdd_rx {{50*res_spread}}\n")
    return text


def clock_path_deck(corner):
    """Clock lane at code 0 with the real loads, for the launch time and the fixed clock delay."""
    levels = {**rail_levels(corner), **clock_path.initial_levels(corner), "vref": corner.rx_vdd - 0.1}
    return (f"lane clock path at {corner.name}\n" + includes(corner, *DECK_FILES) + supplies(corner)
            + bias_sources(corner, clock_path.BIASES + [("ladder", "reference_ladder", "vdd_rx_data")])
            + transmit_clocks(corner) + clock_path.TRANSMIT + clock_path.CHANNEL
            + clock_path.receive(0)
            + channel_initial_conditions(ROOT / clock_path.CHANNEL_FILE, "xclock_channel", corner.vdd - 0.1)
            + """
* the lane's own slicers and demux as the deskew line's load
xladder ibias_ladder vref vdd_rx_data vss_rx reference_ladder
xslicer_even vref vref clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd vref vref clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
xdemux q_even q_odd clkout clkoutb rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk2 vdd_rx_data vss_rx demux2to8
""" + demux_loads() + initial_conditions(levels) + f"""
.control
set norefvalue
option noinit
option method=gear
tran 1p {CLOCK_PATH_END:.4e} 0 2p uic
wrdata clock_path.txt v(clk8) v(clock_tx_pad) v(clock_rx_pad) v(spine_east_tap9) v(clkout) v(vdd_rx) v(vss_rx)
echo clock path done
.endc
.end
""")


def deskew_table_deck(corner, replay):
    """Deskew lines on a replay of the spine's output, one for each code of TABLE_CODES."""
    text = f"lane deskew table at {corner.name}\n" + includes(corner, *DECK_FILES)
    rx_vdd = corner.rx_vdd
    text += f"vrail vdd_rx 0 {rx_vdd}\nvground vss_rx 0 0\n"
    text += f"vreplay spine_out vss_rx pwl({replay})\n"
    for code in TABLE_CODES:
        bits = " ".join("vdd_rx" if (code >> bit) & 1 else "vss_rx" for bit in range(6))
        text += (f"xline{code} spine_out {bits} out{code} outb{code} phase{code} vdd_rx vss_rx deskew_line\n"
                 f"cout{code} out{code} vss_rx 4f\ncoutb{code} outb{code} vss_rx 4f\n")
    saves = " ".join(f"v(out{code})" for code in TABLE_CODES)
    text += f"""
.control
set norefvalue
option noinit
option method=gear
tran 1p {replay_end(replay):.4e} 0 2p uic
wrdata deskew_table.txt v(spine_out) {saves}
echo deskew table done
.endc
.end
"""
    return text


def replay_end(replay):
    return float(replay.split()[-2])


def transmit_logic(folder, vvp):
    """prbs_gen and ser16to8 on the sending die's word clock and clk2.

    The clocks rise 1 ps after the bench's sources cross mid-rail, as an adc bridge sensed
    them, and the bits leave 1 ps later, as the co-simulation handed them to its output bridges.
    """
    clock_delay = EDGE / 2 + BRIDGE_DELAY
    return icarus.transmit(vvp, folder, clock_delay=clock_delay, reset_end=SETTLE + clock_delay, stop=SIM_END)


def demux_loads():
    text = "* des8to16 inputs as the demux's load\n"
    for bit in range(8):
        text += f"cload_rxd{bit} rxd{bit} vss_rx {{1f*cap_spread}}\n"
    return text + "cload_rclk2 rclk2 vss_rx {4f*cap_spread}\n"


LANE_SAVES = ("v(tx_pad) v(rx_pad) v(vref) v(clkout) v(clock_rx_pad) v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) "
              "i(vsense_tx_data) i(vsense_tx_clock) i(vsense_rx_data) i(vsense_rx_clock) v(rclk2) "
              + " ".join(f"v(rxd{bit})" for bit in range(8)))


def lane_deck(corner, code, launch, transmit_times, transmit_groups):
    saves = LANE_SAVES
    tx, rx = corner.vdd, corner.rx_vdd
    levels = {**rail_levels(corner), **clock_path.initial_levels(corner), "vref": rx - 0.1,
              "tx_pad": tx - 0.1, "rx_pad": rx - 0.1, "aggressor1_tx": tx - 0.1, "aggressor1_rx": rx - 0.1,
              "aggressor2_tx": tx - 0.1, "aggressor2_rx": rx - 0.1}
    return (f"lane at {corner.name}\n" + includes(corner, *DECK_FILES) + supplies(corner)
            + bias_sources(corner, [("data_mux", "cml_mux", "vdd_tx_data"),
                                    ("data_driver", "cml_driver", "vdd_tx_data"),
                                    ("ladder", "reference_ladder", "vdd_rx_data")] + clock_path.BIASES)
            + transmit_clocks(corner)
            + icarus.source_lines(transmit_times, transmit_groups, corner.vdd, DATA_SOURCE_OHM)
            + data_lane_transmit() + clock_path.TRANSMIT
            + "xchannel tx_pad aggressor1_tx aggressor2_tx rx_pad aggressor1_rx aggressor2_rx 0 channel_long\n"
            + clock_path.CHANNEL
            + aggressors(corner, launch, AGGRESSOR_BITS)
            + data_lane_receive() + demux_loads() + clock_path.receive(code)
            + initial_conditions(levels)
            + channel_initial_conditions(ROOT / "channel/channel_long.sp", "xchannel", corner.vdd - 0.1)
            + channel_initial_conditions(ROOT / clock_path.CHANNEL_FILE, "xclock_channel", corner.vdd - 0.1)
            + f"""
.control
set norefvalue
option noinit
option method=gear
save {saves}
tran 1p {SIM_END:.4e} 0 2p uic
wrdata lane.txt {saves}
echo lane done
.endc
.end
""")


def choose_code(corner, folder):
    """Deskew code that puts the sampling edges half a UI after the data transitions.

    The forwarded clock pad crosses its mean where the data pad changes, because both lanes
    leave the same mux and driver and cross the same length of line. The clock path is run
    once at code 0 with its real loads. The line's extra delay comes from copies of the line at
    the codes of TABLE_CODES, driven by a replay of the spine's own output, and is interpolated
    between them.
    """
    path_folder = folder / "clock_path"
    path_folder.mkdir(exist_ok=True)
    deck = path_folder / "clock_path.sp"
    deck.write_text(clock_path_deck(corner))
    run_ngspice(deck, path_folder / "clock_path.log", "clock path done")
    t, (clk8, tx_pad, rx_pad, spine, clkout, vdd_rx, vss_rx) = read_run(
        path_folder / "clock_path.txt", 7, CLOCK_PATH_END)

    settled = CLOCK_SETTLED
    tx_edges = crossings(t, tx_pad, mean_level(t, tx_pad, settled), after=settled)
    rx_edges = crossings(t, rx_pad, mean_level(t, rx_pad, settled), after=settled)
    rail = mean_level(t, vdd_rx - vss_rx, settled)
    sampling = crossings(t, clkout, rail / 2, rising=True, after=settled + 0.2e-9)
    if len(tx_edges) < 8 or len(rx_edges) < 8 or len(sampling) < 4:
        raise SystemExit("lane: the forwarded clock does not toggle in the clock path run")
    launch = float(np.median(np.mod(tx_edges, UI)))
    phases = []
    for edge in sampling:
        before = rx_edges[rx_edges < edge]
        if before.size:
            phases.append(np.mod(edge - before[-1], UI))
    phase_code0 = float(np.median(phases))

    # replay of the spine output once settled, shifted to start at zero
    # The settled piece is a whole number of clock periods, so it is repeated: at ss with wire = 2
    # a line at code 63 has not reached a steady edge within one piece.
    keep = t >= settled
    replay_t = t[keep] - t[keep][0]
    replay_v = spine[keep]
    span = CLOCK_PATH_END - settled
    if abs(span / (2 * UI) - round(span / (2 * UI))) > 1e-6:
        raise SystemExit("lane: the replayed piece of the clock path is not a whole number of periods")
    step = max(1, replay_t.size // 3000)
    piece_t, piece_v = replay_t[::step], replay_v[::step]
    tiled_t = np.concatenate([piece_t] + [piece_t[1:] + tile * span for tile in range(1, REPLAY_TILES)])
    tiled_v = np.concatenate([piece_v] + [piece_v[1:]] * (REPLAY_TILES - 1))
    replay = pwl(zip(tiled_t, tiled_v))

    table_folder = folder / "deskew_table"
    table_folder.mkdir(exist_ok=True)
    deck = table_folder / "deskew_table.sp"
    deck.write_text(deskew_table_deck(corner, replay))
    run_ngspice(deck, table_folder / "deskew_table.log", "deskew table done")
    t, vectors = read_run(table_folder / "deskew_table.txt", len(TABLE_CODES) + 1, replay_end(replay))
    rx_vdd = corner.rx_vdd
    period = 2 * UI
    inputs = crossings(t, vectors[0], mean_level(t, vectors[0], 0.0), rising=True, after=0.2e-9)
    measured = []
    for index, code in enumerate(TABLE_CODES):
        edges = crossings(t, vectors[index + 1], rx_vdd / 2, rising=True, after=span)
        if len(edges) < 3 or np.any(np.abs(np.diff(edges) - period) > 0.2 * period):
            raise SystemExit(f"lane: deskew line at code {code} does not pass the clock")
        # the clock path is still drifting a little, so every line is read at the same late edges
        late = edges[edges > t[-1] - 3 * period]
        lags = [np.mod(edge - inputs[inputs < edge][-1], period) for edge in late]
        measured.append(float(np.median(lags)))

    # the table codes are a few steps apart, so each lies within half a period of the last
    measured = np.unwrap(np.array(measured) * 2 * np.pi / period) * period / (2 * np.pi)
    measured = measured - measured[0]
    if np.any(np.diff(measured) <= 0):
        raise SystemExit(f"lane: deskew table is not monotonic: {measured * 1e12} ps")
    delays = np.interp(np.arange(64), TABLE_CODES, measured)

    phases = np.mod(phase_code0 + delays, UI)
    distance = np.abs(phases - UI / 2)
    code = int(np.argmin(distance))
    return code, launch, float(phases[code]), float(delays[-1])


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner()
    folder = corner.folder
    transmit_vvp, receive_vvp = icarus.build(folder)

    code, launch, phase, line_range = choose_code(corner, folder)
    print(f"deskew_code = {code}")
    print(f"sampling_phase_ps = {phase * 1e12:.2f}")
    print(f"deskew_range_in_lane_ps = {line_range * 1e12:.2f}")

    # sending logic, then the transistor deck on its bits
    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    sent_lines, transmit_times, transmit_groups = transmit_logic(lane_folder, transmit_vvp)
    deck = lane_folder / "lane.sp"
    deck.write_text(lane_deck(corner, code, launch, transmit_times, transmit_groups))
    before = cpu_seconds()
    run_ngspice(deck, lane_folder / "lane.log", "lane done")
    deck_cpu = cpu_seconds() - before
    t, vectors = read_run(lane_folder / "lane.txt", 22, SIM_END)
    (tx_pad, rx_pad, vref, clkout, clock_rx_pad, vdd_tx, vss_tx, vdd_rx, vss_rx,
     i_tx_data, i_tx_clock, i_rx_data, i_rx_clock, rclk2) = vectors[:14]

    # demux outputs at the lane's own clk2, then des8to16 on the bits read
    try:
        groups = measure.read_at_edges(t, vectors[14:22], rclk2, corner.rx_vdd / 2, window=STABLE_WINDOW,
                                       end=SIM_END, min_edges=int((SIM_END - MEASURE_START) / (8 * UI)) - 2)
    except ValueError as error:
        raise SystemExit(f"lane: demux2to8 outputs: {error}") from None
    icarus.write_received(lane_folder / "rx_groups.txt", groups, MEASURE_START)
    received_lines = icarus.receive(receive_vvp, lane_folder, clock_phase=RECEIVE_PHASE + EDGE / 2,
                                    reset_end=SETTLE + EDGE / 2, drain=DRAIN)
    try:
        sent = measure.read_words(sent_lines)
        received, unstable, skip = icarus.read_received(received_lines)
        comparison = measure.compare_marked_bits(sent, received, unstable, skip=skip, min_bits=254)
    except ValueError as error:
        raise SystemExit(f"lane: bit comparison: {error}") from None

    # waveforms
    keep = t >= MEASURE_START
    origin, latencies = coarse_alignment(t[keep], rx_pad[keep], sent)
    eye = measure.search_eye(t[keep], rx_pad[keep], UI, sent, origin, latencies)
    plot_eye(folder / "eye.png", t[keep], rx_pad[keep], origin, eye, corner)

    supplies = [
        measure.Supply("tx_data", t, vdd_tx - vss_tx, i_tx_data),
        measure.Supply("rx_data", t, vdd_rx - vss_rx, i_rx_data),
        measure.Supply("tx_clock", t, vdd_tx - vss_tx, i_tx_clock, 1 / DATA_LANES),
        measure.Supply("rx_clock", t, vdd_rx - vss_rx, i_rx_clock, 1 / DATA_LANES),
    ]
    bits_in_window = int(round((SIM_END - MEASURE_START) / UI))
    energy = measure.energy_per_bit_pj(supplies, MEASURE_START, SIM_END, bits_in_window,
                                       current_sign=measure.OUT_OF_PLUS)
    ripple = measure.rail_ripple_mv([measure.Rail("sending", t, vdd_tx, vss_tx),
                                     measure.Rail("receiving", t, vdd_rx, vss_rx)], MEASURE_START, SIM_END)

    print(f"latency_bits = {comparison.latency}")
    print(f"unstable_bits = {int(np.count_nonzero(unstable[skip:]))}")
    print(f"eye_centre_ps = {eye.centre_ps:.2f}")
    print(f"rail_ripple_die = {0 if ripple.die == 'sending' else 1}")
    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"rail_ripple_mv = {ripple.mv:.2f}")
    print(f"cpu_s_per_bit = {deck_cpu / (SIM_END / UI):.3f}")

    model_eye = model_eye_height(corner, folder, t[keep], tx_pad[keep], sent, launch, eye.start)
    print(f"model_eye_height_mv = {model_eye:.2f}")
    print(f"model_eye_error_pct = {100 * abs(model_eye - eye.height_mv) / eye.height_mv:.2f}")
    print(f"bench_cpu_min = {(cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF)) / 60:.2f}")


def model_eye_height(corner, folder, t, tx_pad, sent, launch, start):
    """Model eye of the bits and aggressors that the transistor deck carried.

    Aggressor bit k left its pad at launch + k UI, so the aggressors' lead is read from the time at which
    the victim's bit 0 starts at the sending pad, which the eye alignment there gives. The
    victim's bits that reach the slicer before the transistor eye's window are left out of the
    model's eye as well.
    """
    origin, latencies = coarse_alignment(t, tx_pad, sent)
    sending = measure.search_eye(t, tx_pad, UI, sent, origin, latencies)
    offset = (sending.start - launch) / UI
    lead = int(round(offset))
    skip = max(0, int(np.ceil((MEASURE_START - start) / UI)))
    if abs(offset - lead) > 0.25 or lead < 0 or skip >= AGGRESSOR_BITS - lead:
        raise SystemExit(f"lane: victim bit 0 starts {offset:.2f} UI after the aggressors' first bit")
    victim = sent[:AGGRESSOR_BITS - lead]
    aggressor_bits = [prbs7(seed, AGGRESSOR_BITS) for seed in AGGRESSOR_SEEDS]
    try:
        return lane_model.predict_long_eye(corner, folder / "model", victim, aggressor_bits, skip=skip,
                                           aggressor_lead=lead)
    except ValueError as error:
        raise SystemExit(f"lane: model eye: {error}") from None


def plot_eye(path, t, v, origin, eye, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=90)
    span = 2 * UI
    phase = np.mod(t - origin - eye.centre_ps * 1e-12 + UI, span)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, (piece_v - corner.vdd - corner.rx_rail_offset) * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvspan(UI * 0.75e12, UI * 1.25e12, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input below the rail (mV)")
    axes.set_title(f"long mode, {corner.name}, wire = {corner.wire:g}: eye {eye.height_mv:.1f} mV over 0.5 UI",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def coarse_alignment(t, v, bits):
    """Bit-0 start time and a few latencies to search, from a correlation at UI spacing."""
    bits = np.asarray(bits, dtype=float) * 2 - 1
    count = int((t[-1] - t[0]) / UI) - 1
    best = None
    for step in range(16):
        times = t[0] + (np.arange(count) + step / 16) * UI
        samples = np.interp(times, t, v)
        samples = samples - samples.mean()
        for shift in range(0, bits.size - count):
            score = float(np.dot(samples, bits[shift:shift + count]))
            if best is None or score > best[0]:
                best = (score, step, shift)
    if best is None:
        raise SystemExit("lane: too few bits sent for the eye alignment")
    _, step, shift = best
    origin = t[0] + step / 16 * UI - shift * UI - UI / 2
    return origin, [-1, 0, 1]


if __name__ == "__main__":
    main()
