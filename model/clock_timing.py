"""Forwarded clock timing at the lane's slicers from the clock path at code 0 and the deskew table."""
from typing import NamedTuple

import numpy as np

from decks import clock_path
from decks.slice_netlist import (
    EDGE, ROOT, TRIM_NOMINAL, UI, bias_sources, channel_initial_conditions, crossings, includes, initial_conditions,
    ladder_line, mean_level, rail_levels, read_run, run_ngspice, supplies, transient_control, transmit_clocks)
from model import bench, characterise, lane_model, measure

CLOCK_PATH_END = 5e-9
CLOCK_SETTLED = 3.75e-9
TABLE_CODES = (0, 16, 32, 48, 63)
REPLAY_TILES = 3
REPLAY_HARMONICS = 24
CODES = 64
TIMEOUT = 35 * 60
DECK_FILES = ("channel/channel_long.sp", clock_path.CHANNEL_FILE)
CLOCK_PATH_SAVES = "v(clk8) v(clock_tx_pad) v(clock_rx_pad) v(spine_east_tap9) v(clkout) v(vdd_rx) v(vss_rx) v(clkoutb)"

# the sending clk8 source crosses mid-rail EDGE/2 after each of its edges starts, once a UI
CLK8_EDGE = EDGE / 2

# Middle of the slicer's aperture after its clock crosses half the rail, from the slicer bench
# at tt (aperture_centre_ps = 1.40). The lane's transistor offset and the model's prediction add
# this same figure, so it drops out of sampling_instant_error_ui.
APERTURE_CENTRE = 1.4e-12


class ClockTiming(NamedTuple):
    """Clock timing of a corner, in s.

    launch is the sending clock pad's mean crossing within [0, UI) of the deck's time, pad_phase
    the even slicer clock's rising edge after the receiving clock pad's mean crossing at code 0,
    slicer_clocks each slicer clock's rising edge through half the rail after the clk8 edge
    before it at code 0, delays the deskew line's extra delay over code 0 at every code,
    line_lag the line's output edge after its input's rising mean crossing at code 0, within one
    clock period, and duties the duty cycles at the line's output by name, as fractions of the
    period (read_clock_duty and read_table_duty).
    """

    launch: float
    pad_phase: float
    slicer_clocks: dict
    delays: object
    line_lag: float = float("nan")
    duties: dict = None


def clock_path_deck(corner, end=CLOCK_PATH_END):
    """Clock lane at code 0 with the real loads, for the launch time and the fixed clock delay."""
    levels = {**rail_levels(corner), **clock_path.initial_levels(corner), "vref": corner.rx_vdd - 0.1}
    return (f"lane clock path at {corner.name}\n" + includes(corner, *DECK_FILES) + supplies(corner)
            + bias_sources(corner, clock_path.BIASES + [("ladder", "reference_ladder", "vdd_rx_data")])
            + transmit_clocks(corner) + clock_path.TRANSMIT + clock_path.CHANNEL
            + clock_path.receive(0)
            + channel_initial_conditions(ROOT / clock_path.CHANNEL_FILE, "xclock_channel", corner.vdd - 0.1)
            + "\n* the lane's own slicers and demux as the deskew line's load\n"
            + ladder_line(TRIM_NOMINAL, "ibias_ladder", "vref", "vdd_rx_data", "vss_rx")
            + """xslicer_even vref vref clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd vref vref clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
xdemux q_even q_odd clkout clkoutb rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk2 vdd_rx_data vss_rx demux2to8
""" + clock_path.demux_loads() + initial_conditions(levels)
            + transient_control(end, "clock_path", CLOCK_PATH_SAVES, "clock path done", max_step=2e-12))


def deskew_table_deck(corner, replay):
    """Deskew lines on a replay of the spine's output, one for each code of TABLE_CODES."""
    text = f"lane deskew table at {corner.name}\n" + includes(corner, *DECK_FILES)
    text += f"vrail vdd_rx 0 {corner.rx_vdd}\nvground vss_rx 0 0\n"
    text += f"breplay spine_out vss_rx v={{{replay.expression}}}\n"
    for code in TABLE_CODES:
        bits = " ".join("vdd_rx" if (code >> bit) & 1 else "vss_rx" for bit in range(6))
        text += (f"xline{code} spine_out {bits} out{code} outb{code} phase{code} vdd_rx vss_rx deskew_line\n"
                 f"cout{code} out{code} vss_rx 4f\ncoutb{code} outb{code} vss_rx 4f\n")
    saves = "v(spine_out) " + " ".join(f"v(out{code})" for code in TABLE_CODES)
    return text + transient_control(replay.end, "deskew_table", saves, "deskew table done", max_step=2e-12)


