"""StrongARM slicer on reference_ladder and behind the ctle: offset, aperture and noise from transistor runs at one
corner."""
import math
import re
import resource

import numpy as np

from decks import slice_netlist
from decks.slice_netlist import EDGE, UI, crossings, pwl, read_run, transient_control

SIGMA_ONE_FIN = 0.010
CELL = "strongarm"
CTLE = "ctle"

# the equaliser in front of each slicer, at code 0 because its gain at DC is that of every code
CTLE_CODE = 0
CTLE_CODES = range(1 << slice_netlist.PEAK_BITS)
CTLE_STEP = 5e-3
# noise run of the ctle, to where a slicer window of a few ps has long passed its main lobe
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e12
NOISE_POINTS_A_DECADE = 20
# The equaliser's draws come from a second stream of each seed, so that they are independent of the
# slicer's draws from the same seed.
CTLE_STREAM = 1

PERIOD = 2 * UI
FIRST_EDGE = 250e-12
READ_AFTER = 110e-12
HOLD = 40e-12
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

# the model's runs: one copy a device, shifted by two of its own sigmas, on short ramps about nominal
SENSITIVITY_SIGMAS = 2.0
MODEL_COARSE_SPAN = 6e-3
MODEL_COARSE_STEP = 1.5e-3
MODEL_FINE_SPAN = 1.125e-3
MODEL_FINE_STEP = 0.25e-3
MODEL_COARSE_TIMES = np.arange(-10, 13, 2) * 1e-12
MODEL_FINE_TIME = 0.5e-12

# private references for the model's copies: the ladder's own decoupling, and the probe of its output resistance
PRIVATE_DECOUPLING = 10e-12
PROBE_CURRENT = 1e-6
RESISTANCE_KEY = "output_resistance"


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


def is_device(fields):
    return bool(fields) and fields[0][0].lower() == "n"


def shifted_copy(lines, name, shift_of):
    """The cell renamed, with delvtrand = shift_of(index, line) on each transistor in netlist order."""
    devices = 0
    copy = []
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            line = " ".join([".subckt", name] + fields[2:])
        elif fields[:1] == [".ends"]:
            line = f".ends {name}"
        elif is_device(fields):
            line = f"{line} delvtrand={shift_of(devices, line):.6e}"
            devices += 1
        copy.append(line)
    if devices == 0:
        raise ValueError(f"no transistors in {lines[0]!r}")
    return "\n".join(copy) + "\n", devices


def mismatch_copy(lines, name, seed, stream=0):
    """The cell renamed, with a threshold shift of 10 mV/sqrt(fins) sigma drawn for each device from seed.

    A non-zero stream draws from an independent sequence of the same seed.
    """
    rng = np.random.default_rng(seed if stream == 0 else [seed, stream])
    return shifted_copy(lines, name, lambda index, line: rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(fins(line))))


def device_sigmas(lines):
    """Name and threshold sigma (10 mV/sqrt(fins)) of each transistor of the cell, in netlist order."""
    result = [(fields[0], SIGMA_ONE_FIN / math.sqrt(fins(line)))
              for line in lines for fields in [line.split()] if is_device(fields)]
    if not result:
        raise ValueError(f"no transistors in {lines[0]!r}")
    return result


def sensitivity_copies(lines, prefix, sigmas=SENSITIVITY_SIGMAS):
    """One copy of the cell for each transistor, that transistor alone shifted by sigmas times its sigma."""
    copies = []
    for chosen, (device, sigma) in enumerate(device_sigmas(lines)):
        text, _ = shifted_copy(lines, f"{prefix}_{device.lower()}",
                               lambda index, line: sigmas * SIGMA_ONE_FIN / math.sqrt(fins(line))
                               if index == chosen else 0.0)
        copies.append((f"{prefix}_{device.lower()}", device, sigma, text))
    return copies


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


