"""Pieces of the slice's transistor decks that the lane, deskew and block benches share."""
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

UI = 62.5e-12
WORD = 1e-9
LANES = 17
DATA_LANES = 16

# bias currents pushed into each ibias pin, nominal at res_spread = 1
BIAS = {
    "cml_mux": 30e-6,
    "cml_driver": 100e-6,
    "clock_receiver": 100e-6,
    "reference_ladder": 20e-6,
    "ctle": 25e-6,
}

# reference_ladder trim, 5 mV a code below the rail; codes above the last tap hold it
TRIM_BITS = 6
TRIM_NOMINAL = 20
TRIM_STEP = 5e-3
TRIM_TAPS = 41

# each die's cells; with the dies' resistors spread apart the receiving die's cells read rx_res_spread
SENDING_CELLS = ("mux8to2", "cml_mux", "cml_driver")
RECEIVING_CELLS = ("rx_termination", "reference_ladder", "clock_receiver", "clock_spine", "deskew_line",
                   "strongarm", "demux2to8", "ctle")
BOTH_DIES = ("pad", "decap")
SPLIT_NETLIST = "cells_split.spice"

# bench stimulus
EDGE = 15e-12
CLOCK_SOURCE_OHM = 200
DATA_SOURCE_OHM = 1000


class Corner:
    def __init__(self):
        self.name = require("SIGNOFF_CORNER")
        self.vdd = float(require("SIGNOFF_VDD"))
        self.res_spread = float(require("SIGNOFF_RES_SPREAD"))
        # the receiving die's own spread, from --at rx_res_spread=VALUE
        self.rx_res_spread = float(os.environ.get("SIGNOFF_RX_RES_SPREAD") or self.res_spread)
        self.cap_spread = float(require("SIGNOFF_CAP_SPREAD"))
        self.rx_rail_offset = float(require("SIGNOFF_RX_RAIL_OFFSET"))
        self.wire = float(require("SIGNOFF_WIRE"))
        self.header = pathlib.Path(require("SIGNOFF_HEADER"))
        self.netlist = pathlib.Path(require("SIGNOFF_NETLIST"))
        self.folder = pathlib.Path(require("SIGNOFF_DIR"))

    @property
    def rx_vdd(self):
        return self.vdd + self.rx_rail_offset


def require(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"{name} is not set")
    return value


class TimestepTooSmall(Exception):
    pass


def run_ngspice(deck_path, log_path, marker, timeout):
    """Run one deck in its folder; an error line or a missing end marker is a failed simulation.

    A run that stops on a too small time step is run once more with the other integration
    method, because gear and trapezoidal integration have each stopped this way at points
    where the other passed. Both logs are kept.
    """
    try:
        return run_once(deck_path, log_path, marker, timeout)
    except TimestepTooSmall as failure:
        text = deck_path.read_text()
        if "option method=gear" not in text:
            raise SystemExit(str(failure)) from None
        retry = deck_path.with_name(deck_path.stem + "_trap.sp")
        retry.write_text(text.replace("option method=gear", "option method=trap"))
        try:
            return run_once(retry, log_path.with_name(log_path.stem + "_trap.log"), marker, timeout)
        except TimestepTooSmall as second:
            raise SystemExit(f"{failure}; {second}") from None


def run_once(deck_path, log_path, marker, timeout):
    folder = deck_path.parent
    osdi = pathlib.Path(require("PDK_ROOT")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"ngspice timed out on {deck_path.name}, see {log_path}") from None
    text = log_path.read_text(errors="replace")
    lowered = text.lower()
    if "timestep too small" in lowered:
        raise TimestepTooSmall(f"ngspice stopped on a too small time step in {deck_path.name}, see {log_path}")
    if result.returncode != 0 or marker not in text:
        raise SystemExit(f"ngspice failed on {deck_path.name}, see {log_path}")
    for bad in ("error", "simulation interrupted", "aborted"):
        if bad in lowered:
            raise SystemExit(f"ngspice reported '{bad}' in {log_path}")
    return text


def read_run(path, count, end):
    """wrdata output of a run, which must reach the end of its transient."""
    from model import measure

    t, vectors = measure.read_wrdata(path, count)
    if t[-1] < end * (1 - 1e-6):
        raise SystemExit(f"{path} stops at {t[-1]:.3e} s, before {end:.3e} s")
    return t, vectors


def prbs7(seed, count):
    state = seed & 0x7f
    if state == 0:
        raise ValueError("prbs7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7f
        bits.append(new)
    return bits


def pwl(points):
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points)


def nrz_points(values, start, period, edge):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            t = start + index * period
            points += [(t - edge / 2, values[index - 1]), (t + edge / 2, values[index])]
    return points


