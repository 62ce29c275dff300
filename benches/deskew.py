#!/usr/bin/env python3
"""Deskew line on the forwarded clock, run by signoff as the command bench `deskew`."""
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import CTLE_BIAS_LEVEL, CTLE_OUTPUT_DROP  # noqa: E402
from decks import clock_path  # noqa: E402
from decks import slice_netlist  # noqa: E402
from decks.peaking import reset_code  # noqa: E402
from decks.slice_netlist import (  # noqa: E402
    EDGE, TRIM_NOMINAL, TRIM_STEP, UI, Corner, bias_sources, channel_initial_conditions, clock_source, crossings,
    ctle_line, includes, initial_conditions, ladder_line, nrz_points, prbs7, pwl, rail_levels, read_run, supplies)

PERIOD = 2 * UI
CODES = 64
NGSPICE_TIMEOUT = 30 * 60
MAX_STEP = 2e-12

# schedule
# The clock lane starts from its working levels and reaches the deskew line after 1.2 ns at tt and 1.7 ns
# at ss with wire = 2, and its period there settles within 1 ns more. Its duty cycle takes longer: the sending
# driver's bias and the 20 mm line's mean settle over several nanoseconds, and the receiver's averaged threshold
# follows them: with the sweep from 2.3 ns, codes 0 to 3 gave 44.2 to 46.7 % at the line's output at ff with
# passives +15 % (wire = 1) and 46.5 to 47.5 % at ss and 0 C, and every code after about 4.5 ns 48.2 % or more.
# The sweep therefore starts 2.4 ns later, where the worst codes there give 48.84 % and 49.25 %.
SETTLE = 2.4e-9
CHECK_START = 2.2e-9 + SETTLE
DELAY_START = 2.3e-9 + SETTLE
FIRST_CHANGE = 2.6e-9 + SETTLE
CODE_WINDOW = 3.5 * UI      # every stage sees one whole edge within a code, whatever the clock phase
CODE_SETTLE = 30e-12
LOOKBACK = 1                # stages ahead of a segment that must also have switched under its code
TAIL = 16 * UI              # code 63 holds this much longer, so that its bits leave demux2to8
CODE_SOURCE_OHM = 1000

# data into the slicers, 50 mV either side of the nominal reference, one bit a code window
DATA_CENTRE = TRIM_NOMINAL * TRIM_STEP
DATA_SWING = 0.05
DATA_SEED = 0x2d
DATA_GUARD = 20e-12         # samples this close to a data crossing are not judged
WORD_STABLE = 10e-12        # a demux output that moves this close to the clk2 edge is wrong
LATENCIES = range(0, 33)

# line taps at every stage; odd stages invert
TAPS = tuple(f"xdeskew.line{stage}" for stage in range(27)) + ("xdeskew.tail", "clkout")
TAP_INVERTS = tuple(stage % 2 == 1 for stage in range(27)) + (False, False)


class BenchFailure(Exception):
    pass


# measurements

def segment_delays(changes, stop, taps, settle=CODE_SETTLE, lookback=LOOKBACK):
    """Delay of each tap-to-tap segment of the line at each code, codes by segments.

    taps holds the crossing times of one edge at each tap, in line order, each segment shorter
    than a clock period. A segment counts for a code when its edge left the tap `lookback` taps
    before it after the code settled and reached the tap after it before the next change, so the
    loads it drives and the edge that it receives saw that code alone. The figure is the mean
    over such edges. changes: start of each code (changes[0] for code 0), stop: end of the last code.
    """
    changes = np.asarray(changes, dtype=float)
    if changes.size < 2 or np.any(np.diff(changes) <= 0):
        raise BenchFailure("code changes must be at least two and rising")
    if len(taps) < 2:
        raise BenchFailure("a line needs at least two taps")
    taps = [np.asarray(edges, dtype=float) for edges in taps]
    ends = np.append(changes[1:], stop)
    table = np.zeros((changes.size, len(taps) - 1))
    for code, (begin, end) in enumerate(zip(changes, ends)):
        for segment in range(len(taps) - 1):
            start, after = taps[segment], taps[segment + 1]
            values = []
            for leave in start[(start >= begin) & (start < end)]:
                origin = leave
                for earlier in taps[max(segment - lookback, 0):segment][::-1]:
                    previous = earlier[earlier <= origin]
                    origin = previous[-1] if previous.size else -np.inf
                arrival = after[after > leave]
                if arrival.size == 0 or origin < begin + settle or arrival[0] > end:
                    continue
                values.append(arrival[0] - leave)
            if not values:
                raise BenchFailure(f"no edge crosses segment {segment} within code {code}")
            if max(values) > 0.8 * PERIOD:
                raise BenchFailure(f"segment {segment} takes {max(values) * 1e12:.1f} ps at code {code}, "
                                   f"too close to a clock period to follow")
            table[code, segment] = np.mean(values)
    return table