def dc_transfer(levels, differential):
    """Gain at DC and input-referred offset of a stage from its differential output at input levels.

    The offset is the input level at which the straight line fitted to the output crosses zero, the
    output-referred offset divided by the gain. A gain that is not positive fails.
    """
    levels = np.asarray(levels, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if levels.ndim != 1 or levels.shape != differential.shape or np.unique(levels).size < 2:
        raise ValueError("levels and outputs must be 1-D of one length, at two levels or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(differential))):
        raise ValueError("non-finite level or output")
    gain, intercept = np.polyfit(levels, differential, 1)
    if not gain > 0:
        raise ValueError(f"the output falls as the input rises (gain {gain:.4g})")
    return float(gain), float(-intercept / gain)


def offset_statistics(offsets):
    """Worst magnitude and sample sigma of the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("need two finite offsets or more")
    return float(np.max(np.abs(offsets))), float(np.std(offsets, ddof=1))


def largest(values):
    """Largest magnitude of the values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise ValueError("need one finite value or more")
    return float(np.max(np.abs(values)))


def sensitivities(nominal, shifted, sigmas=SENSITIVITY_SIGMAS):
    """Input-referred offset of each device per sigma of its own threshold, from the thresholds
    of the copies that each shift one device by sigmas times its sigma."""
    shifted = np.asarray(shifted, dtype=float)
    if shifted.ndim != 1 or shifted.size < 1 or not np.all(np.isfinite(shifted)):
        raise ValueError("need one finite threshold or more for the shifted copies")
    if not (math.isfinite(nominal) and math.isfinite(sigmas) and sigmas > 0):
        raise ValueError(f"the nominal threshold must be finite and sigmas positive, got {nominal}, {sigmas}")
    return (shifted - nominal) / sigmas


def offset_sigma(per_device):
    """Offset sigma of the cell, the root sum of squares of independent devices' contributions."""
    per_device = np.asarray(per_device, dtype=float)
    if per_device.ndim != 1 or per_device.size < 1 or not np.all(np.isfinite(per_device)):
        raise ValueError("need one finite contribution or more")
    return float(math.sqrt(np.sum(per_device ** 2)))


def predicted_offsets(nominal, per_device, shifts, sigmas):
    """Offsets that the per-device contributions give for given threshold shifts (one row a copy)."""
    per_device = np.asarray(per_device, dtype=float)
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    sigmas = np.asarray(sigmas, dtype=float)
    if shifts.shape[1] != per_device.size or sigmas.shape != per_device.shape or np.any(sigmas <= 0):
        raise ValueError("shifts, sigmas and contributions must cover the same devices")
    return nominal + (shifts / sigmas) @ per_device


def aperture(step_times, early_decisions, late_decisions):
    """Width and centre of the window in which a step changes the decision.

    early_decisions come from a step that has to arrive early to win (small after, large before)
    and late_decisions from one that wins unless it arrives late. Each is 1 where the step's
    new level won. The step wins when it comes before its flip time.
    """
    return window(step_times, early_decisions, step_times, late_decisions)


def window(early_times, early_decisions, late_times, late_decisions):
    """Width and centre of the window from each step set's own times and decisions, as aperture."""
    first = flip_time(early_times, early_decisions)
    last = flip_time(late_times, late_decisions)
    if last <= first:
        raise ValueError(f"the late flip {last:.3e} s is not after the early flip {first:.3e} s")
    return last - first, (first + last) / 2


def flip_time(step_times, decisions):
    """Time before which a step wins (decision 1) and after which it loses."""
    return -split_level(-np.asarray(step_times, dtype=float), decisions)


def refined_times(step_times, decisions, step):
    """Times at `step` spacing strictly between the two sweep times that bracket the flip."""
    times = np.sort(np.asarray(step_times, dtype=float))
    flip = flip_time(step_times, decisions)
    below = times[times < flip].max()
    above = times[times > flip].min()
    count = int(round((above - below) / step))
    if count < 1 or not math.isclose(count * step, above - below, rel_tol=1e-6):
        raise ValueError(f"the sweep's spacing about the flip, {above - below:.3e} s, is no multiple of {step:.3e} s")
    return below + np.arange(1, count) * step


def noise_estimate(gm, window, temperature):
    """Input-referred noise of the integration phase, sqrt(4 k T gamma / (gm T)), in V rms.

    Both input devices' drain noise is integrated on their drains over a boxcar window T,
    against a differential signal current of gm times the input.
    """
    if not (gm > 0 and window > 0 and temperature > 0):
        raise ValueError(f"gm, window and temperature must be positive, got {gm}, {window}, {temperature}")
    return math.sqrt(4 * BOLTZMANN * temperature * GAMMA / (gm * window))


def boxcar_width(aperture_width):
    """Integration window whose 10 to 90% step response is aperture_width."""
    if not (math.isfinite(aperture_width) and aperture_width > 0):
        raise ValueError(f"the aperture must be positive, got {aperture_width!r}")
    return aperture_width / 0.8


# decks

def header(corner, title, cells):
    return (f"{title} at {corner.name}\n" + slice_netlist.cell_includes(corner)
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


def ladder_instance(corner, code=slice_netlist.TRIM_NOMINAL, suffix=""):
    """reference_ladder from the rail at a trim code, the nominal tap unless told."""
    ports = cell_lines(corner.netlist.read_text(), "reference_ladder")[0].split()[2:]
    rails = {"ibias": f"ibias_ladder{suffix}", "vref": f"vref{suffix}", "vdd": "vdd_rx", "vss": "0"}
    nodes = []
    for port in ports:
        if port in rails:
            nodes.append(rails[port])
        elif slice_netlist.trim_port_bit(port) is not None:
            nodes.append(slice_netlist.trim_node(port, code, "vdd_rx", "0"))
        else:
            raise SystemExit(f"slicer: unknown reference_ladder port {port}")
    return f"xladder{suffix} {' '.join(nodes)} reference_ladder\n"


def ladder_source(corner, suffix=""):
    current = slice_netlist.BIAS["reference_ladder"] / slice_netlist.receiving_spread(corner)
    return f"ibias_ladder{suffix} vdd_rx ibias_ladder{suffix} {current:.4e}\n"


def control(saves, end, marker):
    return transient_control(end, "slicer", saves, marker, max_step=2e-12)


def private_reference(index, resistance):
    """A slicer's own copy of the ladder's reference: a unity buffer of vref behind the ladder's
    output resistance, decoupled to the rail as vref is."""
    return (f"ebuffer_{index} buffer_{index} 0 vref 0 1\n"
            f"rbuffer_{index} buffer_{index} vref_{index} {resistance:.4e}\n"
            f"cbuffer_{index} vref_{index} vdd_rx {{{PRIVATE_DECOUPLING:g}*cap_spread}}\n")


def ramp_deck(corner, cells, ramps, end, ladder_levels, private=False):
    """Every slicer on its own ramp about the ladder's nominal tap, with the ladder as the reference.

    With private set every slicer has its own buffered copy of the ladder's reference, so that no
    slicer's kickback moves another's reference. A whole ladder for each slicer would carry the
    trim decoder and switches 33 times.
    """
    rx = corner.rx_vdd
    text = header(corner, "slicer offset ramps", cells)
    levels = {"vdd_rx": rx, **ladder_levels}
    levels.pop(RESISTANCE_KEY, None)
    text += ladder_source(corner) + ladder_instance(corner)
    if private:
        if RESISTANCE_KEY not in ladder_levels:
            raise SystemExit("slicer: private references need the ladder's output resistance")
        for index in range(len(ramps)):
            text += private_reference(index, ladder_levels[RESISTANCE_KEY])
            levels[f"buffer_{index}"] = levels[f"vref_{index}"] = ladder_levels["vref"]
    text += clock()
    for index, (master, points) in enumerate(ramps):
        text += f"vramp{index} ramp{index} 0 pwl({pwl((t, rx - 0.1 + v) for t, v in points)})\n"
        text += slicer_instance(index, master, f"vref_{index}" if private else "vref", f"ramp{index}")
    levels.update({f"in{index}": rx - 0.1 + points[0][1] for index, (_, points) in enumerate(ramps)})
    text += slice_netlist.initial_conditions(levels)
    if private:
        saves = "v(clk0) " + " ".join(f"v(in{index}) v(q{index}) v(vref_{index})" for index in range(len(ramps)))
    else:
        saves = "v(clk0) v(vref) " + " ".join(f"v(in{index}) v(q{index})" for index in range(len(ramps)))
    return text + control(saves, end, "slicer ramp done")


def step_deck(corner, cells, steps, end, level=None):
    """Nominal slicers, each with a step at its own time and a reference network matched to its input,
    both about level (the ladder's nominal tap unless told).

    Neither carries a pad, so that the window measured is the slicer's own and not the pad's RC.
    """
    rx = corner.rx_vdd
    level = rx - 0.1 if level is None else level
    text = header(corner, "slicer aperture", cells)
    text += f"vreference reference_src 0 {level:.4f}\n" + clock()
    for index, points in enumerate(steps):
        text += f"vstep{index} step{index} 0 pwl({pwl((t, level + v) for t, v in points)})\n"
        text += (f"rref{index} reference_src ref{index} 50\n"
                 f"cref{index} ref{index} 0 {{0.15f*cap_spread}}\n")
        text += slicer_instance(index, CELL, f"ref{index}", f"step{index}", load="0.15f")
    levels = {"vdd_rx": rx}
    for index, points in enumerate(steps):
        levels[f"in{index}"] = level + points[0][1]
        levels[f"ref{index}"] = level
    text += slice_netlist.initial_conditions(levels)
    saves = "v(clk0) " + " ".join(f"v(q{index})" for index in range(len(steps)))
    return text + control(saves, end, "slicer step done")


# running

def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_spice(folder, name, text, marker, cpu=None):
    """Run a deck in its own folder; cpu, a dict, collects each run's CPU seconds by name."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = cpu_of_children()
    log = slice_netlist.run_ngspice(path, folder / f"{name}.log", marker, NGSPICE_TIMEOUT)
    if cpu is not None:
        cpu[name] = cpu.get(name, 0.0) + cpu_of_children() - before
    return log


def run(folder, name, text, marker, count, end, cpu=None):
    run_spice(folder, name, text, marker, cpu)
    return read_run(folder / "slicer.txt", count, end)


def clock_edges(t, clk, rail):
    edges = crossings(t, clk, rail / 2, rising=True)
    if edges.size == 0:
        raise SystemExit("slicer: the slicer clock does not toggle")
    return edges


def ramp_vectors(slicers, private):
    return 1 + 3 * slicers if private else 2 + 2 * slicers


def ramp_decisions(t, vectors, slicers, cycles, rail, private=False):
    """Input less reference just before each clock edge, and the decision read after it, of each slicer.

    vectors hold the clock, the shared reference, then each slicer's input and output; or with
    private set the clock, then each slicer's input, output and own reference. Also returns
    each slicer's reference at each edge.
    """
    if len(vectors) != ramp_vectors(slicers, private):
        raise ValueError(f"{len(vectors)} vectors for {slicers} slicers, {ramp_vectors(slicers, private)} expected")
    edges = clock_edges(t, vectors[0], rail)[:cycles]
    if edges.size < cycles or edges[-1] + READ_AFTER > t[-1]:
        raise SystemExit(f"slicer: {edges.size} clock edges read in the ramp run, {cycles} expected")
    results = []
    references = []
    for index in range(slicers):
        if private:
            source, output, reference = vectors[1 + 3 * index:4 + 3 * index]
        else:
            source, output, reference = vectors[2 + 2 * index], vectors[3 + 2 * index], vectors[1]
        vref = np.interp(edges - 2e-12, t, reference)
        levels = np.interp(edges - 2e-12, t, source) - vref
        decisions = np.interp(edges + READ_AFTER, t, output) > rail / 2
        results.append((levels, decisions))
        references.append(vref)
    return results, references


def ramp_thresholds(corner, folder, name, ramps, cycles, ladder_levels, private=False, cpu=None):
    """Input less reference at each decision, and the decisions, of every slicer along its ramp.

    Also returns each slicer's reference at each decision, less the rail and 100 mV.
    """
    end = FIRST_EDGE + cycles * PERIOD
    t, vectors = run(folder / name, name,
                     ramp_deck(corner, folder / "cells.sp", ramps, end, ladder_levels, private),
                     "slicer ramp done", ramp_vectors(len(ramps), private), end, cpu)
    results, references = ramp_decisions(t, vectors, len(ramps), cycles, corner.rx_vdd, private)
    return results, [vref - (corner.rx_vdd - 0.1) for vref in references]


def held_points(values):
    """Input held at values[k] around decision k, moving between decisions."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values):
        edge = FIRST_EDGE + k * PERIOD
        points += [(edge - HOLD, value), (edge + HOLD, value)]
    return points


def ramp_points(start, stop, cycles):
    return held_points(np.linspace(start, stop, cycles))


def fine_points(centre, reference, half, span=FINE_SPAN, down=True):
    """Up through centre and back down over half decisions each, riding on the reference's own drift."""
    up = centre + np.linspace(-span, span, half)
    path = np.concatenate((up, up[::-1])) if down else up
    drift = np.interp(np.arange(path.size), np.arange(reference.size), reference)
    return held_points(path + drift)


def up_and_down(levels, decisions, half):
    """Threshold (midpoint of the rising and falling flips) and hysteresis of a fine ramp."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size != 2 * half or decisions.size != 2 * half:
        raise ValueError(f"a fine ramp of {half} levels each way needs {2 * half} decisions")
    rising = split_level(levels[:half], decisions[:half])
    falling = split_level(levels[half:], decisions[half:])
    return (rising + falling) / 2, rising - falling


def ladder_operating_point(corner, folder, cpu=None):
    """Node voltages of the ladder alone, so that the ramp runs start with the reference settled,
    and its output resistance under RESISTANCE_KEY.

    From zero the ladder's decoupling takes tens of nanoseconds to settle, which would move the
    reference under the ramps.
    """
    text = (f"slicer reference ladder at {corner.name}\n" + slice_netlist.cell_includes(corner)
            + f"vrail vdd_rx 0 {corner.rx_vdd:.4f}\n" + ladder_source(corner)
            + "iprobe vref 0 0\n"
            + ladder_instance(corner) + ".control\nop\nprint all\nlet level = v(vref)\n"
            f"alter iprobe dc = {PROBE_CURRENT:g}\nop\nlet resistance = (op1.level - v(vref))/{PROBE_CURRENT:g}\n"
            "echo \"ladder resistance = $&resistance\"\necho ladder op done\n.endc\n.end\n")
    log = run_spice(folder / "ladder", "ladder", text, "ladder op done", cpu)
    levels = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE):
        node = name[2:-1] if name.startswith("v(") else name
        if node in ("vref", "ibias_ladder") or node.startswith("xladder."):
            levels.setdefault(node, float(value))
    if "vref" not in levels or not abs(levels["vref"] - (corner.rx_vdd - 0.1)) < 0.01:
        raise SystemExit(f"slicer: the ladder operating point gives no reference near the rail less 100 mV: {levels}")
    levels[RESISTANCE_KEY] = read_resistance(log)
    return levels


def read_resistance(log):
    """The ladder's output resistance from its run's log, positive and under a megohm."""
    match = re.search(r"^ladder resistance = (\S+)$", log, re.MULTILINE)
    try:
        resistance = float(match.group(1))
    except (AttributeError, ValueError):
        resistance = float("nan")
    if not 0 < resistance < 1e6:
        raise SystemExit(f"slicer: the ladder's output resistance reads {match.group(1) if match else 'nothing'}")
    return resistance


def offsets(corner, folder, masters, ladder_levels, coarse=(-COARSE_SPAN, COARSE_SPAN), coarse_step=COARSE_STEP,
            fine_span=FINE_SPAN, fine_step=FINE_STEP, private=False, down=True, cpu=None):
    """Threshold and hysteresis of each master: a coarse ramp over `coarse`, then a fine ramp up and
    down by fine_span about each coarse threshold. Without down the fine ramp only rises, the
    threshold is its flip and the hysteresis is not measured (NaN)."""
    # the reference drifts under the slicers' kickback, so each level is taken against it
    cycles = int(round((coarse[1] - coarse[0]) / coarse_step)) + 1
    found, references = ramp_thresholds(
        corner, folder, "coarse",
        [(master, ramp_points(coarse[0], coarse[1], cycles)) for master in masters], cycles, ladder_levels,
        private, cpu)
    centres = []
    for master, (levels, decisions) in zip(masters, found):
        try:
            centres.append(split_level(levels, decisions))
        except ValueError as failure:
            raise SystemExit(f"slicer: {master} does not flip from {coarse[0] * 1e3:.1f} to "
                             f"{coarse[1] * 1e3:.1f} mV: {failure}")

    half = int(round(2 * fine_span / fine_step)) + 1
    fine, _ = ramp_thresholds(
        corner, folder, "fine",
        [(master, fine_points(centre, reference, half, fine_span, down))
         for master, centre, reference in zip(masters, centres, references)],
        2 * half if down else half, ladder_levels, private, cpu)
    thresholds = []
    hysteresis = []
    for master, (levels, decisions) in zip(masters, fine):
        try:
            if down:
                threshold, gap = up_and_down(levels, decisions, half)
            else:
                threshold, gap = split_level(levels, decisions), math.nan
        except ValueError as failure:
            raise SystemExit(f"slicer: {master} does not flip on its fine ramp: {failure}")
        thresholds.append(threshold)
        hysteresis.append(gap)
    return np.array(thresholds), np.array(hysteresis)


# the equaliser in front of the slicer

def ctle_instance(code, master, tag, pad, reference):
    """A ctle master at a peaking code, named xctle<tag>, with outputs outp<tag> and outn<tag>."""
    line = slice_netlist.ctle_line(code, pad, reference, f"outp{tag}", f"outn{tag}", f"ibias_ctle{tag}",
                                   "vdd_rx", "0", name=f"xctle{tag}")
    fields = line.split()
    if fields[-1] != CTLE:
        raise SystemExit(f"slicer: the ctle instance line ends in {fields[-1]}, not {CTLE}")
    return " ".join(fields[:-1] + [master]) + "\n"


def ctle_op_deck(corner, cells, masters, reference):
    """The nominal ctle at every code and each master at CTLE_CODE, all on one pad swept about vref."""
    instances = ([(f"_code{code}", CTLE, code) for code in CTLE_CODES]
                 + [(f"_copy{index}", master, CTLE_CODE) for index, master in enumerate(masters)])
    text = (f"ctle operating point at {corner.name}\n" + slice_netlist.cell_includes(corner)
            + f".include {cells}\nvrail vdd_rx 0 {corner.rx_vdd:.4f}\n"
            + f"vreference vref 0 {reference:.5f}\nvdifference pad vref 0\n"
            + slice_netlist.bias_sources(corner, [(f"ctle{tag}", CTLE, "vdd_rx") for tag, _, _ in instances]))
    for tag, master, code in instances:
        text += ctle_instance(code, master, tag, "pad", "vref")
    saves = " ".join(f"v(outp{tag}) v(outn{tag})" for tag, _, _ in instances)
    return text + f"""
.control
op
print all
dc vdifference {-CTLE_STEP:g} {CTLE_STEP:g} {CTLE_STEP:g}
wrdata ctle.txt {saves}
echo ctle op done
.endc
.end
"""


def ctle_start(log, tag="_code0"):
    """Node voltages of one ctle instance from the op's print: its own nodes under their names in
    the cell, and its bias and outputs under ibias, outp and outn."""
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}
    start = {name[len(f"xctle{tag}."):]: value for name, value in values.items()
             if name.startswith(f"xctle{tag}.") and "#" not in name}
    for port, node in (("ibias", f"ibias_ctle{tag}"), ("outp", f"outp{tag}"), ("outn", f"outn{tag}")):
        if node not in values:
            raise SystemExit(f"slicer: the ctle operating point printed no {node}")
        start[port] = values[node]
    if len(start) == 3:
        raise SystemExit(f"slicer: the ctle operating point printed none of xctle{tag}'s own nodes")
    return start


def ctle_transfer(levels, vectors, copies):
    """Gain at DC, pad-referred offset and output common mode of each instance of the op deck, the
    nominal cell at each code first, then the copies; vectors hold outp and outn of each in turn."""
    count = len(CTLE_CODES) + copies
    if len(vectors) != 2 * count:
        raise ValueError(f"{len(vectors)} vectors for {count} ctle instances, {2 * count} expected")
    levels = np.asarray(levels, dtype=float)
    middle = int(np.argmin(np.abs(levels)))
    if not abs(levels[middle]) < 1e-9:
        raise ValueError("the sweep has no point at the reference")
    gains, offsets, modes = [], [], []
    for index in range(count):
        outp, outn = np.asarray(vectors[2 * index]), np.asarray(vectors[2 * index + 1])
        gain, offset = dc_transfer(levels, outp - outn)
        gains.append(gain)
        offsets.append(offset)
        modes.append(float((outp[middle] + outn[middle]) / 2))
    codes = len(CTLE_CODES)
    return {"code_gains": np.array(gains[:codes]), "gains": np.array(gains[codes:]),
            "offsets": np.array(offsets[codes:]), "common_modes": np.array(modes[codes:]),
            "common_mode": modes[CTLE_CODE], "gain": gains[CTLE_CODE]}


def ctle_operating_point(corner, folder, masters, reference, cpu=None):
    """Gain at DC, pad-referred offset and output common mode of the ctle masters and of the nominal
    cell at every code, with vref at reference, and the nominal cell's node voltages under "start"."""
    name = "ctle"
    log = run_spice(folder / name, name, ctle_op_deck(corner, folder / "cells.sp", masters, reference),
                    "ctle op done", cpu)
    count = 2 * (len(CTLE_CODES) + len(masters))
    try:
        levels, vectors = read_run_rows(folder / name / "ctle.txt", count, 3)
        result = ctle_transfer(levels, vectors, len(masters))
    except ValueError as failure:
        raise SystemExit(f"slicer: the ctle operating point: {failure}")
    result["start"] = ctle_start(log)
    return result


def ctle_noise_deck(corner, reference):
    """The nominal ctle at every code on one pad at vref, loaded by two slicers, a noise run of
    outp - outn for each in turn."""
    text = (f"ctle noise at {corner.name}\n" + slice_netlist.cell_includes(corner)
            + f"vrail vdd_rx 0 {corner.rx_vdd:.4f}\nvreference vref 0 {reference:.5f}\nvdifference pad vref dc 0 ac 1\n"
            + slice_netlist.bias_sources(corner, [(f"ctle_code{code}", CTLE, "vdd_rx") for code in CTLE_CODES]))
    text += "".join(ctle_instance(code, CTLE, f"_code{code}", "pad", "vref") for code in CTLE_CODES)
    # the even and odd slicers' inputs load the outputs, their clocks held low as in reset
    text += "".join(f"xslicer_{side}_code{code} outp_code{code} outn_code{code} 0 q_{side}_code{code} "
                    f"qb_{side}_code{code} vdd_rx 0 {CELL}\n" for code in CTLE_CODES for side in ("even", "odd"))
    # ngspice's sparse solver, because KLU breaks .noise
    text += ".control\noption sparse\n"
    for index, code in enumerate(CTLE_CODES):
        text += (f"noise v(outp_code{code},outn_code{code}) vdifference dec {NOISE_POINTS_A_DECADE} "
                 f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g}\n"
                 f"setplot noise{2 * index + 1}\nwrdata noise{code}.txt onoise_spectrum\n")
    return text + "echo ctle noise done\n.endc\n.end\n"


def windowed_noise(frequency, density, window):
    """rms of a noise density (V/sqrt(Hz)) averaged over a boxcar window, whose power gain is sinc(f T)^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape
            or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density)))
            or np.any(np.diff(frequency) <= 0) or np.any(density < 0)):
        raise ValueError("the noise spectrum must be finite, non-negative and on a rising frequency axis")
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"the window must be positive, got {window!r}")
    if frequency[-1] * window < 2:
        raise ValueError("the noise spectrum stops inside the window's main lobe")
    power = density ** 2 * np.sinc(frequency * window) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def ctle_noise(corner, folder, reference, window, cpu=None):
    """Noise of outp - outn at each code in V rms, averaged over the slicer's window, vref at reference."""
    from model import measure

    name = "ctle_noise"
    run_spice(folder / name, name, ctle_noise_deck(corner, reference), "ctle noise done", cpu)
    result = {}
    for code in CTLE_CODES:
        try:
            frequency, (density,) = measure.read_wrdata(folder / name / f"noise{code}.txt", 1)
            result[code] = windowed_noise(frequency, density, window)
        except (OSError, ValueError) as failure:
            raise SystemExit(f"slicer: the ctle's noise at code {code}: {failure}")
    return result


def read_run_rows(path, count, rows):
    from model import measure

    levels, vectors = measure.read_wrdata(path, count)
    if levels.size != rows:
        raise ValueError(f"{path} has {levels.size} rows, {rows} expected")
    return levels, vectors


def chain_deck(corner, cells, ramps, end, ladder_levels, start, code=CTLE_CODE):
    """Every ctle and strongarm pair in series: the ctle's pad on its own ramp about the ladder's
    nominal tap behind 50 ohm and the pad's load, its vref on the ladder's vref, and its outputs on
    the slicer's in (outp) and vref (outn). Each ctle starts from the nominal cell's operating point."""
    rx = corner.rx_vdd
    text = header(corner, "ctle and slicer offset ramps", cells)
    text += ladder_source(corner) + ladder_instance(corner)
    text += slice_netlist.bias_sources(corner, [(f"ctle{index}", CTLE, "vdd_rx") for index in range(len(ramps))])
    text += clock()
    levels = {"vdd_rx": rx, **ladder_levels}
    levels.pop(RESISTANCE_KEY, None)
    for index, ((ctle_master, slicer_master), points) in enumerate(ramps):
        text += f"vramp{index} ramp{index} 0 pwl({pwl((t, rx - 0.1 + v) for t, v in points)})\n"
        text += (f"rin{index} ramp{index} pad{index} 50\n"
                 f"cin{index} pad{index} 0 {{150f*cap_spread}}\n")
        text += ctle_instance(code, ctle_master, index, f"pad{index}", "vref")
        text += (f"rclk{index} clk_src clk{index} 200\n"
                 f"x{index} outp{index} outn{index} clk{index} q{index} qb{index} vdd_rx 0 {slicer_master}\n"
                 f"cq{index} q{index} 0 {{1f*cap_spread}}\n"
                 f"cqb{index} qb{index} 0 {{1f*cap_spread}}\n")
        levels[f"pad{index}"] = rx - 0.1 + points[0][1]
        levels[f"ibias_ctle{index}"] = start["ibias"]
        levels[f"outp{index}"] = start["outp"]
        levels[f"outn{index}"] = start["outn"]
        levels.update({f"xctle{index}.{node}": value for node, value in start.items()
                       if node not in ("ibias", "outp", "outn")})
    text += slice_netlist.initial_conditions(levels)
    saves = "v(clk0) v(vref) " + " ".join(f"v(pad{index}) v(q{index}) v(outp{index}) v(outn{index})"
                                          for index in range(len(ramps)))
    return text + control(saves, end, "chain ramp done")


def chain_vectors(pairs):
    return 2 + 4 * pairs


def chain_decisions(t, vectors, pairs, cycles, rail):
    """Pad less vref and slicer input (outp less outn) just before each clock edge, and the decision
    read after it, of each pair, and vref at each edge.

    vectors hold the clock and vref, then each pair's pad, decision, outp and outn.
    """
    if len(vectors) != chain_vectors(pairs):
        raise ValueError(f"{len(vectors)} vectors for {pairs} pairs, {chain_vectors(pairs)} expected")
    vectors = list(vectors)
    groups = [vectors[2 + 4 * index:6 + 4 * index] for index in range(pairs)]
    at_pad, references = ramp_decisions(t, vectors[:2] + [v for pad, q, _, _ in groups for v in (pad, q)],
                                        pairs, cycles, rail)
    at_slicer, _ = ramp_decisions(t, vectors[:1] + [v for _, q, p, n in groups for v in (p, q, n)],
                                  pairs, cycles, rail, private=True)
    results = [(pad, slicer, decisions) for (pad, decisions), (slicer, _) in zip(at_pad, at_slicer)]
    return results, references[0]


def chain_thresholds(results, half):
    """Threshold at the pad, threshold at the slicer's input and the slicer's hysteresis of each
    pair from its fine ramp, up and then down over half decisions each."""
    found = []
    for pad, slicer, decisions in results:
        combined, _ = up_and_down(pad, decisions, half)
        own, gap = up_and_down(slicer, decisions, half)
        found.append((combined, own, gap))
    return tuple(np.array(column) for column in zip(*found))


def chain_offsets(corner, folder, pairs, ladder_levels, start, code=CTLE_CODE, cpu=None):
    """Threshold of each ctle and strongarm pair at the pad against vref, the slicer's own threshold
    at its input and its hysteresis: a coarse ramp at the pad, then a fine ramp up and down about
    each coarse threshold. pairs are (ctle master, strongarm master)."""
    rx = corner.rx_vdd

    def ramp_run(name, ramps, cycles):
        end = FIRST_EDGE + cycles * PERIOD
        t, vectors = run(folder / name, name,
                         chain_deck(corner, folder / "cells.sp", ramps, end, ladder_levels, start, code),
                         "chain ramp done", chain_vectors(len(ramps)), end, cpu)
        results, reference = chain_decisions(t, vectors, len(ramps), cycles, rx)
        return results, reference - (rx - 0.1)

    cycles = int(round(2 * COARSE_SPAN / COARSE_STEP)) + 1
    coarse, drift = ramp_run("chain_coarse", [(pair, ramp_points(-COARSE_SPAN, COARSE_SPAN, cycles))
                                              for pair in pairs], cycles)
    centres = []
    for pair, (pad, _, decisions) in zip(pairs, coarse):
        try:
            centres.append(split_level(pad, decisions))
        except ValueError as failure:
            raise SystemExit(f"slicer: {' and '.join(pair)} do not flip from {-COARSE_SPAN * 1e3:.1f} to "
                             f"{COARSE_SPAN * 1e3:.1f} mV at the pad: {failure}")

    half = int(round(2 * FINE_SPAN / FINE_STEP)) + 1
    fine, _ = ramp_run("chain_fine", [(pair, fine_points(centre, drift, half)) for pair, centre in zip(pairs, centres)],
                       2 * half)
    try:
        return chain_thresholds(fine, half)
    except ValueError as failure:
        raise SystemExit(f"slicer: a ctle and strongarm pair does not flip on its fine ramp: {failure}")


def series_residual(combined, ctle_offsets, slicer_offsets, gains):
    """Combined threshold at the pad less the sum of the ctle's own offset and the slicer's own
    offset referred to the pad through each ctle's gain at DC."""
    arrays = [np.asarray(values, dtype=float) for values in (combined, ctle_offsets, slicer_offsets, gains)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or np.any(arrays[3] <= 0):
        raise ValueError("one threshold, offset and positive gain for each pair are needed")
    combined, ctle_offsets, slicer_offsets, gains = arrays
    return combined - (ctle_offsets + slicer_offsets / gains)


def step_points(before, after, time):
    return [(0.0, before), (time - STEP_EDGE / 2, before), (time + STEP_EDGE / 2, after)]


def step_decisions(corner, folder, name, early_times, late_times, cpu=None, level=None):
    """Decisions of nominal slicers with the early step set at early_times and the late one at
    late_times about the clock edge, each time taken from the clock pin's mid-rail crossing."""
    edge = FIRST_EDGE
    (early_before, early_after), (late_before, late_after) = STEP_LEVELS
    steps = ([step_points(early_before, early_after, edge + delay) for delay in early_times]
             + [step_points(late_before, late_after, edge + delay) for delay in late_times])
    end = edge + READ_AFTER + 10e-12
    t, vectors = run(folder / name, name, step_deck(corner, folder / "cells.sp", steps, end, level),
                     "slicer step done", 1 + len(steps), end, cpu)
    rail = corner.rx_vdd
    crossing = clock_edges(t, vectors[0], rail)[0]
    decisions = np.array([np.interp(edge + READ_AFTER, t, q) > rail / 2 for q in vectors[1:]])
    count = len(early_times)
    # the new level is above the threshold for both step sets, so a 1 means the step won
    return (edge + np.asarray(early_times) - crossing, decisions[:count],
            edge + np.asarray(late_times) - crossing, decisions[count:])


def aperture_run(corner, folder, step_times=STEP_TIMES, cpu=None, level=None):
    early_times, early, late_times, late = step_decisions(corner, folder, "aperture", step_times, step_times, cpu,
                                                          level)
    return window(early_times, early, late_times, late)


def refined_aperture_run(corner, folder, coarse_times, step, cpu=None, level=None):
    """Aperture from a coarse sweep of the step's time, then a sweep at `step` between the two
    coarse times about each flip, both about level (the ladder's nominal tap unless told)."""
    early_times, early, late_times, late = step_decisions(corner, folder, "aperture_coarse", coarse_times,
                                                          coarse_times, cpu, level)
    try:
        extra_early = refined_times(coarse_times, early, step)
        extra_late = refined_times(coarse_times, late, step)
    except ValueError as failure:
        raise SystemExit(f"slicer: the coarse aperture sweep gives no window: {failure}")
    fine_early_times, fine_early, fine_late_times, fine_late = step_decisions(
        corner, folder, "aperture_fine", extra_early, extra_late, cpu, level)
    return window(np.concatenate((early_times, fine_early_times)), np.concatenate((early, fine_early)),
                  np.concatenate((late_times, fine_late_times)), np.concatenate((late, fine_late)))


def input_gm(corner, folder, cpu=None, level=None):
    """gm of one input device at the start of integration: drains precharged, gates at level (the
    ladder's nominal tap unless told)."""
    lines = cell_lines(corner.netlist.read_text(), CELL)
    devices = {}
    for line in lines:
        fields = line.split()
        if is_device(fields):
            devices.setdefault(fields[2], []).append(fields)
    try:
        (tail,) = [f for f in devices["clk"] if f[5].lower().startswith("nmos")]
        (plus,) = devices["in"]
        (minus,) = devices["vref"]
    except (KeyError, ValueError):
        raise SystemExit("slicer: the input pair and clocked tail of the strongarm netlist were not found")
    rx = corner.rx_vdd
    text = (f"slicer input pair at {corner.name}\n.include {corner.header}\n"
            f"vrail vdd_rx 0 {rx:.4f}\nvin gate 0 {rx - 0.1 if level is None else level:.4f}\n"
            f"Ntail tail vdd_rx 0 0 {' '.join(tail[5:])}\n"
            f"Nplus vdd_rx gate tail 0 {' '.join(plus[5:])}\n"
            f"Nminus vdd_rx gate tail 0 {' '.join(minus[5:])}\n"
            ".control\nop\nlet gm = @nplus[gm]\necho \"pair_gm = $&gm\"\necho pair op done\n.endc\n.end\n")
    log = run_spice(folder / "pair", "pair", text, "pair op done", cpu)
    match = re.search(r"^pair_gm = (\S+)", log, re.MULTILINE)
    if match is None:
        raise SystemExit("slicer: the pair operating point printed no gm")
    return float(match.group(1))


def temperature_of(header_path):
    """Simulation temperature in kelvin: the header's .temp line, else SIGNOFF_TEMP."""
    match = re.search(r"^\s*\.temp\s+(\S+)", header_path.read_text(), re.MULTILINE | re.IGNORECASE)
    if match is not None:
        return float(match.group(1)) + 273.15
    return float(slice_netlist.require("SIGNOFF_TEMP")) + 273.15


# the model's characterisation

def characterise_slicer(corner, folder):
    """Aperture, offset sigma and noise of strongarm behind the ctle at the corner, in folder, and
    the ctle's own offset sigma.

    The aperture (10 to 90% width and centre after the clock's mid-rail crossing) is measured with
    nominal slicers about the ctle's output common mode, which an operating point of the nominal
    ctle with its pad at the ladder's vref gives. The slicer's offset sigma is the root sum of
    squares of each device's own contribution, measured with one copy of the cell a device, that
    device alone shifted by twice its sigma of 10 mV/sqrt(fins); the ctle's is found the same way
    from its DC transfer, referred to its pad. The noise is an estimate from the input pair's gm at
    the ctle's common mode and the measured window, and the ctle's output noise at each code from a
    noise run, averaged over that window. Every slicer copy has its own buffered copy of
    the ladder's reference, because on a shared ladder the others' kickback moves each slicer's
    threshold by as much as a device's contribution.
    """
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    temperature = temperature_of(corner.header)
    netlist = corner.netlist.read_text()
    copies = sensitivity_copies(cell_lines(netlist, CELL), f"{CELL}_shift")
    ctle_copies = sensitivity_copies(cell_lines(netlist, CTLE), f"{CTLE}_shift")
    (folder / "cells.sp").write_text("".join(text for _, _, _, text in copies + ctle_copies))

    ladder_levels = ladder_operating_point(corner, folder, cpu)

    # the ctle's common mode, gain at DC and offset at the ladder's vref
    ctle = ctle_operating_point(corner, folder, [CTLE] + [master for master, _, _, _ in ctle_copies],
                                ladder_levels["vref"], cpu)
    common_mode = float(ctle["common_mode"])
    if not 0.3 < common_mode < corner.rx_vdd - 0.05:
        raise SystemExit(f"slicer: the ctle's output common mode reads {common_mode:.4f} V")
    ctle_per_device = sensitivities(float(ctle["offsets"][0]), ctle["offsets"][1:])
    ctle_sigma = offset_sigma(ctle_per_device)

    masters = [CELL] + [master for master, _, _, _ in copies]
    thresholds, _ = offsets(corner, folder, masters, ladder_levels,
                            coarse=(-MODEL_COARSE_SPAN, MODEL_COARSE_SPAN), coarse_step=MODEL_COARSE_STEP,
                            fine_span=MODEL_FINE_SPAN, fine_step=MODEL_FINE_STEP, private=True, down=False,
                            cpu=cpu)
    nominal = float(thresholds[0])
    per_device = sensitivities(nominal, thresholds[1:])
    sigma = offset_sigma(per_device)

    width, centre = refined_aperture_run(corner, folder, MODEL_COARSE_TIMES, MODEL_FINE_TIME, cpu, common_mode)
    gm = input_gm(corner, folder, cpu, common_mode)
    noise = noise_estimate(gm, boxcar_width(width), temperature)
    ctle_noise_v = ctle_noise(corner, folder, ladder_levels["vref"], boxcar_width(width), cpu)
    return {"aperture_centre_s": centre, "aperture_width_s": width, "offset_sigma_v": sigma,
            "noise_rms_v": noise, "offset_nominal_v": nominal, "pair_gm_s": gm, "temperature_k": temperature,
            "device_offset_v": {device: float(value) for (_, device, _, _), value in zip(copies, per_device)},
            "common_mode_v": common_mode, "ctle_gain": float(ctle["gain"]), "ctle_offset_sigma_v": ctle_sigma,
            "ctle_noise_rms_v": ctle_noise_v,
            "ctle_device_offset_v": {device: float(value)
                                     for (_, device, _, _), value in zip(ctle_copies, ctle_per_device)},
            "cpu_s": sum(cpu.values()), "cpu_runs_s": cpu}