def clock_source(name, node, ref, period, vdd, invert=False, delay=0.0):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    return (f"v{name} {node}_src {ref} pulse({low} {high} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})\n"
            f"r{name} {node}_src {node} {CLOCK_SOURCE_OHM}\n")


def supplies(corner):
    """One lane's share of both dies' bumps and decap, and the forwarded clock lane's own rails.

    The slice has one clock lane for its 17 lanes, so the clock lane runs from exact copies of the
    share's rails and a seventeenth of its current is drawn from the share. The share's rails then
    carry the clock lane's bounce once, as the slice's rails do, and the clock lane sees the bounce
    of the lanes that the share stands for. The other lanes' deskew input stages on vdd_rx_other
    load the clock spines and are drawn the same way.
    """
    share = 1 / LANES
    return f"""
* sending die supply, one lane's share of the bumps and decap
vplane_tx plane_vdd_tx 0 {corner.vdd}
xbumps_tx plane_vdd_tx 0 vdd_tx vss_tx package_bumps share={{1/{LANES}}}
xdecap_tx vdd_tx vss_tx decap share={{1/{LANES}}}
vsense_tx_data vdd_tx vdd_tx_data 0

* sending clock lane on copies of the rails, a seventeenth of its current drawn from the share
ecopy_tx_vdd copy_tx_vdd 0 vdd_tx 0 1
vsense_tx_clock copy_tx_vdd vdd_tx_clock 0
fshare_tx_vdd vdd_tx 0 vsense_tx_clock {share:.8g}
ecopy_tx_vss copy_tx_vss 0 vss_tx 0 1
vsense_tx_clock_vss vss_tx_clock copy_tx_vss 0
fshare_tx_vss 0 vss_tx vsense_tx_clock_vss {share:.8g}

* receiving die supply
vplane_rx plane_vdd_rx 0 {corner.rx_vdd}
xbumps_rx plane_vdd_rx 0 vdd_rx vss_rx package_bumps share={{1/{LANES}}}
xdecap_rx vdd_rx vss_rx {receiving_cell(corner, 'decap')} share={{1/{LANES}}}
vsense_rx_data vdd_rx vdd_rx_data 0

* receiving clock lane and the spines' other loads, as on the sending die
ecopy_rx_vdd copy_rx_vdd 0 vdd_rx 0 1
vsense_rx_clock copy_rx_vdd vdd_rx_clock 0
vsense_rx_other copy_rx_vdd vdd_rx_other 0
fshare_rx_vdd vdd_rx 0 vsense_rx_clock {share:.8g}
fshare_rx_other vdd_rx 0 vsense_rx_other {share:.8g}
ecopy_rx_vss copy_rx_vss 0 vss_rx 0 1
vsense_rx_clock_vss vss_rx_clock copy_rx_vss 0
fshare_rx_vss 0 vss_rx vsense_rx_clock_vss {share:.8g}
"""


def trim_nodes(code, high, low):
    """Nodes for reference_ladder's trim5..trim0 at a code: high for a one, low for a zero."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {(1 << TRIM_BITS) - 1}")
    return [high if (code >> bit) & 1 else low for bit in reversed(range(TRIM_BITS))]


def ladder_line(code, ibias, vref, vdd, vss, name="xladder"):
    """reference_ladder instance at a trim code, its trim pins tied to its own rails."""
    return f"{name} {ibias} {' '.join(trim_nodes(code, vdd, vss))} {vref} {vdd} {vss} reference_ladder\n"


PEAK_BITS = 2


def ctle_line(code, inp, vref, outp, outn, ibias, vdd, vss, name="xctle"):
    """ctle instance at a peaking code (2*peak1 + peak0), its peak pins tied to its own rails."""
    if not 0 <= code < 1 << PEAK_BITS or int(code) != code:
        raise ValueError(f"ctle has no peaking code {code}")
    peak1 = vdd if code & 2 else vss
    peak0 = vdd if code & 1 else vss
    return f"{name} {inp} {vref} {peak1} {peak0} {ibias} {outp} {outn} {vdd} {vss} ctle\n"


def trim_port_bit(port):
    """Bit of a trim port named trim0..trim5 or trim[0]..trim[5], or None for any other port."""
    match = re.fullmatch(r"trim(\d)|trim\[(\d)\]", port)
    if match is None:
        return None
    bit = int(match.group(1) or match.group(2))
    if bit >= TRIM_BITS:
        raise ValueError(f"reference_ladder has no trim port {port}")
    return bit


def trim_node(port, code, high, low):
    """Node of one trim port at a code, so that a cell's own port order decides the instance."""
    return trim_nodes(code, high, low)[TRIM_BITS - 1 - trim_port_bit(port)]