class Replay(NamedTuple):
    """The spine's settled output as a Fourier series at the clock's harmonics, and the table's run time."""

    expression: str
    end: float


def fourier_replay(t, v, span, period=2 * UI, harmonics=REPLAY_HARMONICS, tiles=REPLAY_TILES):
    """Periodic replay of a piece `span` long, a whole number of clock periods.

    A PWL replay puts a breakpoint at every time step of the clock path run, and ngspice cuts its step
    after each one, so the table deck cost five times as much as with this smooth source. Twenty-four
    harmonics (192 GHz) and forty-eight give the same table within 0.01 ps.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16 or not np.all(np.isfinite(v)):
        raise ValueError("the replayed piece needs at least 16 finite points")
    if np.any(np.diff(t) <= 0) or t[0] > 0 or t[-1] < span * (1 - 1e-6):
        raise ValueError("the replayed piece must cover 0 to its span with rising time")
    cycles = span / period
    if span <= 0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError("the replayed piece is not a whole number of periods")
    cycles = int(round(cycles))
    points = 64 * cycles * harmonics
    grid = np.arange(points) * span / points
    spectrum = np.fft.rfft(np.interp(grid, t, v)) / points
    terms = [f"{spectrum[0].real:.6f}"]
    for harmonic in range(1, harmonics + 1):
        coefficient = 2 * spectrum[harmonic * cycles]
        terms.append(f"{abs(coefficient):.6e}*cos({2 * np.pi * harmonic / period:.6e}*time"
                     f"{np.angle(coefficient):+.6f})")
    return Replay(" + ".join(terms), tiles * span)


def after_clk8(edges):
    """Phase of each edge after the sending clk8 edge before it, in s within [0, UI)."""
    return np.mod(np.asarray(edges) - CLK8_EDGE, UI)


def circular_median(times, period=UI):
    """Median time within [0, period), taken about the times' circular mean."""
    return float(np.mod(measure.circular_median_ui(np.asarray(times) / period) * period, period))


def read_clock_path(path, count=8, end=CLOCK_PATH_END, tiles=REPLAY_TILES):
    """Clock lane at code 0: the launch phase, the slicer clocks' phases and the spine's replay.

    Returns (launch, pad_phase, slicer_clocks, replay, span). launch is the sending clock pad's
    mean crossing after clk8, pad_phase the even slicer clock's rising edge after the receiving
    clock pad's last mean crossing, and slicer_clocks the rising edge of each slicer clock saved
    (even on clkout, odd on clkoutb) after clk8, all within [0, UI). A run that saved no
    clkoutb has count 7 and gives the even clock alone. The replay holds the run from
    CLOCK_SETTLED to end, played tiles times over.
    """
    if count not in (7, 8):
        raise ValueError(f"a clock path run holds 7 or 8 vectors, not {count!r}")
    t, vectors = read_run(path, count, end)
    _, tx_pad, rx_pad, spine, clkout, vdd_rx, vss_rx = vectors[:7]
    settled = CLOCK_SETTLED
    tx_edges = crossings(t, tx_pad, mean_level(t, tx_pad, settled), after=settled)
    rx_edges = crossings(t, rx_pad, mean_level(t, rx_pad, settled), after=settled)
    half = mean_level(t, vdd_rx - vss_rx, settled) / 2
    clocks = {"even": clkout}
    if count == 8:
        clocks["odd"] = vectors[7]
    edges = {name: crossings(t, clock, half, rising=True, after=settled + 0.2e-9) for name, clock in clocks.items()}
    if len(tx_edges) < 8 or len(rx_edges) < 8 or any(len(found) < 4 for found in edges.values()):
        raise ValueError(f"{path}: the forwarded clock does not toggle in the clock path run")
    launch = circular_median(np.mod(tx_edges, UI))
    phases = []
    for edge in edges["even"]:
        before = rx_edges[rx_edges < edge]
        if before.size:
            phases.append(np.mod(edge - before[-1], UI))
    if not phases:
        raise ValueError(f"{path}: no slicer clock edge follows a receiving clock pad crossing")
    pad_phase = float(np.median(phases))
    slicer_clocks = {name: circular_median(after_clk8(found)) for name, found in edges.items()}

    # replay of the spine output once settled, shifted to start at zero
    # The lane's table runs three settled pieces long: at ss with wire = 2 a line at code 63 has not
    # reached a steady edge within one piece.
    keep = t >= settled
    span = end - settled
    replay = fourier_replay(t[keep] - t[keep][0], spine[keep], span, tiles=tiles)
    return launch, pad_phase, slicer_clocks, replay, span


