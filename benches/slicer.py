#!/usr/bin/env python3
"""StrongARM offset over fixed mismatch seeds, aperture and noise, run by signoff as the command bench `slicer`."""
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import slice_netlist  # noqa: E402
from benches.slice_netlist import EDGE, UI, Corner, crossings, pwl, read_run, require  # noqa: E402

SEEDS = tuple(range(1, 33))
SIGMA_ONE_FIN = 0.010
CELL = "strongarm"

PERIOD = 2 * UI
FIRST_EDGE = 250e-12
READ_AFTER = 110e-12
COARSE_SPAN = 0.040
COARSE_STEP = 2e-3
FINE_SPAN = 2.5e-3
FINE_STEP = 0.25e-3
STEP_EDGE = 5e-12
STEP_TIMES = np.arange(-30, 31) * 0.5e-12
STEP_LEVELS = ((-0.018, 0.002), (-0.002, 0.018))
NGSPICE_TIMEOUT = 10 * 60
BOLTZMANN = 1.380649e-23
GAMMA = 1.0


# mismatch copies of the cell

def cell_lines(netlist, name):
    """Lines of subcircuit name in a netlist, .subckt to .ends."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SystemExit(f"slicer: no subcircuit {name} in the netlist")
    for stop in range(start + 1, len(lines)):
        if lines[stop].split()[:1] == [".ends"]:
            return lines[start:stop + 1]
    raise SystemExit(f"slicer: subcircuit {name} has no .ends")


def fins(line):
    match = re.search(r"\bnfin=(\d+)", line, re.IGNORECASE)
    if match is None or int(match.group(1)) < 1:
        raise ValueError(f"no fin count on device line {line!r}")
    return int(match.group(1))


def mismatch_copy(lines, name, seed):
    """The cell renamed, with a threshold shift of 10 mV/sqrt(fins) sigma drawn for each device from seed."""
    rng = np.random.default_rng(seed)
    devices = 0
    copy = []
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            line = " ".join([".subckt", name] + fields[2:])
        elif fields[:1] == [".ends"]:
            line = f".ends {name}"
        elif fields and fields[0][0].lower() == "n":
            shift = rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(fins(line)))
            line = f"{line} delvtrand={shift:.6e}"
            devices += 1
        copy.append(line)
    if devices == 0:
        raise ValueError(f"no transistors in {lines[0]!r}")
    return "\n".join(copy) + "\n", devices


# measurements

def split_level(levels, decisions):
    """Level above which decisions are 1: the midpoint at the split that disagrees with fewest decisions.

    levels need not be sorted. Among equally good splits the middle one is taken.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must be 1-D of one length, two or more")
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite level")
    if decisions.dtype != bool:
        if not np.all((decisions == 0) | (decisions == 1)):
            raise ValueError("decisions must be 0 or 1")
        decisions = decisions.astype(bool)
    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    decisions = decisions[order]
    if decisions.all() or not decisions.any():
        raise ValueError("the decisions do not change over the levels given")
    # split k puts levels[:k] below; disagreements are ones below plus zeros above
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate(([0], np.cumsum((~decisions)[::-1])))[::-1]
    cost = ones_below + zeros_above
    candidates = np.nonzero(cost == cost[1:-1].min())[0]
    candidates = candidates[(candidates > 0) & (candidates < levels.size)]
    k = int(candidates[candidates.size // 2])
    if levels[k] == levels[k - 1]:
        raise ValueError("the split falls between equal levels")
    return float((levels[k - 1] + levels[k]) / 2)


def offset_statistics(offsets):
    """Worst magnitude and sample sigma of the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("need two finite offsets or more")
    return float(np.max(np.abs(offsets))), float(np.std(offsets, ddof=1))


def aperture(step_times, early_decisions, late_decisions):
    """Width and centre of the window in which a step changes the decision.

    early_decisions come from a step that has to arrive early to win (small after, large before)
    and late_decisions from one that wins unless it arrives late. Each is 1 where the step's
    new level won. The step wins when it comes before its flip time.
    """
    first = -split_level(-np.asarray(step_times, dtype=float), early_decisions)
    last = -split_level(-np.asarray(step_times, dtype=float), late_decisions)
    if last <= first:
        raise ValueError(f"the late flip {last:.3e} s is not after the early flip {first:.3e} s")
    return last - first, (first + last) / 2


def noise_estimate(gm, window, temperature):
    """Input-referred noise of the integration phase, sqrt(4 k T gamma / (gm T)), in V rms.

    Both input devices' drain noise is integrated on their drains over a boxcar window T,
    against a differential signal current of gm times the input.
    """
    if not (gm > 0 and window > 0 and temperature > 0):
        raise ValueError(f"gm, window and temperature must be positive, got {gm}, {window}, {temperature}")
    return math.sqrt(4 * BOLTZMANN * temperature * GAMMA / (gm * window))


# decks

def header(corner, title, cells):
    return (f"{title} at {corner.name}\n" + f".include {corner.header}\n.include {corner.netlist}\n"
            + f".include {cells}\n" + f"vrail vdd_rx 0 {corner.rx_vdd:.4f}\n")


def clock():
    return (f"vclk clk_src 0 pulse(0 {{vdd+rx_rail_offset}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\n")


def slicer_instance(index, master, reference, input_source, load="150f"):
    """One slicer behind its own 50 ohm with load at the input, and its own clock resistor."""
    return (f"rin{index} {input_source} in{index} 50\n"
            f"cin{index} in{index} 0 {{{load}*cap_spread}}\n"
            f"rclk{index} clk_src clk{index} 200\n"
            f"x{index} in{index} {reference} clk{index} q{index} qb{index} vdd_rx 0 {master}\n"
            f"cq{index} q{index} 0 {{1f*cap_spread}}\n"
            f"cqb{index} qb{index} 0 {{1f*cap_spread}}\n")


def ladder_instance(corner, code=20):
    """reference_ladder from the rail at its nominal tap, whether or not it has a trim port."""
    ports = cell_lines(corner.netlist.read_text(), "reference_ladder")[0].split()[2:]
    nodes = []
    for port in ports:
        trim = re.fullmatch(r"trim\[?(\d+)\]?", port)
        if trim:
            nodes.append("vdd_rx" if (code >> int(trim.group(1))) & 1 else "0")
        elif port in ("ibias", "vref", "vdd", "vss"):
            nodes.append({"ibias": "ibias_ladder", "vref": "vref", "vdd": "vdd_rx", "vss": "0"}[port])
        else:
            raise SystemExit(f"slicer: unknown reference_ladder port {port}")
    return f"xladder {' '.join(nodes)} reference_ladder\n"


def control(saves, end, marker):
    return f"""
.control
set norefvalue
option noinit
option method=gear
save {saves}
tran 1p {end:.4e} 0 2p uic
wrdata slicer.txt {saves}
echo {marker}
.endc
.end
"""


def ramp_deck(corner, cells, ramps, end, ladder_levels):
    """Every slicer on its own ramp about the ladder's nominal tap, with the ladder as the reference."""
    rx = corner.rx_vdd
    text = header(corner, "slicer offset ramps", cells)
    text += f"ibias_ladder vdd_rx ibias_ladder {slice_netlist.BIAS['reference_ladder'] / corner.res_spread:.4e}\n"
    text += ladder_instance(corner)
    text += clock()
    for index, (master, points) in enumerate(ramps):
        text += f"vramp{index} ramp{index} 0 pwl({pwl((t, rx - 0.1 + v) for t, v in points)})\n"
        text += slicer_instance(index, master, "vref", f"ramp{index}")
    levels = {"vdd_rx": rx, **ladder_levels}
    levels.update({f"in{index}": rx - 0.1 + points[0][1] for index, (_, points) in enumerate(ramps)})
    text += slice_netlist.initial_conditions(levels)
    saves = "v(clk0) v(vref) " + " ".join(f"v(in{index}) v(q{index})" for index in range(len(ramps)))
    return text + control(saves, end, "slicer ramp done")


def step_deck(corner, cells, steps, end):
    """Nominal slicers, each with a step at its own time and a reference network matched to its input.

    Neither carries a pad, so that the window measured is the slicer's own and not the pad's RC.
    """
    rx = corner.rx_vdd
    text = header(corner, "slicer aperture", cells)
    text += f"vreference reference_src 0 {rx - 0.1:.4f}\n" + clock()
    for index, points in enumerate(steps):
        text += f"vstep{index} step{index} 0 pwl({pwl((t, rx - 0.1 + v) for t, v in points)})\n"
        text += (f"rref{index} reference_src ref{index} 50\n"
                 f"cref{index} ref{index} 0 {{0.15f*cap_spread}}\n")
        text += slicer_instance(index, CELL, f"ref{index}", f"step{index}", load="0.15f")
    levels = {"vdd_rx": rx}
    for index, points in enumerate(steps):
        levels[f"in{index}"] = rx - 0.1 + points[0][1]
        levels[f"ref{index}"] = rx - 0.1
    text += slice_netlist.initial_conditions(levels)
    saves = "v(clk0) " + " ".join(f"v(q{index})" for index in range(len(steps)))
    return text + control(saves, end, "slicer step done")


def run(folder, name, text, marker, count, end):
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    slice_netlist.run_ngspice(path, folder / f"{name}.log", marker, NGSPICE_TIMEOUT)
    return read_run(folder / "slicer.txt", count, end)


def clock_edges(t, clk, rail):
    edges = crossings(t, clk, rail / 2, rising=True)
    if edges.size == 0:
        raise SystemExit("slicer: the slicer clock does not toggle")
    return edges


def ramp_thresholds(corner, folder, name, ramps, cycles, ladder_levels):
    """Input less reference at each decision, and the decisions, of every slicer along its ramp.

    Also returns the reference at each decision, less the rail and 100 mV.
    """
    end = FIRST_EDGE + cycles * PERIOD
    t, vectors = run(folder / name, name, ramp_deck(corner, folder / "cells.sp", ramps, end, ladder_levels),
                     "slicer ramp done", 2 + 2 * len(ramps), end)
    rail = corner.rx_vdd
    edges = clock_edges(t, vectors[0], rail)[:cycles]
    if edges.size < cycles:
        raise SystemExit(f"slicer: {edges.size} clock edges in the ramp run, {cycles} expected")
    vref = np.interp(edges - 2e-12, t, vectors[1])
    results = []
    for index in range(len(ramps)):
        levels = np.interp(edges - 2e-12, t, vectors[2 + 2 * index]) - vref
        decisions = np.interp(edges + READ_AFTER, t, vectors[3 + 2 * index]) > rail / 2
        results.append((levels, decisions))
    return results, vref - (rail - 0.1)


def held_points(values):
    """Input held at values[k] around decision k, moving between decisions."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values):
        edge = FIRST_EDGE + k * PERIOD
        points += [(edge - 40e-12, value), (edge + 40e-12, value)]
    return points


def ramp_points(start, stop, cycles):
    return held_points(np.linspace(start, stop, cycles))


def fine_points(centre, reference, half):
    """Up through centre and back down over half decisions each, riding on the reference's own drift."""
    up = centre + np.linspace(-FINE_SPAN, FINE_SPAN, half)
    path = np.concatenate((up, up[::-1]))
    drift = np.interp(np.arange(path.size), np.arange(reference.size), reference)
    return held_points(path + drift)


def ladder_operating_point(corner, folder):
    """Node voltages of the ladder alone, so that the ramp runs start with the reference settled.

    From zero the ladder's 2 pF decoupling takes several nanoseconds to settle, which would
    move the reference under the ramps.
    """
    text = (f"slicer reference ladder at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n"
            f"vrail vdd_rx 0 {corner.rx_vdd:.4f}\n"
            f"ibias_ladder vdd_rx ibias_ladder {slice_netlist.BIAS['reference_ladder'] / corner.res_spread:.4e}\n"
            + ladder_instance(corner) + ".control\nop\nprint all\necho ladder op done\n.endc\n.end\n")
    ladder = folder / "ladder"
    ladder.mkdir(exist_ok=True)
    (ladder / "ladder.sp").write_text(text)
    log = slice_netlist.run_ngspice(ladder / "ladder.sp", ladder / "ladder.log", "ladder op done", NGSPICE_TIMEOUT)
    levels = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE):
        node = name[2:-1] if name.startswith("v(") else name
        if node in ("vref", "ibias_ladder") or node.startswith("xladder."):
            levels[node] = float(value)
    if "vref" not in levels or not abs(levels["vref"] - (corner.rx_vdd - 0.1)) < 0.01:
        raise SystemExit(f"slicer: the ladder operating point gives no reference near the rail less 100 mV: {levels}")
    return levels


def offsets(corner, folder):
    ladder_levels = ladder_operating_point(corner, folder)
    masters = [CELL] + [f"{CELL}_seed{seed}" for seed in SEEDS]

    # the shared reference drifts under the kickback of every slicer, so each level is taken against it
    cycles = int(round(2 * COARSE_SPAN / COARSE_STEP)) + 1
    coarse, reference = ramp_thresholds(
        corner, folder, "coarse",
        [(master, ramp_points(-COARSE_SPAN, COARSE_SPAN, cycles)) for master in masters], cycles, ladder_levels)
    centres = []
    for master, (levels, decisions) in zip(masters, coarse):
        try:
            centres.append(split_level(levels, decisions))
        except ValueError as failure:
            raise SystemExit(f"slicer: {master} does not flip within +/-{COARSE_SPAN * 1e3:.0f} mV: {failure}")

    half = int(round(2 * FINE_SPAN / FINE_STEP)) + 1
    fine, _ = ramp_thresholds(
        corner, folder, "fine",
        [(master, fine_points(centre, reference, half)) for master, centre in zip(masters, centres)],
        2 * half, ladder_levels)
    thresholds = []
    hysteresis = []
    for master, (levels, decisions) in zip(masters, fine):
        try:
            rising = split_level(levels[:half], decisions[:half])
            falling = split_level(levels[half:], decisions[half:])
        except ValueError as failure:
            raise SystemExit(f"slicer: {master} does not flip on its fine ramp: {failure}")
        thresholds.append((rising + falling) / 2)
        hysteresis.append(rising - falling)
    return np.array(thresholds), np.array(hysteresis)


def step_points(before, after, time):
    return [(0.0, before), (time - STEP_EDGE / 2, before), (time + STEP_EDGE / 2, after)]


def aperture_run(corner, folder):
    edge = FIRST_EDGE
    steps = [step_points(before, after, edge + delay)
             for before, after in STEP_LEVELS for delay in STEP_TIMES]
    end = edge + READ_AFTER + 10e-12
    t, vectors = run(folder / "aperture", "aperture", step_deck(corner, folder / "cells.sp", steps, end),
                     "slicer step done", 1 + len(steps), end)
    rail = corner.rx_vdd
    crossing = clock_edges(t, vectors[0], rail)[0]
    decisions = np.array([np.interp(edge + READ_AFTER, t, q) > rail / 2 for q in vectors[1:]])
    count = STEP_TIMES.size
    # the new level is above the threshold for both step sets, so a 1 means the step won
    delays = edge + STEP_TIMES - crossing
    return aperture(delays, decisions[:count], decisions[count:])


def input_gm(corner, folder):
    """gm of one input device at the start of integration: drains precharged, gates at the reference."""
    lines = cell_lines(corner.netlist.read_text(), CELL)
    devices = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0].lower() == "n":
            devices.setdefault(fields[2], []).append(fields)
    try:
        (tail,) = [f for f in devices["clk"] if f[5].lower().startswith("nmos")]
        (plus,) = devices["in"]
        (minus,) = devices["vref"]
    except (KeyError, ValueError):
        raise SystemExit("slicer: the input pair and clocked tail of the strongarm netlist were not found")
    rx = corner.rx_vdd
    text = (f"slicer input pair at {corner.name}\n.include {corner.header}\n"
            f"vrail vdd_rx 0 {rx:.4f}\nvin gate 0 {rx - 0.1:.4f}\n"
            f"Ntail tail vdd_rx 0 0 {' '.join(tail[5:])}\n"
            f"Nplus vdd_rx gate tail 0 {' '.join(plus[5:])}\n"
            f"Nminus vdd_rx gate tail 0 {' '.join(minus[5:])}\n"
            ".control\nop\nlet gm = @nplus[gm]\necho \"pair_gm = $&gm\"\necho pair op done\n.endc\n.end\n")
    pair = folder / "pair"
    pair.mkdir(exist_ok=True)
    (pair / "pair.sp").write_text(text)
    log = slice_netlist.run_ngspice(pair / "pair.sp", pair / "pair.log", "pair op done", NGSPICE_TIMEOUT)
    match = re.search(r"^pair_gm = (\S+)", log, re.MULTILINE)
    if match is None:
        raise SystemExit("slicer: the pair operating point printed no gm")
    return float(match.group(1))