def high_times(changes, stop, rising, falling):
    """Mean high time at a node within each code, from each rising edge to the next falling one."""
    ends = np.append(np.asarray(changes[1:], dtype=float), stop)
    times = []
    for code, (begin, end) in enumerate(zip(changes, ends)):
        values = []
        for rise in rising[(rising >= begin) & (rising < end)]:
            fall = falling[falling > rise]
            if fall.size and fall[0] <= end:
                values.append(fall[0] - rise)
        if not values:
            raise BenchFailure(f"no whole high time within code {code}")
        times.append(np.mean(values))
    return np.array(times)


def output_duty(high_in, rise_delays, fall_delays):
    """Duty cycle at the line's output in percent: the input high time moved by the two delays."""
    return 100 * (np.asarray(high_in) + np.asarray(fall_delays) - np.asarray(rise_delays)) / PERIOD


def sweep_figures(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise BenchFailure(f"expected {CODES} finite delays, got {delays.size}")
    steps = np.diff(delays)
    return {"range_ps": (delays[-1] - delays[0]) * 1e12, "max_step_ps": steps.max() * 1e12,
            "min_step_ps": steps.min() * 1e12, "range_ui": (delays[-1] - delays[0]) / UI}


def worst_duty(duties):
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise BenchFailure("no duty cycle measured")
    return float(duties[np.argmax(np.abs(duties - 50))])


def expected_bits(samples, t, positive, negative, guard=DATA_GUARD):
    """Bit that a slicer should take at each sampling time from its two inputs, or -1 where they
    cross within guard."""
    difference = np.asarray(positive) - np.asarray(negative)
    transitions = crossings(t, difference, 0.0)
    bits = []
    for sample in samples:
        if transitions.size and np.min(np.abs(transitions - sample)) < guard:
            bits.append(-1)
        else:
            bits.append(int(np.interp(sample, t, difference) > 0))
    return np.array(bits, dtype=int)


def read_words(t, outputs, level, word_edges, stable=WORD_STABLE):
    """d0..d7 at each clk2 edge; a bit that moves within `stable` of the edge reads as -1."""
    words = []
    for edge in word_edges:
        word = []
        for v in outputs:
            at, before, after = (np.interp(x, t, v) > level for x in (edge, edge - stable, edge + stable))
            word.append(int(at) if at == before == after else -1)
        words.append(word)
    return np.array(words, dtype=int).reshape(len(word_edges), len(outputs))


def demux_errors(sample_times, expected, word_edges, words, latencies=LATENCIES):
    """Wrong bits over all words at the best fixed latency.

    The word at a clk2 edge holds the eight samples that end `latency` samples before the last
    sample ahead of that edge, d0 the earliest. Samples that are not judged (-1) are skipped,
    an unstable output bit counts as wrong, and a word whose samples are not all present is
    not used. Returns (errors, bits compared, latency).
    """
    sample_times = np.asarray(sample_times, dtype=float)
    expected = np.asarray(expected, dtype=int)
    words = np.asarray(words, dtype=int)
    if sample_times.size != expected.size or words.shape != (len(word_edges), 8):
        raise BenchFailure("samples and words do not match in size")
    if sample_times.size == 0 or len(word_edges) == 0:
        raise BenchFailure("no samples or no words to compare")
    best = None
    for latency in latencies:
        errors = 0
        compared = 0
        for edge, word in zip(word_edges, words):
            last = int(np.searchsorted(sample_times, edge)) - latency
            first = last - 8
            if first < 0 or last > sample_times.size:
                continue
            wanted = expected[first:last]
            judged = wanted >= 0
            errors += int(np.sum(word[judged] != wanted[judged]))
            compared += int(np.sum(judged))
        if compared == 0:
            continue
        if best is None or errors < best[0]:
            best = (errors, compared, latency)
    if best is None:
        raise BenchFailure("no word lines up with the samples")
    return best


def compared_samples(sample_times, word_edges, latency):
    """Mask of the samples that some word holds at this latency."""
    mask = np.zeros(len(sample_times), dtype=bool)
    for edge in word_edges:
        last = int(np.searchsorted(sample_times, edge)) - latency
        if last - 8 >= 0 and last <= len(sample_times):
            mask[last - 8:last] = True
    return mask


def missing_words(word_edges, begin, end):
    """clk2 edges short of one every eight UI between begin and end."""
    expected = int((end - begin) / (8 * UI)) - 1
    return max(0, expected - len(word_edges))


def covered(samples, expected, even, odd, changes, stop):
    """Every code must have at least one judged bit from each slicer; expected is -1 for a sample
    that is not judged or that no word holds."""
    ends = np.append(np.asarray(changes[1:], dtype=float), stop)
    judged = {float(time) for time, bit in zip(samples, expected) if bit >= 0}
    for code, (begin, end) in enumerate(zip(changes, ends)):
        for name, times in (("even", even), ("odd", odd)):
            inside = times[(times >= begin) & (times < end)]
            if not any(float(time) in judged for time in inside):
                raise BenchFailure(f"code {code} has no judged bit on the {name} slicer")


# deck

def code_sources(corner, changes):
    """Code bits from the bench, each a PWL with real edges behind 1 kohm."""
    text = "* deskew code, one source a bit\n"
    for bit in range(6):
        values = [((code >> bit) & 1) * corner.rx_vdd for code in range(len(changes))]
        points = [(0.0, values[0])]
        for code in range(1, len(changes)):
            if values[code] != values[code - 1]:
                points += [(changes[code] - EDGE / 2, values[code - 1]), (changes[code] + EDGE / 2, values[code])]
        points.append((changes[-1] + 1e-9, values[-1]))
        text += (f"vcode{bit} code{bit}_source vss_rx pwl({pwl(points)})\n"
                 f"rcode{bit} code{bit}_source code{bit} {CODE_SOURCE_OHM}\n")
    return text


def data_pattern(stop):
    """Data changes with the codes, so that a code window holds one data crossing at most, at its
    start, and at least two consecutive samples, one from each slicer, are judged in every code."""
    origin = FIRST_CHANGE - CODE_WINDOW
    count = int((stop - origin) / CODE_WINDOW) + 2
    bits = prbs7(DATA_SEED, count)
    levels = [DATA_SWING * (2 * bit - 1) for bit in bits]
    return pwl(nrz_points(levels, origin, CODE_WINDOW, EDGE))


def lane_receive():
    """clock_path.receive with the lane's code pins on the bench's code nodes."""
    text = clock_path.receive(0, lane_rail="vdd_rx_line")
    pattern = re.compile(r"^xdeskew (\S+)(?: \S+){6} clkout clkoutb phase (\S+) (\S+) deskew_line$", re.MULTILINE)
    codes = " ".join(f"code{bit}" for bit in range(6))
    text, count = pattern.subn(rf"xdeskew \1 {codes} clkout clkoutb phase \2 \3 deskew_line", text)
    if count != 1:
        raise SystemExit("deskew: the lane's deskew_line was not found in clock_path.receive")
    return text


SAVES = (["v(clock_rx_pad)", "v(rclk8)", "v(spine_east_tap9)"] + [f"v({tap})" for tap in TAPS]
         + ["v(clkoutb)", "v(data)", "v(vref)", "v(outp)", "v(outn)", "v(rclk2)"]
         + [f"v(d{bit})" for bit in range(8)]
         + ["v(vdd_rx_line)", "v(vss_rx)", "i(vsense_rx_line)"])


BIASES = clock_path.BIASES + [("ladder", "reference_ladder", "vdd_rx_data"), ("ctle", "ctle", "vdd_rx_data")]


def deck(corner, changes, stop, peak=None):
    """The bench's deck; the ctle's peaking code is the long mode's reset value unless `peak` is given."""
    peak = reset_code("long") if peak is None else peak
    rx = corner.rx_vdd
    levels = {**rail_levels(corner), **clock_path.initial_levels(corner), "vdd_rx_line": rx,
              "vref": rx - DATA_CENTRE, "data": rx - DATA_CENTRE - DATA_SWING, "outp": rx - CTLE_OUTPUT_DROP,
              "outn": rx - CTLE_OUTPUT_DROP, "ibias_ctle": CTLE_BIAS_LEVEL}
    words = " ".join(f"d{bit}" for bit in range(8))
    ctle = ctle_line(peak, "data", "vref", "outp", "outn", "ibias_ctle", "vdd_rx_data", "vss_rx")
    saves = " ".join(SAVES)
    return (f"deskew bench at {corner.name}\n" + includes(corner, clock_path.CHANNEL_FILE) + supplies(corner)
            + "vsense_rx_line vdd_rx vdd_rx_line 0\n"
            + bias_sources(corner, BIASES)
            + "* sending die clock\n" + clock_source("clk8", "clk8", "vss_tx", PERIOD, corner.vdd)
            + clock_source("clk8n", "clk8n", "vss_tx", PERIOD, corner.vdd, invert=True)
            + clock_path.TRANSMIT + clock_path.CHANNEL + lane_receive()
            + code_sources(corner, changes)
            + f"""
* the lane's reference at its nominal code
{ladder_line(TRIM_NOMINAL, "ibias_ladder", "vref", "vdd_rx_data", "vss_rx")}* data, a slow known pattern behind 50 ohm into a pad, centred 100 mV below the rail by its own source
vcentre vdd_rx_data data_centre {DATA_CENTRE:.4f}
vdata data_source data_centre pwl({data_pattern(stop)})
rdata data_source data 50
xdata_pad data vdd_rx vss_rx pad

* the lane's ctle, slicers and demux on the deskewed clocks
{ctle}xslicer_even outp outn clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd outp outn clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
xdemux q_even q_odd clkout clkoutb {words} rclk2 vdd_rx_data vss_rx demux2to8
""" + "".join(f"cd{bit} d{bit} vss_rx 1f\n" for bit in range(8)) + "crclk2 rclk2 vss_rx 4f\ncphase phase vss_rx 1f\n"
            + initial_conditions(levels)
            + channel_initial_conditions(ROOT / clock_path.CHANNEL_FILE, "xclock_channel", corner.vdd - 0.1)
            + f"""
.control
set norefvalue
option noinit
option method=gear
save {saves}
tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic
wrdata deskew.txt {saves}
echo deskew done
.endc
.end
""")


def simulate(corner, folder, changes, stop):
    path = folder / "deskew.sp"
    path.write_text(deck(corner, changes, stop))
    slice_netlist.run_ngspice(path, folder / "deskew.log", "deskew done", NGSPICE_TIMEOUT)
    t, vectors = read_run(folder / "deskew.txt", len(SAVES), stop)
    return t, dict(zip(SAVES, vectors))


def swing_report(t, waves, after):
    keep = t >= after
    names = ("v(clock_rx_pad)", "v(rclk8)", "v(spine_east_tap9)", "v(xdeskew.line0)", "v(clkout)")
    return ", ".join(f"{name} {1e3 * np.ptp(waves[name][keep]):.0f} mV" for name in names)


def tap_crossings(t, waves, level, rising):
    """Crossings of one edge through the line: rising at line0 (or falling) and alternating."""
    return [crossings(t, waves[f"v({tap})"], level, rising=rising != inverts) for tap, inverts in zip(TAPS, TAP_INVERTS)]


def main():
    corner = Corner()
    folder = corner.folder
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    where = f"at {corner.name}, wire = {corner.wire:g}"

    changes = [0.0] + [FIRST_CHANGE + (code - 1) * CODE_WINDOW for code in range(1, CODES)]
    stop = changes[-1] + CODE_WINDOW + TAIL
    t, waves = simulate(corner, folder, changes, stop)
    line_rail = waves["v(vdd_rx_line)"] - waves["v(vss_rx)"]
    rail = float(np.mean(line_rail[t >= CHECK_START]))
    reference = slice_netlist.mean_level(t, waves["v(vdd_rx_line)"] - waves["v(vref)"], CHECK_START)
    level = rail / 2
    windows = [DELAY_START] + changes[1:]

    entries = crossings(t, waves["v(xdeskew.line0)"], level, rising=True, after=CHECK_START)
    if entries.size < (stop - CHECK_START) / PERIOD - 2 or np.any(np.abs(np.diff(entries) - PERIOD) > 0.1 * PERIOD):
        raise SystemExit(f"deskew: the forwarded clock does not reach the deskew line steadily {where} "
                         f"({swing_report(t, waves, CHECK_START)})")
    try:
        # code 63 is read over one window like the others, not over the tail
        end = changes[-1] + CODE_WINDOW
        rise = segment_delays(windows, end, tap_crossings(t, waves, level, True)).sum(axis=1)
        fall = segment_delays(windows, end, tap_crossings(t, waves, level, False)).sum(axis=1)
        figures = sweep_figures(rise)
        high = high_times(windows, end, crossings(t, waves["v(xdeskew.line0)"], level, rising=True),
                          crossings(t, waves["v(xdeskew.line0)"], level, rising=False))
        duty = worst_duty(output_duty(high, rise, fall))

        # slicer samples on both clocks, judged against the ctle's outputs from CHECK_START on;
        # the word before it holds unjudged samples, so that the first samples of code 0 fill a word
        even = crossings(t, waves["v(clkout)"], level, rising=True, after=CHECK_START - 8 * UI)
        odd = crossings(t, waves["v(clkoutb)"], level, rising=True, after=CHECK_START - 8 * UI)
        samples = np.sort(np.concatenate([even, odd]))
        expected = expected_bits(samples, t, waves["v(outp)"], waves["v(outn)"])
        expected[samples < CHECK_START] = -1
        word_edges = crossings(t, waves["v(rclk2)"], level, rising=True, after=CHECK_START)
        word_edges = word_edges[word_edges < t[-1] - WORD_STABLE]
        outputs = [waves[f"v(d{bit})"] for bit in range(8)]
        words = read_words(t, outputs, level, word_edges)
        errors, compared, latency = demux_errors(samples, expected, word_edges, words)
        errors += 8 * missing_words(word_edges, CHECK_START, t[-1])
        used = np.where(compared_samples(samples, word_edges, latency), expected, -1)
        covered(samples, used, even, odd, [CHECK_START] + changes[1:], stop)
    except BenchFailure as failure:
        raise SystemExit(f"deskew: {failure} {where}") from None

    last = t >= changes[-1]
    power = float(np.trapezoid((line_rail * waves["i(vsense_rx_line)"])[last], t[last]) / (t[last][-1] - t[last][0]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)

    print(f"range_ps = {figures['range_ps']:.2f}")
    print(f"max_step_ps = {figures['max_step_ps']:.3f}")
    print(f"min_step_ps = {figures['min_step_ps']:.3f}")
    print(f"range_ui = {figures['range_ui']:.3f}")
    print(f"demux_errors = {errors}")
    print(f"demux_bits = {compared}")
    print(f"demux_latency_bits = {latency}")
    print(f"clock_duty_pct = {duty:.2f}")
    print(f"delay_code0_ps = {rise[0] * 1e12:.2f}")
    print(f"reference_mv = {reference * 1e3:.2f}")
    print(f"line_power_code63_mw = {abs(power) * 1e3:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
