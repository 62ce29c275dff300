#!/usr/bin/env python3
"""Duty cycle of the forwarded clock at the deskew line's output over fixed mismatch seeds, run by signoff as the command bench `clock_mismatch`."""
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks import clock_path  # noqa: E402
from decks.slice_netlist import (  # noqa: E402
    TRIM_NOMINAL, Corner, bias_sources, includes, initial_conditions, ladder_line, require, run_ngspice, supplies,
    transmit_clocks)

SEEDS = tuple(range(1, 33))
SIGMA_ONE_FIN = 0.010
PERIOD = 125e-12
SETTLE_END = 8.0e-9
WARMUP = 1.5e-9
# A window of a whole number of periods holds one period fewer when both ends fall on edges, so each
# slot reads 4.5 periods after settling: three whole periods always fall inside.
SLOT = 1.1875e-9
SLOT_SETTLE = 0.625e-9
MIN_PERIODS = 3
NGSPICE_TIMEOUT = 15 * 60
MARKER = "clock mismatch done"

# deskew_line nets of the input stages and the phase splitter, whose devices get mismatch
DESKEW_NETS = {"entry", "gain", "line0", "split_a", "split_b", "clkout", "clkoutb"}
PHASE_FLOP_NETS = {"data", "master", "master_bar", "master_keep", "slave", "slave_bar", "slave_keep", "phase"}
STOP_LINES = {"doAnalyses: pause requested", "tran simulation interrupted", "simulation interrupted"}


# measurement

def duty_cycle_pct(t, v, level, start, stop=np.inf):
    """High time over whole periods between start and stop, from the first rising crossing of level, in percent."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("duty cycle needs two equal one-dimensional traces")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("duty cycle of a trace with a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    if np.isfinite(stop) and t[-1] < stop:
        raise ValueError(f"the trace stops at {t[-1]:.4e} s, before {stop:.4e} s")

    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    rising = above[index + 1]
    keep = (times >= start) & (times <= stop)
    times, rising = times[keep], rising[keep]
    first = int(np.argmax(rising)) if rising.any() else times.size
    times, rising = times[first:], rising[first:]
    periods = (times.size - 1) // 2
    if periods < MIN_PERIODS:
        raise ValueError(f"{periods} whole periods between {start:.4e} and {stop:.4e} s, fewer than {MIN_PERIODS}")
    times, rising = times[:2 * periods + 1], rising[:2 * periods + 1]
    if np.any(~rising[0::2]) or np.any(rising[1::2]):
        raise ValueError("crossings do not alternate")

    starts, falls, ends = times[0:-1:2], times[1::2], times[2::2]
    return float(100.0 * np.sum(falls - starts) / np.sum(ends - starts))


def worst_duty(duties):
    """(lowest, highest) duty cycle over seeds; every seed must have a finite figure."""
    values = np.asarray(list(duties), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a duty cycle is missing for some seed")
    return float(values.min()), float(values.max())


# settled state

def read_snapshot(path):
    """Node voltages and inductor currents at the last point of an ngspice ASCII raw file."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ngspice ASCII raw file") from None
    variables = [line.split() for line in lines[first:first + count]]
    if len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise ValueError(f"{path}: garbled variable list")
    values = " ".join(lines[values_at:]).split()
    if len(values) < count + 1 or len(values) % (count + 1):
        raise ValueError(f"{path}: {len(values)} values do not fill points of {count} variables")
    try:
        last = [float(field) for field in values[-count:]]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    voltages, currents = {}, {}
    for (_, name, kind, *_), value in zip(variables, last):
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        # the devices' internal nodes take no initial condition
        if kind == "voltage" and "#" not in name:
            voltages[name[2:-1] if name.startswith("v(") else name] = value
        elif kind == "current" and name.lower().startswith("i(l."):
            currents[name[2:-1]] = value
    if not voltages or not currents:
        raise ValueError(f"{path}: no node voltages or inductor currents")
    return voltages, currents


def settle(corner):
    folder = corner.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settle.sp"
    path.write_text(clock_path.settle_deck(corner, SETTLE_END, "settle.raw"))
    run_ngspice(path, folder / "settle.log", "clock line settled", NGSPICE_TIMEOUT)
    return read_snapshot(folder / "settle.raw")


# mismatched devices

def subcircuits(text):
    """Lines of every subcircuit in a netlist by name, the .subckt line first, inline comments dropped."""
    cells = {}
    current = None
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = [fields]
        elif keyword == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("*"):
            cells[current].append(fields)
    return cells