def main():
    corner = Corner()
    folder = corner.folder
    temperature = float(require("SIGNOFF_TEMP")) + 273.15

    lines = cell_lines(corner.netlist.read_text(), CELL)
    copies = [mismatch_copy(lines, f"{CELL}_seed{seed}", seed) for seed in SEEDS]
    (folder / "cells.sp").write_text("".join(text for text, _ in copies))

    thresholds, hysteresis = offsets(corner, folder)
    nominal = thresholds[0]
    seeded = thresholds[1:]
    worst, sigma = offset_statistics(seeded)

    width, centre = aperture_run(corner, folder)
    gm = input_gm(corner, folder)
    noise = noise_estimate(gm, width / 0.8, temperature)

    print(f"devices_with_mismatch = {copies[0][1]}")
    print(f"seeds = {len(SEEDS)}")
    print(f"offset_nominal_mv = {nominal * 1e3:.3f}")
    print(f"offset_mean_mv = {seeded.mean() * 1e3:.3f}")
    print(f"hysteresis_worst_mv = {np.max(np.abs(hysteresis)) * 1e3:.3f}")
    print(f"aperture_centre_ps = {centre * 1e12:.2f}")
    print(f"pair_gm_ms = {gm * 1e3:.3f}")
    print(f"offset_worst_mv = {worst * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"aperture_ps = {width * 1e12:.2f}")
    print(f"noise_mv_rms = {noise * 1e3:.3f}")


if __name__ == "__main__":
    main()
