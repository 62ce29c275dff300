#!/usr/bin/env python3
"""Transistor lane of the slice at one corner, run by signoff as the command bench `lane`."""
import inspect
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks import clock_path  # noqa: E402
from decks.peaking import reset_code  # noqa: E402
from decks.slice_netlist import (  # noqa: E402
    DATA_LANES, DATA_SOURCE_OHM, EDGE, UI, Corner, bias_sources, channel_initial_conditions, includes,
    ctle_line, initial_conditions, nrz_points, prbs7, pwl, rail_levels, read_run, receiving_parameter, supplies,
    transmit_clocks)
from decks import slice_netlist  # noqa: E402
from benches.lane_logic import icarus  # noqa: E402
from model import bench, clock_timing, lane_model, measure, tb_params  # noqa: E402
from model.slicer import characterise_slicer  # noqa: E402
from tb import logic as logic_bench  # noqa: E402

MEASURE_START = 4e-9
SETTLE = 1.0e-9
RECEIVE_PHASE = 370e-12
STABLE_WINDOW = 10e-12
BRIDGE_DELAY = 1e-12
DRAIN = 5e-9
SIM_END = 22e-9
MIN_CLOCK_EDGES = int((SIM_END - MEASURE_START) / (2 * UI)) - 2
NGSPICE_TIMEOUT = 35 * 60   # one ngspice run; the lane deck takes about 20 CPU minutes, and signoff gives the bench 45

# ctle's outputs and bias node start at their working levels: with the pad at vref its outputs sit
# 0.191 to 0.201 V below the receiving rail and its bias node at 0.431 to 0.435 V at ss, tt and ff
CTLE_OUTPUT_DROP = 0.20
CTLE_BIAS_LEVEL = 0.43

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


def data_lane_receive(trim, peak):
    data = " ".join(f"rxd{bit}" for bit in range(8))
    trim_bits = " ".join(slice_netlist.trim_nodes(trim, "vdd_rx_data", "vss_rx"))
    ctle = ctle_line(peak, "rx_pad", "vref", "outp", "outn", "ibias_ctle", "vdd_rx_data", "vss_rx")
    return f"""
* data lane, receiving die
xrx_pad rx_pad vdd_rx vss_rx pad
xterm rx_pad vdd_rx_data vdd_rx_data vss_rx rx_termination
xladder ibias_ladder {trim_bits} vref vdd_rx_data vss_rx reference_ladder
{ctle}xslicer_even outp outn clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd outp outn clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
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
    """The aggressor lanes draw their line current from their own shares of the bumps, so their
    sources and far ends return to the planes and not through the victim's share."""
    text = "* aggressor lanes, PRBS7 on the victim's clock edges, long-mode levels behind 50 ohm\n"
    for index, seed in enumerate(AGGRESSOR_SEEDS, 1):
        levels = aggressor_levels(prbs7(seed, count), corner.vdd)
        text += (f"vaggressor{index} aggressor{index}_src 0 pwl({pwl(nrz_points(levels, launch, UI, EDGE))})\n"
                 f"raggressor{index} aggressor{index}_src aggressor{index}_tx 50\n"
                 f"caggressor{index}_tx aggressor{index}_tx vss_tx {{150f*cap_spread}}\n"
                 f"caggressor{index}_rx aggressor{index}_rx vss_rx {{150f*cap_spread}}\n"
                 f"raggressor{index}_far aggressor{index}_rx plane_vdd_rx {{50*{receiving_parameter(corner)}}}\n")
    return text


def transmit_logic(folder, vvp):
    """prbs_gen and ser16to8 on the sending die's word clock and clk2.

    The clocks rise 1 ps after the bench's sources cross mid-rail, as an adc bridge sensed
    them, and the bits leave 1 ps later, as the co-simulation handed them to its output bridges.
    """
    clock_delay = EDGE / 2 + BRIDGE_DELAY
    return icarus.transmit(vvp, folder, clock_delay=clock_delay, reset_end=SETTLE + clock_delay, stop=SIM_END)