def read_deskew_table(path, rx_vdd, end, span, with_lag=False):
    """Extra delay of the deskew line at every code over code 0, interpolated between TABLE_CODES.

    With with_lag, also the lag of the output at code 0 behind the input within one clock period.
    """
    t, vectors = read_run(path, len(TABLE_CODES) + 1, end)
    period = 2 * UI
    inputs = crossings(t, vectors[0], mean_level(t, vectors[0], 0.0), rising=True, after=0.2e-9)
    measured = []
    for index, code in enumerate(TABLE_CODES):
        edges = crossings(t, vectors[index + 1], rx_vdd / 2, rising=True, after=span)
        if len(edges) < 3 or np.any(np.abs(np.diff(edges) - period) > 0.2 * period):
            raise ValueError(f"{path}: deskew line at code {code} does not pass the clock")
        # the clock path is still drifting a little, so every line is read at the same late edges
        late = edges[edges > t[-1] - 3 * period]
        lags = [np.mod(edge - inputs[inputs < edge][-1], period) for edge in late]
        measured.append(float(np.median(lags)))

    # the table codes are a few steps apart, so each lies within half a period of the last
    lag = measured[0]
    measured = np.unwrap(np.array(measured) * 2 * np.pi / period) * period / (2 * np.pi)
    measured = measured - measured[0]
    if np.any(np.diff(measured) <= 0):
        raise ValueError(f"{path}: deskew table is not monotonic: {measured * 1e12} ps")
    delays = np.interp(np.arange(CODES), TABLE_CODES, measured)
    return (delays, float(lag)) if with_lag else delays


def period_share(starts, middles, least=3):
    """Mean share of the clock period from each start to the one middle before the next start,
    over the whole periods between the starts."""
    starts = np.asarray(starts, dtype=float)
    middles = np.asarray(middles, dtype=float)
    if starts.size < least + 1:
        raise ValueError(f"{max(starts.size - 1, 0)} whole clock periods, fewer than {least}")
    periods = np.diff(starts)
    if not np.all(np.isfinite(periods)) or np.any(np.abs(periods - 2 * UI) > 0.2 * 2 * UI):
        raise ValueError("the clock's period is not 2 UI")
    shares = []
    for first, following in zip(starts[:-1], starts[1:]):
        inside = middles[(middles > first) & (middles < following)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} crossings between two rising edges, not one")
        shares.append(inside[0] - first)
    return float(np.sum(shares) / np.sum(periods))


def duty_cycle(t, v, level, start):
    """High time over the whole periods after start, from the first rising crossing of level."""
    return period_share(crossings(t, v, level, rising=True, after=start),
                        crossings(t, v, level, rising=False, after=start))


def slicer_duty_cycle(t, even, odd, level, start):
    """Share of the period from each rising edge of the even slicer clock to the odd one's after it,
    the duty cycle that both slicers see, since each samples on its own clock's rising edge."""
    return period_share(crossings(t, even, level, rising=True, after=start),
                        crossings(t, odd, level, rising=True, after=start))


def read_clock_duty(path, end=CLOCK_PATH_END):
    """Duty cycles at the deskew line's output at code 0 with the lane's loads, from the settled part
    of the clock path run: clkout's own and the slicer clocks' (clkout rising to clkoutb rising)."""
    t, vectors = read_run(path, 8, end)
    clkout, vdd_rx, vss_rx, clkoutb = vectors[4:8]
    half = mean_level(t, vdd_rx - vss_rx, CLOCK_SETTLED) / 2
    return {"path_clkout": duty_cycle(t, clkout, half, CLOCK_SETTLED),
            "path_slicer_clocks": slicer_duty_cycle(t, clkout, clkoutb, half, CLOCK_SETTLED)}


def read_table_duty(path, rx_vdd, end, span, periods=4):
    """Duty cycle of each table line's clkout at half the rail over the run's last periods, after span.

    At ss a line's duty cycle settles more slowly than its delay: at code 63 it rose by 0.4 % between
    0.85 ns and 1.6 ns into the table run, and was steady after that.
    """
    t, vectors = read_run(path, len(TABLE_CODES) + 1, end)
    start = max(span, end - periods * 2 * UI)
    return {f"table_code{code}": duty_cycle(t, vectors[index + 1], rx_vdd / 2, start)
            for index, code in enumerate(TABLE_CODES)}


def duty_cycles_at_codes(duties):
    """Duty cycles at the deskew line's output at each table code, as the slicers see them.

    Each of the clock path's figures at code 0, taken with the lane's slicers and demux as loads, is
    moved by the change of the table line's duty cycle from code 0, as sampling_instants moves the
    slicer clocks by the table's delays. The table's lines drive 4 fF, and at ss their duty cycle at
    code 0 lay 1.4 % below the clock path's, so their own figures are not used alone.
    """
    moved = {}
    for name in ("path_clkout", "path_slicer_clocks"):
        for code in TABLE_CODES:
            change = duties[f"table_code{code}"] - duties["table_code0"]
            moved[f"{name.removeprefix('path_')}_code{code}"] = duties[name] + change
    return moved