def bias_sources(corner, names):
    """names: (instance, cell, rail) for each ibias pin; the source pushes into ibias_<instance>.

    Each current is its nominal value over the spread of the die that the cell sits on.
    """
    lines = ["* bias currents, bandgap over an on-die resistor"]
    for instance, cell, rail in names:
        spread = die_spread(corner, cell)
        value = BIAS[cell] / spread
        lines.append(f"ibias_{instance} {rail} ibias_{instance} {value:.4e}")
    return "\n".join(lines) + "\n"


def transmit_clocks(corner):
    vdd = corner.vdd
    text = "* sending die clocks, aligned rising edges\n"
    text += clock_source("clk8", "clk8", "vss_tx", 2 * UI, vdd)
    text += clock_source("clk8n", "clk8n", "vss_tx", 2 * UI, vdd, invert=True)
    text += clock_source("clk4", "clk4", "vss_tx", 4 * UI, vdd)
    text += clock_source("clk4b", "clk4b", "vss_tx", 4 * UI, vdd, invert=True)
    text += clock_source("clk2", "clk2", "vss_tx", 8 * UI, vdd)
    text += clock_source("clk2b", "clk2b", "vss_tx", 8 * UI, vdd, invert=True)
    return text


def includes(corner, *extra):
    files = [corner.header, corner.netlist, ROOT / "channel/package.sp"] + [ROOT / name for name in extra]
    for path in files:
        if not path.exists():
            raise SystemExit(f"missing {path}")
    return cell_includes(corner) + "".join(f".include {path}\n" for path in files[2:])


# the two dies' resistor spreads

def receiving_spread(corner):
    """The receiving die's resistor spread; a corner that sets none spreads both dies alike."""
    return getattr(corner, "rx_res_spread", corner.res_spread)


def spread_apart(corner):
    return receiving_spread(corner) != corner.res_spread


def die_spread(corner, cell):
    if cell in RECEIVING_CELLS:
        return receiving_spread(corner)
    if cell in SENDING_CELLS:
        return corner.res_spread
    raise SystemExit(f"{cell} sits on neither die's list of cells")


def receiving_parameter(corner):
    """The parameter that a receiving-die resistor written in a deck reads."""
    return "rx_res_spread" if spread_apart(corner) else "res_spread"


def receiving_cell(corner, cell):
    """The subcircuit placed on the receiving die for a cell of both dies."""
    return f"{cell}_rx" if spread_apart(corner) and cell in BOTH_DIES else cell


def cell_includes(corner):
    """The header and the cells; with the dies spread apart, the cells' receiving copy and its spread."""
    if not spread_apart(corner):
        return f".include {corner.header}\n.include {corner.netlist}\n"
    for path in (corner.header, corner.netlist):
        if not path.exists():
            raise SystemExit(f"missing {path}")
    spread = receiving_spread(corner)
    defined = re.findall(r"(?im)^\.param\s+rx_res_spread\s*=\s*(\S+)", corner.header.read_text())
    if defined and any(float(value) != spread for value in defined):
        raise SystemExit(f"{corner.header} sets rx_res_spread to {defined}, not {spread}")
    parameter = "" if defined else f".param rx_res_spread={spread}\n"
    path = corner.folder / SPLIT_NETLIST
    text = split_netlist(corner.netlist.read_text(), str(corner.netlist))
    # written whole and then renamed, because the model's decks of one run may write it at once
    partial = path.with_name(f"{path.name}.{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)
    return f".include {corner.header}\n{parameter}.include {path}\n"


def split_netlist(text, source="the netlist"):
    """The cells with every subcircuit of a receiving-die cell reading rx_res_spread in place of
    res_spread, and a receiving copy <cell>_rx of each cell of both dies that reads it."""
    lines = text.splitlines()
    blocks = {}
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            current = fields[1]
            blocks[current] = [index, None]
        elif fields and fields[0].lower() == ".ends" and current is not None:
            blocks[current][1] = index
            current = None
    if current is not None or any(end is None for _, end in blocks.values()):
        raise SystemExit(f"spreads: a subcircuit in {source} has no .ends")

    def body(name):
        start, end = blocks[name]
        return lines[start:end + 1]

    def reads_spread(name):
        return any(re.search(r"\bres_spread\b", line) for line in body(name) if not line.lstrip().startswith("*"))

    def children(name):
        joined = "\n".join(body(name)[1:-1]).replace("\n+", " ")
        found = set()
        for line in joined.splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) > 1 and fields[0][0].lower() == "x" and fields[-1] in blocks:
                found.add(fields[-1])
        return found

    def closure(tops):
        seen, stack = set(), [top for top in tops if top in blocks]
        while stack:
            name = stack.pop()
            if name not in seen:
                seen.add(name)
                stack += children(name)
        return seen

    receiving = closure(RECEIVING_CELLS)
    sending = closure(SENDING_CELLS)
    if not receiving:
        raise SystemExit(f"spreads: {source} holds none of the receiving die's cells")
    if "decap" not in blocks:
        raise SystemExit(f"spreads: {source} has no decap for the receiving die's supply")
    for name in blocks:
        if not reads_spread(name):
            continue
        if name in receiving and name in sending:
            raise SystemExit(f"spreads: {name} reads res_spread and serves cells of both dies")
        if name in BOTH_DIES and name != "decap":
            raise SystemExit(f"spreads: {name} reads res_spread, but both dies place it under one name")
        if name not in receiving | sending | {"decap"}:
            raise SystemExit(f"spreads: {name} reads res_spread and sits on neither die's list of cells")
    if closure(["decap"]) != {"decap"}:
        raise SystemExit("spreads: decap holds subcircuits, which its receiving copy does not rename")

    def receiving_text(line):
        return line if line.lstrip().startswith("*") else re.sub(r"\bres_spread\b", "rx_res_spread", line)

    out = []
    for index, line in enumerate(lines):
        owner = next((name for name, (start, end) in blocks.items() if start <= index <= end), None)
        out.append(receiving_text(line) if owner in receiving else line)
    copy = [receiving_text(line) for line in body("decap")]
    copy[0] = re.sub(r"^(\s*\.subckt\s+)decap\b", r"\1decap_rx", copy[0], flags=re.I)
    copy[-1] = re.sub(r"^(\s*\.ends)(\s+decap\b)?", lambda m: m.group(1) + (" decap_rx" if m.group(2) else ""),
                      copy[-1], flags=re.I)
    return "\n".join([f"* {source} with the receiving die's cells on rx_res_spread"] + out
                      + ["* decap on the receiving die"] + copy) + "\n"