def device_fins(fields):
    for field in fields:
        match = re.fullmatch(r"nfin\s*=\s*([0-9.]+)", field, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise ValueError(f"no nfin on device {' '.join(fields)!r}")


def devices(cells, cell, path, chosen=lambda fields: True):
    """(ngspice instance name, fins) of each chosen device of cell placed at the instance path."""
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not in the netlist")
    found = []
    for fields in cells[cell][1:]:
        if fields[0][:1] in "Nn" and chosen(fields):
            found.append((f"n.{path}.{fields[0].lower()}", device_fins(fields)))
    return found


def instances(cells, cell, master):
    """Instance names of master inside cell."""
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not in the netlist")
    return [fields[0].lower() for fields in cells[cell][1:] if fields[0][:1] in "xX" and fields[-1] == master]


def deskew_device(fields):
    nets = set(fields[1:5])
    return bool(nets & DESKEW_NETS) and not nets & PHASE_FLOP_NETS


def mismatched(cells):
    """Devices of clock_receiver, the repeaters of spine east and the lane's deskew input and splitter."""
    chosen = devices(cells, "clock_receiver", "xclock_receiver")
    repeaters = instances(cells, "clock_spine", "clock_spine_repeater")
    for repeater in repeaters:
        chosen += devices(cells, "clock_spine_repeater", f"xspine_east.{repeater}")
    inputs = instances(cells, "deskew_line", "deskew_line_input")
    line = devices(cells, "deskew_line", "xdeskew", deskew_device)
    for stage in inputs:
        line += devices(cells, "deskew_line_input", f"xdeskew.{stage}")
    if not repeaters or not inputs or not line:
        raise ValueError("no spine repeater or deskew line device found to mismatch")
    return chosen + line


def draws(parts, seed):
    """delvtrand of each device for one seed, 10 mV for one fin over the square root of the fins."""
    rng = np.random.default_rng(seed)
    return [SIGMA_ONE_FIN / np.sqrt(fins) * rng.standard_normal() for _, fins in parts]


# deck

def slot_start(index):
    """Start of measurement slot index: 0 is nominal, 1 to 32 the seeds, 33 nominal again."""
    return WARMUP + index * SLOT


def deck(corner, parts, state):
    voltages, currents = state
    ic = "".join(f".ic v({node})={level:.6f}\n" for node, level in sorted(voltages.items()))
    inductors = "".join(f"alter @{name}[ic]={current:.6e}\n" for name, current in sorted(currents.items()))
    slots = [[0.0] * len(parts)] + [draws(parts, seed) for seed in SEEDS] + [[0.0] * len(parts)]
    end = slot_start(len(slots))

    control = f"stop when time > {slot_start(1):.4e}\ntran 1p {end:.4e} 0 2p uic\n"
    for index, shifts in enumerate(slots[1:], 1):
        control += "".join(f"alter @{name}[delvtrand]={shift:.6e}\n" for (name, _), shift in zip(parts, shifts))
        control += "delete all\n"
        if index + 1 < len(slots):
            control += f"stop when time > {slot_start(index + 1):.4e}\n"
        control += "resume\n"

    text = (f"clock path mismatch at {corner.name}\n" + includes(corner, clock_path.CHANNEL_FILE) + supplies(corner)
            + bias_sources(corner, clock_path.BIASES + [("ladder", "reference_ladder", "vdd_rx_data")])
            + transmit_clocks(corner) + clock_path.TRANSMIT + clock_path.CHANNEL + clock_path.receive(0)
            + "\n* the lane's slicers as the deskew line's load\n"
            + ladder_line(TRIM_NOMINAL, "ibias_ladder", "vref", "vdd_rx_data", "vss_rx")
            + """xslicer_even vref vref clkout q_even qb_even vdd_rx_data vss_rx strongarm
xslicer_odd vref vref clkoutb q_odd qb_odd vdd_rx_data vss_rx strongarm
""" + ic + initial_conditions({"vref": corner.rx_vdd - 0.1}) + f"""
.save v(clkout) v(vdd_rx_data) v(vss_rx)
.control
set norefvalue
option noinit
option method=gear
{inductors}{control}wrdata clock_mismatch.txt v(clkout) v(vdd_rx_data) v(vss_rx)
echo {MARKER}
.endc
.end
""")
    return text, len(slots)


def run(deck_path, log_path, stops):
    """One ngspice run that pauses at every slot; any message but the pauses fails it."""
    folder = deck_path.parent
    osdi = pathlib.Path(require("PDK_ROOT")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"clock_mismatch: ngspice timed out, see {log_path}") from None
    lines = log_path.read_text(errors="replace").splitlines()
    pauses = sum(line.strip() in STOP_LINES and "pause" not in line for line in lines)
    rest = "\n".join(line for line in lines if line.strip() not in STOP_LINES).lower()
    if result.returncode != 0 or MARKER not in rest:
        raise SystemExit(f"clock_mismatch: ngspice failed, see {log_path}")
    for bad in ("timestep too small", "error", "interrupted", "aborted"):
        if bad in rest:
            raise SystemExit(f"clock_mismatch: ngspice reported '{bad}', see {log_path}")
    if pauses != stops:
        raise SystemExit(f"clock_mismatch: {pauses} pauses in {log_path}, expected {stops}")


def main():
    from model import measure

    corner = Corner()
    parts = mismatched(subcircuits(corner.netlist.read_text()))
    state = settle(corner)

    folder = corner.folder / "seeds"
    folder.mkdir(parents=True, exist_ok=True)
    text, slots = deck(corner, parts, state)
    path = folder / "clock_mismatch.sp"
    path.write_text(text)
    run(path, folder / "clock_mismatch.log", slots - 1)

    end = slot_start(slots)
    t, (clkout, vdd, vss) = measure.read_wrdata(folder / "clock_mismatch.txt", 3)
    if t[-1] < end * (1 - 1e-6):
        raise SystemExit(f"clock_mismatch: the run stops at {t[-1]:.4e} s, before {end:.4e} s")
    duties = []
    for index in range(slots):
        start, stop = slot_start(index) + SLOT_SETTLE, slot_start(index + 1)
        keep = (t >= start) & (t <= stop)
        level = float(np.mean(vdd[keep] - vss[keep])) / 2
        duties.append(duty_cycle_pct(t, clkout - vss, level, start, stop))

    print(f"{len(parts)} devices mismatched, nominal duty cycle {duties[0]:.2f} % before the seeds "
          f"and {duties[-1]:.2f} % after")
    for seed, duty in zip(SEEDS, duties[1:-1]):
        print(f"seed {seed}: duty cycle {duty:.2f} %")
    low, high = worst_duty(duties[1:-1])
    print(f"duty_cycle_min_pct = {low:.3f}")
    print(f"duty_cycle_max_pct = {high:.3f}")
    print(f"seeds = {len(duties) - 2}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        raise SystemExit(f"clock_mismatch: {failure}") from None