LANE_SAVES = ("v(tx_pad) v(rx_pad) v(vref) v(clkout) v(clock_rx_pad) v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) "
              "i(vsense_tx_data) i(vsense_tx_clock) i(vsense_rx_data) i(vsense_rx_clock) v(rclk2) "
              + " ".join(f"v(rxd{bit})" for bit in range(8)) + " v(clkoutb) v(outp) v(outn)")
LANE_VECTORS = 25


def trim_tap(code):
    """Nominal depth of reference_ladder's tap below the rail at a trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << slice_netlist.TRIM_BITS:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {(1 << slice_netlist.TRIM_BITS) - 1}")
    return slice_netlist.TRIM_STEP * min(code, slice_netlist.TRIM_TAPS - 1)


def lane_deck(corner, code, trim, launch, transmit_times, transmit_groups, peak=None):
    """The lane's deck at deskew code `code` and trim code `trim`; the ctle's peaking code is the
    long mode's reset value unless `peak` is given."""
    peak = reset_code("long") if peak is None else peak
    saves = LANE_SAVES
    tx, rx = corner.vdd, corner.rx_vdd
    # vref starts at the trained tap: the ladder's 10 pF decoupling settles over about 90 ns, longer than the deck
    levels = {**rail_levels(corner), **clock_path.initial_levels(corner), "vref": rx - trim_tap(trim),
              "tx_pad": tx - 0.1, "rx_pad": rx - 0.1, "aggressor1_tx": tx - 0.1, "aggressor1_rx": rx - 0.1,
              "aggressor2_tx": tx - 0.1, "aggressor2_rx": rx - 0.1, "outp": rx - CTLE_OUTPUT_DROP,
              "outn": rx - CTLE_OUTPUT_DROP, "ibias_ctle": CTLE_BIAS_LEVEL}
    return (f"lane at {corner.name}\n" + includes(corner, *DECK_FILES) + supplies(corner)
            + bias_sources(corner, [("data_mux", "cml_mux", "vdd_tx_data"),
                                    ("data_driver", "cml_driver", "vdd_tx_data"),
                                    ("ladder", "reference_ladder", "vdd_rx_data"),
                                    ("ctle", "ctle", "vdd_rx_data")] + clock_path.BIASES)
            + transmit_clocks(corner)
            + icarus.source_lines(transmit_times, transmit_groups, corner.vdd, DATA_SOURCE_OHM)
            + data_lane_transmit() + clock_path.TRANSMIT
            + "xchannel tx_pad aggressor1_tx aggressor2_tx rx_pad aggressor1_rx aggressor2_rx 0 channel_long\n"
            + clock_path.CHANNEL
            + aggressors(corner, launch, AGGRESSOR_BITS)
            + data_lane_receive(trim, peak) + clock_path.demux_loads() + clock_path.receive(code)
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


def long_model(corner, folder, peak):
    """Long-mode characterisation and its link at the ctle's differential output at peaking code `peak`.

    A model that takes no peaking code would give the link at the pad, which is not what the
    slicers see, so the lane stops there.
    """
    if "code" not in inspect.signature(lane_model.long_model).parameters:
        raise SystemExit("lane: the model's long_model takes no peaking code, so it has no link at the ctle's output")
    return lane_model.long_model(corner, folder, code=peak)


def train(corner, folder, peak):
    """Deskew and trim codes that the logic finds when trained on the model of this corner.

    The model characterises the long mode with the ctle at peaking code `peak`, the slicer and the
    clock timing at the corner and writes the real-number models' parameters; the logic then trains
    in Icarus with all lanes alike. Lane 0's deskew code and the slice's trim code go into the
    transistor deck.
    """
    try:
        timing = clock_timing.characterise_clock(corner, folder)
        characterisation, link = long_model(corner, folder / "model", peak)
        slicer = characterise_slicer(corner, folder / "slicer")
        victim, _ = bench.patterns()
        params = tb_params.write(folder / "tb_params.txt", corner, characterisation, timing, slicer,
                                 taps=ladder_taps(corner, folder / "ladder"), victim=victim, skip=bench.PERIOD)
        result = logic_bench.train(params, folder / "training", mode="long")
    except ValueError as error:
        raise SystemExit(f"lane: training on the model: {error}") from None
    if result["state"] != "active":
        raise SystemExit(f"lane: the logic ended training {result['state']} with status {result['status']}")
    return result, timing, characterisation, link


def ladder_taps(corner, folder):
    from model import ladder

    return ladder.characterise_ladder(corner, folder)


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner()
    folder = corner.folder
    transmit_vvp, receive_vvp = icarus.build(folder)

    try:
        peak = reset_code("long")
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: peaking code: {error}") from None
    training, timing, characterisation, link = train(corner, folder, peak)
    code, trim = training["codes"][0], training["trim"]
    launch = timing.launch
    phase = float(np.mod(timing.pad_phase + timing.delays[code], UI))
    print(f"peak_code = {peak}")
    print(f"deskew_code = {code}")
    print(f"trim_code = {trim}")
    print(f"deskew_codes_spread = {max(training['codes']) - min(training['codes'])}")
    print(f"train_us = {training['train_us']:.3f}")
    print(f"sampling_phase_ps = {phase * 1e12:.2f}")
    print(f"deskew_range_in_lane_ps = {timing.delays[-1] * 1e12:.2f}")

    # sending logic, then the transistor deck on its bits
    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    sent_lines, transmit_times, transmit_groups = transmit_logic(lane_folder, transmit_vvp)
    deck = lane_folder / "lane.sp"
    deck.write_text(lane_deck(corner, code, trim, launch, transmit_times, transmit_groups, peak))
    before = cpu_seconds()
    run_ngspice(deck, lane_folder / "lane.log", "lane done")
    deck_cpu = cpu_seconds() - before
    t, vectors = read_run(lane_folder / "lane.txt", LANE_VECTORS, SIM_END)
    (tx_pad, rx_pad, vref, clkout, clock_rx_pad, vdd_tx, vss_tx, vdd_rx, vss_rx,
     i_tx_data, i_tx_clock, i_rx_data, i_rx_clock, rclk2) = vectors[:14]
    clkoutb, outp, outn = vectors[22:25]
    slicer_input = outp - outn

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

    # eyes at the slicer input and at the pad
    keep = t >= MEASURE_START
    origin, latencies = coarse_alignment(t[keep], slicer_input[keep], sent)
    eye = measure.search_eye(t[keep], slicer_input[keep], UI, sent, origin, latencies)
    plot_eye(folder / "eye.png", t[keep], slicer_input[keep], origin, eye, corner, peak)
    pad_origin, pad_latencies = coarse_alignment(t[keep], rx_pad[keep], sent)
    pad_eye = measure.search_eye(t[keep], rx_pad[keep], UI, sent, pad_origin, pad_latencies)

    supplies = [
        measure.Supply("tx_data", t, vdd_tx - vss_tx, i_tx_data),
        measure.Supply("rx_data", t, vdd_rx - vss_rx, i_rx_data),
        measure.Supply("tx_clock", t, vdd_tx - vss_tx, i_tx_clock, 1 / DATA_LANES),
        measure.Supply("rx_clock", t, vdd_rx - vss_rx, i_rx_clock, 1 / DATA_LANES),
    ]
    bits_in_window = int(round((SIM_END - MEASURE_START) / UI))
    energy = measure.energy_per_bit_pj(supplies, MEASURE_START, SIM_END, bits_in_window,
                                       current_sign=measure.OUT_OF_PLUS)
    rails = [measure.Rail("sending", t, vdd_tx, vss_tx), measure.Rail("receiving", t, vdd_rx, vss_rx)]
    ripple = measure.rail_ripple_mv(rails, MEASURE_START, SIM_END)
    # the sending rail against the receiving rail, which a single-ended pad and its reference see
    bounce = measure.rail_ripple_mv([measure.Rail("between", t, vdd_tx, vdd_rx)], MEASURE_START, SIM_END)

    print(f"latency_bits = {comparison.latency}")
    print(f"unstable_bits = {int(np.count_nonzero(unstable[skip:]))}")
    print(f"eye_centre_ps = {eye.centre_ps:.2f}")
    print(f"rail_ripple_die = {0 if ripple.die == 'sending' else 1}")
    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_pad_mv = {pad_eye.height_mv:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"rail_ripple_mv = {ripple.mv:.2f}")
    for rail in rails:
        print(f"rail_ripple_{rail.name}_mv = {measure.rail_ripple_mv([rail], MEASURE_START, SIM_END).mv:.2f}")
    print(f"rail_difference_mv = {bounce.mv:.2f}")
    print(f"cpu_s_per_bit = {deck_cpu / (SIM_END / UI):.3f}")

    # sampling instants against the eye's centre, on transistors and in the model, one aperture for both
    aperture = clock_timing.APERTURE_CENTRE
    measured = transistor_sampling_offsets(t, {"even": clkout, "odd": clkoutb}, vdd_rx - vss_rx,
                                           origin + eye.centre_ps * 1e-12, aperture)
    try:
        predicted, eye_centre = clock_timing.model_offsets_ui(timing, code, characterisation, link, aperture)
        slicer, sampling_error = measure.worst_sampling_error(measured, predicted)
    except ValueError as error:
        raise SystemExit(f"lane: model sampling instant: {error}") from None
    for name in measured:
        print(f"sampling_offset_{name}_ui = {measured[name]:.4f}")
        print(f"model_sampling_offset_{name}_ui = {predicted[name]:.4f}")
    print(f"model_eye_centre_after_clk8_ps = {eye_centre * 1e12:.2f}")
    print(f"assumed_aperture_centre_ps = {aperture * 1e12:.2f}")
    print(f"sampling_instant_odd = {1 if slicer == 'odd' else 0}")
    print(f"sampling_offset_ui = {measured[slicer]:.4f}")
    print(f"model_sampling_offset_ui = {predicted[slicer]:.4f}")
    print(f"sampling_instant_error_ui = {sampling_error:.4f}")

    model_eye = model_eye_height(link, t[keep], tx_pad[keep], sent, launch, eye.start)
    print(f"model_eye_height_mv = {model_eye:.2f}")
    print(f"model_eye_error_pct = {100 * abs(model_eye - eye.height_mv) / eye.height_mv:.2f}")
    print(f"bench_cpu_min = {(cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF)) / 60:.2f}")


def transistor_sampling_offsets(t, clocks, rail, eye_centre, aperture_centre):
    """Each slicer's sampling offset from the eye centre in UI over the measured window.

    The sampling instant is the slicer clock's rising edge through half the receiving rail plus
    the aperture centre, the same figure that the model's prediction takes.
    """
    keep = t >= MEASURE_START
    half = float(np.mean(rail[keep])) / 2
    offsets = {}
    for name, clock in clocks.items():
        try:
            offsets[name] = measure.sampling_offset_ui(t, clock, half, eye_centre, UI, aperture_centre,
                                                       start=MEASURE_START, stop=SIM_END, min_edges=MIN_CLOCK_EDGES)
        except ValueError as error:
            raise SystemExit(f"lane: {name} slicer's sampling instant: {error}") from None
    return offsets


def model_eye_height(link, t, tx_pad, sent, launch, start):
    """Model eye of the bits and aggressors that the transistor deck carried, on the link that
    long_model gives at the ctle's differential output, where the transistor eye is measured.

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
        return lane_model.long_eye_height(link, victim, aggressor_bits, skip=skip, aggressor_lead=lead)
    except ValueError as error:
        raise SystemExit(f"lane: model eye: {error}") from None


def plot_eye(path, t, v, origin, eye, corner, peak):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=90)
    span = 2 * UI
    phase = np.mod(t - origin - eye.centre_ps * 1e-12 + UI, span)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvspan(UI * 0.75e12, UI * 1.25e12, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input, outp - outn (mV)")
    axes.set_title(f"long mode, {corner.name}, wire = {corner.wire:g}, peaking code {peak}: "
                   f"eye {eye.height_mv:.1f} mV over 0.5 UI", fontsize=9)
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