# rails, bumps and decap plates at their working levels
def rail_levels(corner):
    tx, rx = corner.vdd, corner.rx_vdd
    return {"vdd_tx": tx, "vdd_tx_data": tx, "vdd_tx_clock": tx, "copy_tx_vdd": tx,
            "xbumps_tx.vdd_bump": tx, "xbumps_rx.vdd_bump": rx, "xdecap_tx.plate": tx, "xdecap_rx.plate": rx,
            "vdd_rx": rx, "vdd_rx_data": rx, "vdd_rx_clock": rx, "vdd_rx_other": rx, "copy_rx_vdd": rx}


def initial_conditions(levels):
    """.ic line for nodes and levels; the transient starts from these values (uic), because
    the dividers and latches of a lane have no single operating point."""
    chosen = " ".join(f"v({node})={level:.4f}" for node, level in levels.items())
    return f".ic {chosen}\n"


def channel_initial_conditions(path, instance, level):
    """Every capacitor node of a channel instance at the line's mean level.

    From zero the line's skin branches take several nanoseconds to settle, which a short
    run cannot afford, so its shunt capacitors start charged.
    """
    lines = [line.split() for line in path.read_text().splitlines()]
    subcircuits = {}
    current = None
    for fields in lines:
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            subcircuits[current] = {"ports": [f for f in fields[2:] if "=" not in f], "body": []}
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif fields and current and not fields[0].startswith("*"):
            subcircuits[current]["body"].append(fields)
    top = next(name for name in subcircuits if not name.endswith(("_series", "_shunt")))

    nodes = []
    ports = set(subcircuits[top]["ports"])
    for fields in subcircuits[top]["body"]:
        master = next((f for f in fields[1:] if f in subcircuits), None)
        if master is None or not master.endswith("_shunt"):
            continue
        connections = fields[1:fields.index(master)]
        nodes += [f"{instance}.{node}" for node in connections if node not in ports and node != "gnd"]
        inner_ports = set(subcircuits[master]["ports"])
        for element in subcircuits[master]["body"]:
            if element[0][0].lower() == "c":
                nodes += [f"{instance}.{fields[0]}.{node}" for node in element[1:3]
                          if node not in inner_ports]
    if not nodes:
        raise SystemExit(f"no capacitor nodes found in {path}")
    entries = sorted(set(nodes))
    return "".join(f".ic v({node})={level:.4f}\n" for node in entries)


def crossings(t, v, level, rising=None, after=0.0):
    """Interpolated times at which v crosses level; rising True, False or None for both."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in index:
        if rising is True and not above[i + 1]:
            continue
        if rising is False and above[i + 1]:
            continue
        fraction = (level - v[i]) / (v[i + 1] - v[i])
        time = t[i] + fraction * (t[i + 1] - t[i])
        if time >= after:
            times.append(time)
    return np.array(times)


def mean_level(t, v, start):
    keep = t >= start
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def transient_control(end, name, saves, marker, max_step=1e-12):
    """The .control block of a transient from initial conditions that writes `saves` to name.txt."""
    return f"""
.control
set norefvalue
option noinit
option method=gear
save {saves}
tran 1p {end:.4e} 0 {max_step * 1e12:g}p uic
wrdata {name}.txt {saves}
echo {marker}
.endc
.end
"""
