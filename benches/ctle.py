#!/usr/bin/env python3
"""Receive equaliser at one corner, run by signoff as the command bench `ctle`."""
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks.slice_netlist import (  # noqa: E402
    TRIM_NOMINAL, TRIM_STEP, Corner, bias_sources, cell_includes, ctle_line, run_ngspice)
from model.slicer import cell_lines, mismatch_copy, offset_statistics  # noqa: E402

CELL = "ctle"
CODES = range(4)
DC_HZ = 1e6
PEAK_HZ = 8e9
SEEDS = tuple(range(1, 33))
NGSPICE_TIMEOUT = 5 * 60
MARKER = "ctle bench finished"

# Each output drives two strongarm inputs, one slicer in evaluation and the other in precharge. Their
# gate capacitance from AC runs on the strongarm cell at 8 GHz is largest at ff (1.83 and 0.48 fF).
LOAD = 2.3e-15

# The pad and the ladder's vref both sit at the nominal trim, 100 mV below the receiving rail.
INPUT_BELOW_RAIL = TRIM_NOMINAL * TRIM_STEP

# Output noise is integrated from NOISE_START to NOISE_STOP. The strongarm integrates over about 6 ps
# (its 5 ps aperture over 0.8), whose noise bandwidth is 1/(2T), about 80 GHz.
NOISE_START = 1e6
NOISE_STOP = 80e9


# measurement

def parse_figures(text, names):
    """The named `name = value` lines of an ngspice log, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match is None or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2).rstrip(","))
        except ValueError:
            raise SystemExit(f"ctle: cannot read {name} from '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SystemExit(f"ctle: {name} is {value}")
        if name in found:
            raise SystemExit(f"ctle: {name} is printed twice")
        found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise SystemExit(f"ctle: the run printed no {', '.join(missing)}")
    return found


def gain_at_dc(response):
    """Gain of outp - outn against in - vref, which must have the sign of the input."""
    if not response.real > 0 or abs(response.imag) > 0.01 * abs(response):
        raise SystemExit(f"ctle: the response at DC is {response:.4g}, not a positive real gain; "
                         "outp and outn may be swapped")
    return float(response.real)


def decibels(ratio):
    if not ratio > 0:
        raise SystemExit(f"ctle: cannot take decibels of {ratio}")
    return 20 * math.log10(ratio)


def peaking_db(response_dc, response_peak):
    """Gain at the peaking frequency over the gain at DC."""
    return decibels(abs(response_peak) / gain_at_dc(response_dc))


def input_capacitance(source_current, frequency, amplitude=1.0):
    """Capacitance at an input driven by a voltage source; ngspice's source current flows out of the circuit."""
    capacitance = -source_current.imag / (2 * math.pi * frequency * amplitude)
    if not capacitance > 0:
        raise SystemExit(f"ctle: the input current {source_current:.4g} A gives no capacitance")
    return capacitance


def worst(values):
    """Code and value of the largest entry of a code-to-value mapping."""
    if not values:
        raise SystemExit("ctle: no codes to compare")
    code = max(values, key=lambda key: values[key])
    return code, values[code]


def offset_sigma(outputs, gain):
    """Worst and sigma of the input-referred offsets of the seeds' differential outputs."""
    if not gain > 0:
        raise SystemExit(f"ctle: cannot refer offsets through a gain of {gain}")
    return offset_statistics(np.asarray(outputs, dtype=float) / gain)


# deck

def mismatch_cells(netlist):
    lines = cell_lines(netlist, CELL)
    copies = [mismatch_copy(lines, f"{CELL}_seed{seed}", seed) for seed in SEEDS]
    return "".join(text for text, _ in copies), copies[0][1]


def title(corner, what):
    return f"ctle {what} at {corner.name}\n" + cell_includes(corner)


def codes_deck(corner):
    rail = corner.rx_vdd
    level = rail - INPUT_BELOW_RAIL
    text = title(corner, "codes")

    text += "\n* one instance a code, each on its own rail\n"
    text += bias_sources(corner, [(f"code{code}", CELL, f"vdd_code{code}") for code in CODES])
    for code in CODES:
        text += (f"vrail{code} vdd_code{code} 0 {rail:.4f}\n"
                 f"vin{code} in{code} 0 dc {level:.4f} ac 1\n"
                 f"vref{code} vref{code} 0 dc {level:.4f}\n"
                 + ctle_line(code, f"in{code}", f"vref{code}", f"outp{code}", f"outn{code}",
                             f"ibias_code{code}", f"vdd_code{code}", "0", name=f"xcode{code}")
                 + f"cloadp{code} outp{code} 0 {LOAD:.4e}\n"
                 + f"cloadn{code} outn{code} 0 {LOAD:.4e}\n")

    text += "\n.control\nset norefvalue\noption sparse\nop\n"
    for code in CODES:
        text += (f"let supply{code} = -i(vrail{code})\nlet outp{code}_v = v(outp{code})\n"
                 f"let outn{code}_v = v(outn{code})\nprint supply{code} outp{code}_v outn{code}_v\n")

    for label, frequency in (("dc", DC_HZ), ("peak", PEAK_HZ)):
        text += f"ac lin 1 {frequency:.4e} {frequency:.4e}\n"
        for code in CODES:
            text += (f"let {label}{code}_re = real(v(outp{code}) - v(outn{code}))\n"
                     f"let {label}{code}_im = imag(v(outp{code}) - v(outn{code}))\n"
                     f"let {label}{code}_in_re = real(i(vin{code}))\n"
                     f"let {label}{code}_in_im = imag(i(vin{code}))\n"
                     f"print {label}{code}_re {label}{code}_im {label}{code}_in_re {label}{code}_in_im\n")

    for code in CODES:
        text += (f"noise v(outp{code}, outn{code}) vin{code} dec 20 {NOISE_START:.4e} {NOISE_STOP:.4e}\n"
                 f"let noise{code} = onoise_total\nprint noise{code}\n")
    return text + f"echo {MARKER}\n.endc\n.end\n"