def duty_error(duties):
    """Largest distance of any duty cycle from a half, as a fraction of the period."""
    values = np.asarray(list(duties.values()) if isinstance(duties, dict) else list(duties), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any((values <= 0) | (values >= 1)):
        raise ValueError(f"duty cycles must be fractions of the period, got {values!r}")
    return float(np.max(np.abs(values - 0.5)))


def largest_step(delays):
    """Largest delay step between neighbouring codes; on the table's delays, which are interpolated
    between TABLE_CODES, the mean step of its steepest stretch."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a deskew step needs two or more finite delays")
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise ValueError(f"deskew delays do not rise with the code: {delays * 1e12} ps")
    return float(steps.max())


def characterise_clock(corner, folder, end=CLOCK_PATH_END, tiles=REPLAY_TILES):
    """Run the clock path at code 0 and the deskew table in folder and read them.

    The clock path runs to end, and its piece from CLOCK_SETTLED on is replayed tiles times into the table.
    """
    path_folder = folder / "clock_path"
    path_folder.mkdir(parents=True, exist_ok=True)
    deck = path_folder / "clock_path.sp"
    deck.write_text(clock_path_deck(corner, end))
    run_ngspice(deck, path_folder / "clock_path.log", "clock path done", TIMEOUT)
    launch, pad_phase, slicer_clocks, replay, span = read_clock_path(path_folder / "clock_path.txt", end=end,
                                                                     tiles=tiles)
    duties = read_clock_duty(path_folder / "clock_path.txt", end)

    table_folder = folder / "deskew_table"
    table_folder.mkdir(parents=True, exist_ok=True)
    deck = table_folder / "deskew_table.sp"
    deck.write_text(deskew_table_deck(corner, replay))
    run_ngspice(deck, table_folder / "deskew_table.log", "deskew table done", TIMEOUT)
    delays, lag = read_deskew_table(table_folder / "deskew_table.txt", corner.rx_vdd, replay.end, span, with_lag=True)
    duties.update(read_table_duty(table_folder / "deskew_table.txt", corner.rx_vdd, replay.end, span))
    return ClockTiming(launch, pad_phase, slicer_clocks, delays, lag, duties)


def sampling_instants(timing, code, aperture_centre=APERTURE_CENTRE):
    """Each slicer's sampling instant after the sending clk8 edge at code, in s within [0, UI).

    The line's extra delay at a code is read on clkout and taken for clkoutb too.
    """
    if not np.isfinite(aperture_centre):
        raise ValueError(f"aperture centre must be finite, got {aperture_centre!r}")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < len(timing.delays):
        raise ValueError(f"deskew code must be an integer in 0..{len(timing.delays) - 1}, got {code!r}")
    return {name: float(np.mod(edge + timing.delays[code] + aperture_centre, UI))
            for name, edge in timing.slicer_clocks.items()}


def data_launch(step_delay, rise_input):
    """Sending data pad's edge after the clk8 edge before it, in s within [0, UI), from the model's
    step run (its edge step_delay after the mux inputs change at rise_input)."""
    if not np.isfinite(step_delay) or abs(rise_input / UI - round(rise_input / UI)) > 1e-6:
        raise ValueError(f"step run delay {step_delay!r} or input time {rise_input!r} cannot place the edge")
    return float(np.mod(rise_input + step_delay - CLK8_EDGE, UI))


def predicted_offsets_ui(timing, code, eye_centre, aperture_centre=APERTURE_CENTRE):
    """Model's signed offset of each slicer's sampling instant from the eye centre in UI, wrapped;
    eye_centre is the model's eye centre at the receiving pad after the sending clk8 edge."""
    if not np.isfinite(eye_centre):
        raise ValueError(f"eye centre must be finite, got {eye_centre!r}")
    return {name: measure.wrap_ui((instant - eye_centre) / UI)
            for name, instant in sampling_instants(timing, code, aperture_centre).items()}


def model_offsets_ui(timing, code, characterisation, link, aperture_centre=APERTURE_CENTRE):
    """Model's sampling offset of each slicer at code, and its eye centre after clk8 in s.

    The eye centre comes from the long-mode link on the model's own bit patterns, placed after
    clk8 by the step run's launch, so nothing of the lane deck enters the prediction.
    """
    victim, aggressor_bits = bench.patterns()
    launch = data_launch(characterisation["modes"]["long"]["delay"], characterise.RISE_INPUT)
    centre = launch + lane_model.eye_centre_after_launch(link, victim, aggressor_bits, skip=bench.PERIOD)
    return predicted_offsets_ui(timing, code, centre, aperture_centre), centre
