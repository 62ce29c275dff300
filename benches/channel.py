#!/usr/bin/env python3
"""Short-mode driver and channel at one corner, run by signoff as the command bench `channel`, and the record
of make sweep-ctle-codes (channel.py record FOLDER RECORD COMMIT CORNER...)."""
import datetime
import hashlib
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks import peaking, slice_netlist  # noqa: E402
from decks.slice_netlist import (  # noqa: E402
    DATA_SOURCE_OHM, EDGE, TRIM_NOMINAL, UI, Corner, bias_sources, channel_initial_conditions, crossings, ctle_line,
    includes, initial_conditions, ladder_line, mean_level, nrz_points, prbs7, pwl, rail_levels, read_run, supplies,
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
SAVES = "v(tx_pad) v(rx_pad) v(vref) v(outp) v(outn) v(clk_even) v(q_even) v(q_odd) v(vdd_tx) v(vss_tx)"

# equaliser outputs 0.19 to 0.20 V below the receiving rail, bias diode near 0.43 V
CTLE_DROP = 0.20
CTLE_BIAS_LEVEL = 0.43
CODE_VARIABLE = "CTLE_CODE"


def peak_code(environ=None):
    """The equaliser's peaking code: CTLE_CODE when it is set, else the short mode's reset value."""
    environ = os.environ if environ is None else environ
    value = environ.get(CODE_VARIABLE)
    if value is None:
        try:
            return peaking.reset_code("short")
        except (OSError, ValueError) as error:
            raise SystemExit(f"channel: no short-mode peaking code: {error}") from None
    if not re.fullmatch(r"[0-3]", value):
        raise SystemExit(f"channel: {CODE_VARIABLE}={value!r} is not a peaking code from 0 to 3")
    return int(value)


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


def receive(corner, sample, code):
    """Unterminated pad through the equaliser into both slicers; sample is the time of the first
    rising edge of clk_even."""
    rx = corner.rx_vdd
    ladder = ladder_line(TRIM_NOMINAL, "ibias_ladder", "vref", "vdd_rx_data", "vss_rx")
    ctle = ctle_line(code, "rx_pad", "vref", "outp", "outn", "ibias_ctle", "vdd_rx_data", "vss_rx")
    return f"""
* data lane, receiving die, short mode
xrx_pad rx_pad vdd_rx vss_rx pad
xterm rx_pad vss_rx vdd_rx_data vss_rx rx_termination
{ladder}{ctle}xslicer_even outp outn clk_even q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd outp outn clk_odd q_odd qb_odd vdd_rx_data vss_rx strongarm

* demux2to8 inputs
cq_even q_even vss_rx {{1f*cap_spread}}
cqb_even qb_even vss_rx {{0.15f*cap_spread}}
cq_odd q_odd vss_rx {{1f*cap_spread}}
cqb_odd qb_odd vss_rx {{0.15f*cap_spread}}

* slicer clocks on opposite edges, from the bench
""" + slice_netlist.clock_source("clk_even", "clk_even", "vss_rx", 2 * UI, rx, delay=sample) \
        + slice_netlist.clock_source("clk_odd", "clk_odd", "vss_rx", 2 * UI, rx, invert=True, delay=sample)


def deck(corner, bits, launch, sample, end, quiet, code):
    tx, rx = corner.vdd, corner.rx_vdd
    levels = {**rail_levels(corner), "vref": rx - 0.1, "tx_pad": tx - SWING / 2, "rx_pad": tx - SWING / 2,
              "outp": rx - CTLE_DROP, "outn": rx - CTLE_DROP, "ibias_ctle": CTLE_BIAS_LEVEL}
    for index in (1, 2):
        levels[f"aggressor{index}_tx"] = tx - SWING / 2
        levels[f"aggressor{index}_rx"] = tx - SWING / 2
    stimulus = quiet_aggressors(corner) if quiet else aggressors(corner, launch, int(end / UI) + 2)
    return (f"channel bench, short mode, at {corner.name}\n" + includes(corner, CHANNEL_FILE) + supplies(corner)
            + bias_sources(corner, [("data_mux", "cml_mux", "vdd_tx_data"),
                                    ("data_driver", "cml_driver", "vdd_tx_data"),
                                    ("ladder", "reference_ladder", "vdd_rx_data"),
                                    ("ctle", "ctle", "vdd_rx_data")])
            + transmit_clocks(corner) + data_sources(corner, bits) + transmit() + stimulus
            + receive(corner, sample, code)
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
    code = peak_code()
    bits = prbs7(VICTIM_SEED, 8 * (int(SIM_END / (8 * UI)) + 2))

    # launch and sampling phases at the slicer input, with the aggressors quiet
    t, (tx_pad, rx_pad, vref, outp, outn, *_) = run(
        folder / "phase", "phase", deck(corner, bits, 0.0, 0.0, PHASE_END, True, code), PHASE_END)
    launch = edge_phase(t, tx_pad, PHASE_FROM)
    arrival = edge_phase(t, outp - outn, PHASE_FROM)
    sample = float(np.mod(arrival + UI / 2 - EDGE / 2, UI))

    t, (tx_pad, rx_pad, vref, outp, outn, clk_even, q_even, q_odd, vdd_tx, vss_tx) = run(
        folder / "eye", "eye", deck(corner, bits, launch, sample, SIM_END, False, code), SIM_END)

    keep = t >= MEASURE_START
    slicer_input = outp - outn
    eye = measure.search_eye(t[keep], slicer_input[keep], UI, bits, 0.0, LATENCIES, min_bits=MIN_BITS)
    pad_eye = measure.search_eye(t[keep], (rx_pad - vref)[keep], UI, bits, 0.0, LATENCIES, min_bits=MIN_BITS)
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

    plot_eye(folder / "eye.png", t[keep], slicer_input[keep], eye, corner, code)
    ripple = measure.rail_ripple_mv([measure.Rail("sending", t, vdd_tx, vss_tx)], MEASURE_START, SIM_END)

    print(f"peak_code = {code}")
    print(f"launch_phase_ps = {launch * 1e12:.2f}")
    print(f"sampling_phase_ps = {sample * 1e12:.2f}")
    print(f"eye_centre_ps = {eye.centre_ps:.2f}")
    print(f"latency_bits = {eye.latency}")
    print(f"slicer_decisions = {decisions}")
    print(f"slicer_errors = {errors}")
    print(f"rail_ripple_tx_mv = {ripple.mv:.2f}")
    print(f"bits = {window_bits}")
    print(f"eye_pad_mv = {pad_eye.height_mv:.2f}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")


def plot_eye(path, t, v, eye, corner, code):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=90)
    span = 2 * UI
    phase = np.mod(t - eye.centre_ps * 1e-12 + UI, span)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvspan(UI * 0.75e12, UI * 1.25e12, color="tab:orange", alpha=0.15)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input, outp - outn (mV)")
    axes.set_title(f"short mode, {corner.name}, peaking code {code}: eye {eye.height_mv:.1f} mV over 0.5 UI",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# record of make sweep-ctle-codes

SWEEP_CODES = range(4)
SWEEP_FIGURES = ("eye_height_mv", "eye_pad_mv", "slicer_errors")
SWEEP_ROW = "eye_short"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
VERDICT = re.compile(r"^row (\w+), (.+?) on the (\w+):")


def sweep_run(corner, code):
    return f"{corner}_code{code}"


def read_figures(text):
    """The bench's own `name = number` lines; a name printed twice or a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise ValueError(f"{name} reads {word!r}") from None
    return figures


def read_verdict(text, row=SWEEP_ROW):
    """signoff's verdict on the row (met or missed), which must be on the schematic."""
    found = [match.groups() for match in map(VERDICT.match, text.splitlines()) if match and match[1] == row]
    if len(found) != 1:
        raise ValueError(f"{len(found)} verdicts on row {row}, not one")
    _, verdict, netlist = found[0]
    if netlist != "schematic":
        raise ValueError(f"row {row} was judged on the {netlist}, not the schematic")
    return verdict


def read_cpu_seconds(text):
    """User plus system seconds from the last line that /usr/bin/time -f "%U %S" wrote."""
    lines = [line for line in text.splitlines() if line.strip()]
    fields = lines[-1].split() if lines else []
    if len(fields) != 2:
        raise ValueError(f"cannot read a CPU time from {lines[-1] if lines else 'an empty file'!r}")
    return float(fields[0]) + float(fields[1])


def sweep_point(folder, corner, code):
    """(figures, verdict, CPU seconds, digest of the cells' netlist) of one run of the sweep, from its
    logs in the folder."""
    run = sweep_run(corner, code)
    found = sorted((folder / run / "spec/channel").glob(f"{corner}_*/command.log"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} channel runs under {folder / run}, not one")
    digest = hashlib.sha256((found[0].parent / "cells.spice").read_bytes()).hexdigest()[:12]
    figures = read_figures(found[0].read_text(errors="replace"))
    missing = [name for name in ("peak_code",) + SWEEP_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{found[0]} prints no {', '.join(missing)}")
    if figures["peak_code"] != code:
        raise ValueError(f"{found[0]} ran peaking code {figures['peak_code']:g}, not {code}")
    verdict = read_verdict((folder / f"{run}.log").read_text(errors="replace"))
    cpu = read_cpu_seconds((folder / f"{run}.time").read_text(errors="replace"))
    return figures, verdict, cpu, digest


def sweep_record(folder, corners, commit, date, reset):
    """The record's text and its failed runs. A run with a missing or garbled log is a failure, and so
    is every run when the runs did not all simulate one and the same netlist of the cells."""
    rows = []
    failed = []
    total = 0.0
    digests = {}
    for code in SWEEP_CODES:
        for corner in corners:
            run = sweep_run(corner, code)
            try:
                figures, verdict, cpu, digests[run] = sweep_point(folder, corner, code)
            except (OSError, ValueError) as error:
                failed.append(f"{run}: {error}")
                rows.append(f"| {code} | {corner} | - | - | - | failed | - |")
                continue
            total += cpu
            rows.append(f"| {code} | {corner} | {figures['eye_height_mv']:.2f} | {figures['eye_pad_mv']:.2f} "
                        f"| {figures['slicer_errors']:g} | {verdict} | {cpu:.0f} |")
    netlists = sorted(set(digests.values()))
    if len(netlists) > 1:
        failed += [f"{run}: cells' netlist {digest}, one of {len(netlists)} in the sweep"
                   for run, digest in digests.items()]
    cells = (f"every run on the cells' netlist {netlists[0]}" if len(netlists) == 1
             else f"the runs on {len(netlists)} netlists of the cells, {', '.join(netlists) or 'none read'}")
    lines = [
        "Channel bench at every peaking code of the equaliser, short mode",
        "",
        f"Made by make sweep-ctle-codes on {date} from the working tree at commit {commit}, on the schematic "
        "netlists, each run as",
        "CTLE_CODE=CODE signoff sim signoff/slice.toml channel -j 1 --corner CORNER --at wire=1 "
        "--out build/ctle_codes/CORNER_codeCODE",
        f"at the corners {', '.join(corners)} with their own rails, temperatures and passive spreads, "
        f"the aggressors on the victim's clock, {cells} (the first 12 hex digits of the SHA-256 of each run's "
        "cells.spice).",
        f"The short mode's reset peaking code (PEAK_SHORT_RESET) was {reset} when the record was made.",
        "eye_height_mv is the eye at the slicer input (outp - outn) and eye_pad_mv the eye at the pad against vref, "
        "both over the same 0.5 UI window. slicer_errors counts the slicers' decisions that differ from the sent "
        f"bits. The row column is signoff's verdict on {SWEEP_ROW} (at least 80 mV).",
        "The bits of each run prove no low error rate.",
        "",
        "| code | corner | eye_height_mv | eye_pad_mv | slicer_errors | row | CPU s |",
        "|---" * 7 + "|",
    ] + rows + [
        "",
        f"CPU time of the runs that finished (user and system): {total:.0f} s.",
        "Failed runs:" if failed else "Failed runs: none",
    ] + [f"- {entry}" for entry in failed]
    return "\n".join(lines) + "\n", failed


def record_main(argv):
    if len(argv) < 5 or argv[0] != "record":
        raise SystemExit("usage: channel.py record FOLDER RECORD COMMIT CORNER...")
    folder, target, commit, corners = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3], argv[4:]
    try:
        reset = peaking.reset_code("short")
    except (OSError, ValueError) as error:
        raise SystemExit(f"channel: no short-mode peaking code: {error}") from None
    text, failed = sweep_record(folder, corners, commit, datetime.datetime.now(datetime.timezone.utc).date(), reset)
    target.write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(record_main(sys.argv[1:]))
    main()