def seeds_deck(corner, cells):
    rail = corner.rx_vdd
    level = rail - INPUT_BELOW_RAIL
    text = title(corner, "mismatch seeds") + f".include {cells}\n"

    text += "\n* mismatch copies at code 0, in and vref on one node\n"
    text += f"vrail vdd_seed 0 {rail:.4f}\nvin in_seed 0 {level:.4f}\n"
    text += bias_sources(corner, [(f"seed{seed}", CELL, "vdd_seed") for seed in SEEDS])
    for seed in SEEDS:
        text += (f"xseed{seed} in_seed in_seed 0 0 ibias_seed{seed} outp_seed{seed} outn_seed{seed} "
                 f"vdd_seed 0 {CELL}_seed{seed}\n")

    # Under the sparse solver the operating point of all the copies at once fails gmin and source
    # stepping and ends in a transient operating point that takes seconds. KLU solves it directly and
    # gives the same offsets within 0.1 uV.
    text += "\n.control\nset norefvalue\noption klu\nop\n"
    for seed in SEEDS:
        text += f"let offset{seed} = v(outp_seed{seed}) - v(outn_seed{seed})\nprint offset{seed}\n"
    return text + f"echo {MARKER}\n.endc\n.end\n"


def codes_names():
    names = [f"supply{code}" for code in CODES]
    names += [f"out{side}{code}_v" for code in CODES for side in "pn"]
    names += [f"{label}{code}_{part}" for label in ("dc", "peak") for code in CODES
              for part in ("re", "im", "in_re", "in_im")]
    names += [f"noise{code}" for code in CODES]
    return set(names)


def seeds_names():
    return {f"offset{seed}" for seed in SEEDS}


def measure(values, rail):
    """Figures of the bench from the run's printed values."""
    def response(label, code):
        return complex(values[f"{label}{code}_re"], values[f"{label}{code}_im"])

    gains = {code: gain_at_dc(response("dc", code)) for code in CODES}
    figures = {f"dc_gain_code{code}_db": decibels(gains[code]) for code in CODES}
    worst_code, worst_gain = worst(gains)
    figures["dc_gain"] = worst_gain
    figures["dc_gain_db"] = decibels(worst_gain)
    figures["dc_gain_worst_code"] = worst_code
    for code in CODES:
        figures[f"peaking_code{code}_db"] = peaking_db(response("dc", code), response("peak", code))

    current = complex(values[f"peak{CODES[-1]}_in_re"], values[f"peak{CODES[-1]}_in_im"])
    figures["input_capacitance_ff"] = input_capacitance(current, PEAK_HZ) * 1e15

    outputs = [values[f"out{side}{code}_v"] for code in CODES for side in "pn"]
    figures["output_cm_v"] = float(np.mean(outputs))
    figures["output_low_v"] = min(outputs)
    figures["output_high_v"] = max(outputs)

    supplies = {code: values[f"supply{code}"] for code in CODES}
    if not all(value > 0 for value in supplies.values()):
        raise SystemExit(f"ctle: supply currents {supplies} are not all drawn from the rail")
    _, supply = worst(supplies)
    figures["supply_current_ua"] = supply * 1e6
    figures["power_mw"] = supply * rail * 1e3

    if not all(values[f"noise{code}"] > 0 for code in CODES):
        raise SystemExit("ctle: a noise run gave no output noise")
    noises = {code: values[f"noise{code}"] / gains[code] for code in CODES}
    for code in CODES:
        figures[f"noise_code{code}_mv_rms"] = noises[code] * 1e3
    figures["noise_mv_rms"] = worst(noises)[1] * 1e3

    offset_worst, sigma = offset_sigma([values[f"offset{seed}"] for seed in SEEDS], gains[0])
    figures["offset_worst_mv"] = offset_worst * 1e3
    figures["offset_sigma_mv"] = sigma * 1e3
    return figures


def main():
    corner = Corner()
    folder = corner.folder
    cells, devices = mismatch_cells(corner.netlist.read_text())
    (folder / "ctle_seed_cells.sp").write_text(cells)
    values = {}
    for name, text, names in (("ctle_codes", codes_deck(corner), codes_names()),
                              ("ctle_seeds", seeds_deck(corner, folder / "ctle_seed_cells.sp"), seeds_names())):
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(text)
        log = run_ngspice(deck_path, folder / f"{name}.log", MARKER, NGSPICE_TIMEOUT)
        values.update(parse_figures(log, names))

    figures = measure(values, corner.rx_vdd)
    print(f"devices_with_mismatch = {devices}")
    print(f"seeds = {len(SEEDS)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
