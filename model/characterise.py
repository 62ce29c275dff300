"""Block characterisation at one corner by short transistor and passive runs."""
import re
import resource
from dataclasses import dataclass, field

import numpy as np

from decks import slice_netlist
from decks.peaking import CODES, reset_code
from decks.slice_netlist import (
    DATA_SOURCE_OHM, EDGE, ROOT, UI, bias_sources, channel_initial_conditions, clock_source, ctle_line,
    includes, initial_conditions, prbs7, pwl, rail_levels, read_run, receiving_parameter, receiving_spread, supplies,
    transmit_clocks)
from model.eye import STEP

MODES = ("long", "short")
CHANNEL = {"long": "channel_long", "short": "channel_short"}
CLOCK_CHANNEL = {"long": "channel_clock_long", "short": "channel_clock_short"}

# main tail of each mode, for the pad level after a run of zeros
TAIL = {"long": 6e-3, "short": 4e-3}
PULL_UP_OHM = 50.0
TERMINATION_OHM = 50.0
AGGRESSOR_OHM = 50.0
AGGRESSOR_EDGE = 15e-12
PAD_F = 150e-15
SENDING_WIRING_F = 20e-15
RECEIVING_WIRING_F = 20e-15

# step deck timing: cml_mux inputs change just after clk8 rises, away from its falling sampling edge
INPUT_SETTLE = 5e-12
RISE_INPUT = 0.5e-9
FALL_INPUT = 1.75e-9
STEP_END = 3.1e-9
STEP_BEFORE = 0.1e-9
STEP_LENGTH = 1.1e-9

# energy deck: PRBS7 into mux8to2 from the start, supply current over the last clk2 period
CLK2_PERIOD = 8 * UI
DATA_SETTLE = 0.1e-9
ENERGY_END = 1.25e-9
ENERGY_START = 0.75e-9

# clock lane deck, and the passive channel decks
CLOCK_END = 1.5e-9
CLOCK_ENERGY_START = 1.0e-9
DESKEW_CODE = 32
PASSIVE_END = 6e-9

# equaliser deck: the pad's source steps against vref at the ladder's nominal tap, by 20 mV about vref for
# the small-signal response and between each mode's own pad levels after zeros and after ones, 1 ps edges
VREF_BELOW_RAIL = 0.1
CTLE_SMALL = 0.02
CTLE_EDGE = 1e-12
CTLE_RISE = 0.1e-9
CTLE_FALL = 1.2e-9
CTLE_LENGTH = 1.0e-9
CTLE_END = 2.3e-9
# a step that still moves by this share of its swing over its record's last 0.2 ns has not settled
CTLE_SETTLED = 2e-3

# levels of the lane's equaliser outputs and bias node at the start of a transient
CTLE_DROP = 0.18
CTLE_BIAS_LEVEL = 0.42

TRIM_CODE = slice_netlist.TRIM_NOMINAL
TIMEOUT = 20 * 60

DATA_BLOCKS = {
    "mux8to2": "vsense_mux", "cml_mux": "vsense_cml_mux", "cml_driver": "vsense_driver",
    "rx_termination": "vsense_termination", "reference_ladder": "vsense_ladder",
    "strongarm": "vsense_slicers", "demux2to8": "vsense_demux", "ctle": "vsense_ctle",
}
SENDING_BLOCKS = ("mux8to2", "cml_mux", "cml_driver")
CLOCK_BLOCKS = {"clock_transmit": "vsense_clock_tx", "clock_receive": "vsense_clock_rx",
                "deskew_line": "vsense_deskew"}


@dataclass
class Cpu:
    seconds: float = 0.0
    runs: dict = field(default_factory=dict)


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text, marker, cpu):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = cpu_of_children()
    slice_netlist.run_ngspice(deck, folder / f"{name}.log", marker, TIMEOUT)
    spent = cpu_of_children() - before
    cpu.runs[name] = spent
    cpu.seconds += spent


def cell_ports(netlist, cell):
    """Port names of a cell as the netlist handed to the bench declares it."""
    text = netlist.read_text()
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [port for port in fields[2:] if "=" not in port]
    raise SystemExit(f"model: cell {cell} is not in {netlist}")


def instance(netlist, name, cell, connections):
    """Instance line by port name; trim ports, where the cell has them, take the nominal tap."""
    nodes = []
    for port in cell_ports(netlist, cell):
        if port in connections:
            nodes.append(connections[port])
            continue
        if slice_netlist.trim_port_bit(port) is None:
            raise SystemExit(f"model: no connection for port {port} of {cell}")
        nodes.append(slice_netlist.trim_node(port, TRIM_CODE, connections["vdd"], connections["vss"]))
    return f"{name} {' '.join(nodes)} {cell}\n"


# data lane decks

def energy_sources(corner):
    """mux8to2 inputs as the serialiser's outputs: PRBS7, 15 ps edges behind 1 kohm, changing after clk2 rises."""
    words = int(ENERGY_END / CLK2_PERIOD) + 1
    bits = prbs7(0x7f, 8 * words)
    text = "* serialiser outputs\n"
    for lane in range(8):
        points = [(0.0, corner.vdd * bits[lane])]
        for word in range(1, words):
            old, new = bits[8 * (word - 1) + lane], bits[8 * word + lane]
            if old != new:
                change = word * CLK2_PERIOD + DATA_SETTLE
                points += [(change, corner.vdd * old), (change + EDGE, corner.vdd * new)]
        text += (f"vdata{lane} data{lane}_src vss_tx pwl({pwl(points)})\n"
                 f"rdata{lane} data{lane}_src d{lane} {DATA_SOURCE_OHM}\n")
    return text


def step_sources(corner):
    """cml_mux inputs as mux8to2's outputs: zeros, a run of ones, zeros, 15 ps edges behind 1 kohm."""
    vdd = corner.vdd
    rise = RISE_INPUT + INPUT_SETTLE
    fall = FALL_INPUT + INPUT_SETTLE
    points = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = "* mux8to2 outputs\n"
    for name in ("even", "odd"):
        text += (f"v{name} {name}_src vss_tx pwl({pwl(points)})\n"
                 f"r{name} {name}_src {name} {DATA_SOURCE_OHM}\n")
    return text


def block_rails():
    return """
* one sensed rail a block
vsense_mux vdd_tx vdd_mux 0
vsense_cml_mux vdd_tx vdd_cml_mux 0
vsense_driver vdd_tx vdd_driver 0
vsense_termination vdd_rx vdd_termination 0
vsense_ladder vdd_rx vdd_ladder 0
vsense_slicers vdd_rx vdd_slicers 0
vsense_demux vdd_rx vdd_demux 0
vsense_ctle vdd_rx vdd_ctle 0
"""


def quiet_aggressors(corner, mode):
    text = "* aggressor lines held quiet at their drivers' impedance\n"
    for index in (1, 2):
        text += (f"raggressor{index} aggressor{index}_tx vdd_tx {AGGRESSOR_OHM:g}\n"
                 f"caggressor{index}_tx aggressor{index}_tx vss_tx {{150f*cap_spread}}\n"
                 f"caggressor{index}_rx aggressor{index}_rx vss_rx {{150f*cap_spread}}\n")
        if mode == "long":
            text += f"raggressor{index}_far aggressor{index}_rx vdd_rx {{50*{receiving_parameter(corner)}}}\n"
    return text


def zero_level(mode):
    """Pad level below the rail after a long run of zeros."""
    if mode == "long":
        return TAIL["long"] * (PULL_UP_OHM * TERMINATION_OHM / (PULL_UP_OHM + TERMINATION_OHM))
    return TAIL["short"] * PULL_UP_OHM


def lane_text(corner, mode, with_mux, code):
    """Data lane from cml_mux (and mux8to2 if asked) through the equaliser at a peaking code to the
    slicers, on one sensed rail a block."""
    netlist = corner.netlist
    long_tx = "vdd_driver" if mode == "long" else "vss_tx"
    long_rx = "vdd_termination" if mode == "long" else "vss_rx"
    text = "\n* sending die\n"
    if with_mux:
        data = {f"d{bit}": f"d{bit}" for bit in range(8)}
        text += instance(netlist, "xmux", "mux8to2", {**data, "clk2": "clk2", "clk2b": "clk2b", "clk4": "clk4",
                                                       "clk4b": "clk4b", "even": "even", "odd": "odd",
                                                       "vdd": "vdd_mux", "vss": "vss_tx"})
    text += (instance(netlist, "xcml_mux", "cml_mux", {"even": "even", "odd": "odd", "clk8p": "clk8",
                                                      "clk8n": "clk8n", "ibias": "ibias_cml_mux",
                                                      "mainp": "mainp", "mainn": "mainn", "postp": "postp",
                                                      "postn": "postn", "vdd": "vdd_cml_mux", "vss": "vss_tx"})
             + instance(netlist, "xdriver", "cml_driver", {"mainp": "mainp", "mainn": "mainn", "postp": "postp",
                                                           "postn": "postn", "long": long_tx,
                                                           "ibias": "ibias_driver", "pad": "tx_pad",
                                                           "vdd": "vdd_driver", "vss": "vss_tx"})
             + "xtx_pad tx_pad vdd_tx vss_tx pad\n"
             + f"xchannel tx_pad aggressor1_tx aggressor2_tx rx_pad aggressor1_rx aggressor2_rx 0 {CHANNEL[mode]}\n"
             + quiet_aggressors(corner, mode)
             + "\n* receiving die, slicer clocks from the bench\n"
             + clock_source("rclk8", "rclk8", "vss_rx", 2 * UI, corner.rx_vdd)
             + clock_source("rclk8b", "rclk8b", "vss_rx", 2 * UI, corner.rx_vdd, invert=True)
             + "xrx_pad rx_pad vdd_rx vss_rx pad\n"
             + instance(netlist, "xterm", "rx_termination", {"pad": "rx_pad", "long": long_rx,
                                                             "vdd": "vdd_termination", "vss": "vss_rx"})
             + instance(netlist, "xladder", "reference_ladder", {"ibias": "ibias_ladder", "vref": "vref",
                                                                 "vdd": "vdd_ladder", "vss": "vss_rx"})
             + ctle_line(code, "rx_pad", "vref", "outp", "outn", "ibias_ctle", "vdd_ctle", "vss_rx")
             + instance(netlist, "xslicer_even", "strongarm", {"in": "outp", "vref": "outn", "clk": "rclk8",
                                                               "q": "q_even", "qb": "qb_even",
                                                               "vdd": "vdd_slicers", "vss": "vss_rx"})
             + instance(netlist, "xslicer_odd", "strongarm", {"in": "outp", "vref": "outn", "clk": "rclk8b",
                                                              "q": "q_odd", "qb": "qb_odd",
                                                              "vdd": "vdd_slicers", "vss": "vss_rx"}))
    if with_mux:
        received = {f"d{bit}": f"rxd{bit}" for bit in range(8)}
        text += instance(netlist, "xdemux", "demux2to8", {**received, "even": "q_even", "odd": "q_odd",
                                                           "clk8": "rclk8", "clk8b": "rclk8b", "clk2": "rclk2",
                                                           "vdd": "vdd_demux", "vss": "vss_rx"})
    return text


def block_rail_levels(corner, clock=False):
    """Every sensed block rail at its level from the first step, because a capacitor to a rail
    that starts at zero (vref's decoupling, the clock receiver's average) is kicked by the rail."""
    tx, rx = corner.vdd, corner.rx_vdd
    if clock:
        return {"vdd_clock_tx": tx, "vdd_clock_rx": rx, "vdd_deskew": rx}
    sending = ("vdd_mux", "vdd_cml_mux", "vdd_driver")
    receiving = ("vdd_termination", "vdd_ladder", "vdd_slicers", "vdd_demux", "vdd_ctle")
    return {**{node: tx for node in sending}, **{node: rx for node in receiving}}


def deck_levels(corner, mode, below):
    tx, rx = corner.vdd, corner.rx_vdd
    levels = {**rail_levels(corner), **block_rail_levels(corner), "tx_pad": tx - below, "rx_pad": rx - below,
              "vref": rx - VREF_BELOW_RAIL, "outp": rx - CTLE_DROP, "outn": rx - CTLE_DROP,
              "ibias_ctle": CTLE_BIAS_LEVEL,
              "aggressor1_tx": tx, "aggressor2_tx": tx, "aggressor1_rx": rx, "aggressor2_rx": rx}
    return (initial_conditions(levels)
            + channel_initial_conditions(ROOT / f"channel/{CHANNEL[mode]}.sp", "xchannel", tx - below))


def control(end, name, saves, marker):
    return slice_netlist.transient_control(end, name, saves, marker)


def clock_lane_load(corner, mode):
    """Forwarded clock lane on its own rails, for the periodic part of both dies' supply bounce."""
    netlist = corner.netlist
    long_tx = "vdd_tx_clock" if mode == "long" else "vss_tx_clock"
    long_rx = "vdd_rx_clock" if mode == "long" else "vss_rx_clock"
    return ("\n* forwarded clock lane, sending die to the receiving pad\n"
            + instance(netlist, "xclock_mux", "cml_mux", {"even": "vdd_tx_clock", "odd": "vss_tx_clock",
                                                          "clk8p": "clk8", "clk8n": "clk8n", "ibias": "ibias_clock_mux",
                                                          "mainp": "cmainp", "mainn": "cmainn", "postp": "cpostp",
                                                          "postn": "cpostn", "vdd": "vdd_tx_clock",
                                                          "vss": "vss_tx_clock"})
            + instance(netlist, "xclock_driver", "cml_driver", {"mainp": "cmainp", "mainn": "cmainn",
                                                                "postp": "cpostp", "postn": "cpostn",
                                                                "long": long_tx, "ibias": "ibias_clock_driver",
                                                                "pad": "clock_tx_pad", "vdd": "vdd_tx_clock",
                                                                "vss": "vss_tx_clock"})
            + "xclock_tx_pad clock_tx_pad vdd_tx_clock vss_tx_clock pad\n"
            + f"xclock_channel clock_tx_pad clock_rx_pad 0 {CLOCK_CHANNEL[mode]}\n"
            + "xclock_rx_pad clock_rx_pad vdd_rx_clock vss_rx_clock pad\n"
            + instance(netlist, "xclock_term", "rx_termination", {"pad": "clock_rx_pad", "long": long_rx,
                                                                  "vdd": "vdd_rx_clock", "vss": "vss_rx_clock"}))


def step_deck(corner, mode, bias_level, code):
    saves = "v(tx_pad) v(rx_pad) v(vdd_tx) v(vdd_rx) v(outp) v(outn)"
    return (f"model driver steps, {mode} mode, at {corner.name}\n"
            + includes(corner, f"channel/{CHANNEL[mode]}.sp", f"channel/{CLOCK_CHANNEL[mode]}.sp")
            + supplies(corner) + block_rails()
            + bias_sources(corner, [("cml_mux", "cml_mux", "vdd_cml_mux"),
                                    ("driver", "cml_driver", "vdd_driver"),
                                    ("ladder", "reference_ladder", "vdd_ladder"),
                                    ("ctle", "ctle", "vdd_ctle"),
                                    ("clock_mux", "cml_mux", "vdd_tx_clock"),
                                    ("clock_driver", "cml_driver", "vdd_tx_clock")])
            + transmit_clocks(corner) + step_sources(corner) + lane_text(corner, mode, with_mux=False, code=code)
            + clock_lane_load(corner, mode)
            + deck_levels(corner, mode, zero_level(mode)) + driver_bias(bias_level, mode)
            + driver_bias(bias_level, mode, "xclock_driver", "ibias_clock_driver")
            + initial_conditions({"clock_tx_pad": corner.vdd - 0.1, "clock_rx_pad": corner.rx_vdd - 0.1})
            + channel_initial_conditions(ROOT / f"channel/{CLOCK_CHANNEL[mode]}.sp", "xclock_channel",
                                         corner.vdd - 0.1)
            + control(STEP_END, f"step_{mode}", saves, "step deck done"))


def bias_deck(corner):
    """cml_driver alone with its inputs held, for the operating point of its bias mirror."""
    vdd = corner.vdd
    return (f"model driver bias at {corner.name}\n" + includes(corner)
            + f"vrail vdd_driver 0 {vdd}\n"
            + bias_sources(corner, [("driver", "cml_driver", "vdd_driver")])
            + f"vmainp mainp 0 {vdd}\nvmainn mainn 0 {vdd - 0.3:.4f}\nvpostp postp 0 {vdd}\n"
            + f"vpostn postn 0 {vdd - 0.3:.4f}\nrload tx_pad vdd_driver 50\n"
            + instance(corner.netlist, "xdriver", "cml_driver", {"mainp": "mainp", "mainn": "mainn",
                                                                 "postp": "postp", "postn": "postn",
                                                                 "long": "vdd_driver", "ibias": "ibias_driver",
                                                                 "pad": "tx_pad", "vdd": "vdd_driver",
                                                                 "vss": "0"})
            + """
.control
set norefvalue
op
print v(ibias_driver)
echo bias deck done
.endc
.end
""")


def read_bias(folder):
    text = (folder / "bias.log").read_text(errors="replace")
    match = re.search(r"^v\(ibias_driver\)\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        raise SystemExit(f"model: no bias level in {folder / 'bias.log'}")
    level = float(match.group(1))
    if not 0.1 < level < 0.6:
        raise SystemExit(f"model: driver bias at {level} V")
    return level


def driver_bias(level, mode, driver="xdriver", node="ibias_driver"):
    """The driver's bias nodes at their operating point, because its 200 fF takes a nanosecond
    to charge from zero; the post tail's bias follows it in long mode and is off in short mode."""
    post = level if mode == "long" else 0.0
    return f".ic v({node})={level:.4f} v({driver}.bias_long)={post:.4f}\n"


def energy_deck(corner, bias_level, code):
    saves = "v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) " + " ".join(f"i({source})" for source in DATA_BLOCKS.values())
    return (f"model data lane supply current, short mode, at {corner.name}\n"
            + includes(corner, "channel/channel_short.sp") + supplies(corner) + block_rails()
            + bias_sources(corner, [("cml_mux", "cml_mux", "vdd_cml_mux"),
                                    ("driver", "cml_driver", "vdd_driver"),
                                    ("ladder", "reference_ladder", "vdd_ladder"),
                                    ("ctle", "ctle", "vdd_ctle")])
            + transmit_clocks(corner) + energy_sources(corner) + lane_text(corner, "short", with_mux=True, code=code)
            + deck_levels(corner, "short", 0.1) + driver_bias(bias_level, "short")
            + control(ENERGY_END, "energy", saves, "energy deck done"))


# clock lane deck, short mode

def spine_text(instance_name, phase):
    taps = [f"{instance_name}_tap{index}" for index in range(1, 10)]
    text = f"x{instance_name} {phase} {' '.join(taps)} vdd_clock_rx vss_rx_clock clock_spine\n"
    for index, tap in enumerate(taps, 1):
        if instance_name == "spine_east" and index == 9:
            continue
        text += (f"x{instance_name}_lane{index} {tap} {instance_name}_stage{index} vdd_rx_other vss_rx_clock "
                 "deskew_line_input\n")
    return text


def clock_deck(corner, bias_level):
    netlist = corner.netlist
    tx, rx = corner.vdd, corner.rx_vdd
    code = {f"code{bit}": ("vdd_deskew" if (DESKEW_CODE >> bit) & 1 else "vss_rx") for bit in range(6)}
    levels = {**rail_levels(corner), **block_rail_levels(corner, clock=True), "clock_tx_pad": tx - 0.1,
              "clock_rx_pad": rx - 0.1, "xclock_receiver.average": rx - 0.1}
    saves = "v(clock_rx_pad) v(clkout) v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) " + " ".join(
        f"i({source})" for source in CLOCK_BLOCKS.values())
    return (f"model clock lane, short mode, at {corner.name}\n"
            + includes(corner, "channel/channel_clock_short.sp") + supplies(corner)
            + "vsense_clock_tx vdd_tx_clock vdd_clock_tx 0\nvsense_clock_rx vdd_rx_clock vdd_clock_rx 0\n"
            + "vsense_deskew vdd_rx vdd_deskew 0\n"
            + bias_sources(corner, [("clock_mux", "cml_mux", "vdd_clock_tx"),
                                    ("clock_driver", "cml_driver", "vdd_clock_tx"),
                                    ("clock_receiver", "clock_receiver", "vdd_clock_rx")])
            + transmit_clocks(corner)
            + "\n* sending clock lane, data inputs held at the rails\n"
            + instance(netlist, "xclock_mux", "cml_mux", {"even": "vdd_clock_tx", "odd": "vss_tx_clock",
                                                          "clk8p": "clk8", "clk8n": "clk8n", "ibias": "ibias_clock_mux",
                                                          "mainp": "cmainp", "mainn": "cmainn", "postp": "cpostp",
                                                          "postn": "cpostn", "vdd": "vdd_clock_tx",
                                                          "vss": "vss_tx_clock"})
            + instance(netlist, "xclock_driver", "cml_driver", {"mainp": "cmainp", "mainn": "cmainn",
                                                                "postp": "cpostp", "postn": "cpostn",
                                                                "long": "vss_tx_clock", "ibias": "ibias_clock_driver",
                                                                "pad": "clock_tx_pad", "vdd": "vdd_clock_tx",
                                                                "vss": "vss_tx_clock"})
            + "xclock_tx_pad clock_tx_pad vdd_clock_tx vss_tx_clock pad\n"
            + "xclock_channel clock_tx_pad clock_rx_pad 0 channel_clock_short\n"
            + "\n* receiving clock lane\n"
            + "xclock_rx_pad clock_rx_pad vdd_clock_rx vss_rx_clock pad\n"
            + instance(netlist, "xclock_term", "rx_termination", {"pad": "clock_rx_pad", "long": "vss_rx_clock",
                                                                  "vdd": "vdd_clock_rx", "vss": "vss_rx_clock"})
            + instance(netlist, "xclock_receiver", "clock_receiver", {"pad": "clock_rx_pad",
                                                                      "ibias": "ibias_clock_receiver",
                                                                      "clk8": "rclk8", "clk8b": "rclk8b",
                                                                      "vdd": "vdd_clock_rx", "vss": "vss_rx_clock"})
            + spine_text("spine_east", "rclk8") + spine_text("spine_west", "rclk8")
            + spine_text("spine_east_b", "rclk8b") + spine_text("spine_west_b", "rclk8b")
            + instance(netlist, "xdeskew", "deskew_line", {**code, "clk": "spine_east_tap9", "clkout": "clkout",
                                                           "clkoutb": "clkoutb", "phase": "phase",
                                                           "vdd": "vdd_deskew", "vss": "vss_rx"})
            + "* two slicer clocks and the demux's clock pins\n"
            + "cclkout clkout vss_rx 4f\ncclkoutb clkoutb vss_rx 4f\n"
            + initial_conditions(levels)
            + driver_bias(bias_level, "short", "xclock_driver", "ibias_clock_driver")
            + channel_initial_conditions(ROOT / "channel/channel_clock_short.sp", "xclock_channel", tx - 0.1)
            + control(CLOCK_END, "clock", saves, "clock deck done"))


# passive channel deck: victim tail and crosstalk steps

def passive_deck(corner, mode):
    """Three copies of the channel with unit steps on the victim, aggressor 1 and aggressor 2."""
    res, rx_res, cap = corner.res_spread, receiving_spread(corner), corner.cap_spread
    sending = (PAD_F + SENDING_WIRING_F) * cap
    receiving = (PAD_F + RECEIVING_WIRING_F) * cap
    text = f"model channel steps, {mode} mode, at {corner.name}\n"
    text += f".include {ROOT / 'channel' / (CHANNEL[mode] + '.sp')}\n"
    edges = {"v": 10e-12, "a1": AGGRESSOR_EDGE, "a2": AGGRESSOR_EDGE}
    for case in ("v", "a1", "a2"):
        for line in ("v", "a1", "a2"):
            near, far = f"{case}_{line}_near", f"{case}_{line}_far"
            ohm = PULL_UP_OHM * res if line == "v" else AGGRESSOR_OHM
            near_f = sending if line == "v" else PAD_F * cap
            far_f = receiving if line == "v" else PAD_F * cap
            if line == case:
                text += f"v{case}_{line} {near}_src 0 pwl(0 0 0.1n 0 {0.1e-9 + edges[case]:.4e} 1)\n"
                text += f"r{case}_{line} {near}_src {near} {ohm:g}\n"
            else:
                text += f"r{case}_{line} {near} 0 {ohm:g}\n"
            text += f"c{case}_{line}_near {near} 0 {near_f:.4e}\n"
            text += f"c{case}_{line}_far {far} 0 {far_f:.4e}\n"
            if mode == "long":
                text += f"r{case}_{line}_far {far} 0 {TERMINATION_OHM * rx_res:g}\n"
        text += (f"x{case} {case}_v_near {case}_a1_near {case}_a2_near {case}_v_far {case}_a1_far {case}_a2_far 0 "
                 f"{CHANNEL[mode]}\n")
    saves = "v(v_v_near) v(v_v_far) v(a1_v_far) v(a2_v_far)"
    text += f"""
.control
set norefvalue
option noinit
save {saves}
tran 2p {PASSIVE_END:.4e} 0 2p
wrdata passive_{mode}.txt {saves}
echo passive deck done
.endc
.end
"""
    return text


# equaliser deck: every code at each step from one ideal pad source a step

def ctle_deck(corner, levels):
    """The equaliser alone on ideal rails, one instance a code and step, each on its own sensed rail
    and bias source; levels maps each step's name to the pad's low and high level against vref, and
    each pad source steps from low to high and back."""
    rx = corner.rx_vdd
    vref = rx - VREF_BELOW_RAIL
    text = (f"model equaliser steps at {corner.name}\n" + includes(corner)
            + f"vrail vdd_rx 0 {rx}\nvref vref 0 {vref:.4f}\n")
    saves = []
    instances = []
    for step, (low, high) in levels.items():
        points = [(0.0, vref + low), (CTLE_RISE - CTLE_EDGE / 2, vref + low), (CTLE_RISE + CTLE_EDGE / 2, vref + high),
                  (CTLE_FALL - CTLE_EDGE / 2, vref + high), (CTLE_FALL + CTLE_EDGE / 2, vref + low)]
        text += f"vpad_{step} pad_{step} 0 pwl({pwl(points)})\n"
        for code in CODES:
            name = f"{step}{code}"
            instances.append((f"ctle_{name}", "ctle", f"vdd_{name}"))
            text += (f"vsense_{name} vdd_rx vdd_{name} 0\n"
                     + ctle_line(code, f"pad_{step}", "vref", f"outp_{name}", f"outn_{name}", f"ibias_ctle_{name}",
                                 f"vdd_{name}", "0", name=f"xctle_{name}"))
            saves += [f"v(outp_{name})", f"v(outn_{name})", f"i(vsense_{name})"]
    text += bias_sources(corner, instances)
    return text + f"""
.control
set norefvalue
save {' '.join(saves)}
tran {STEP * 1e12:g}p {CTLE_END:.4e} 0 {STEP * 1e12:g}p
wrdata ctle.txt {' '.join(saves)}
echo ctle deck done
.endc
.end
"""


def ctle_levels(modes):
    """The small step about vref, then each characterised mode's pad levels after zeros and after
    ones against vref, from its step run."""
    levels = {"small": (-CTLE_SMALL / 2, CTLE_SMALL / 2)}
    for mode, data in modes.items():
        slicer = data["responses"]["slicer"]
        levels[mode] = (slicer["low"] + VREF_BELOW_RAIL, slicer["high"] + VREF_BELOW_RAIL)
        if not levels[mode][1] - levels[mode][0] > 0.01:
            raise SystemExit(f"model: the {mode} pad moves {1e3 * (slicer['high'] - slicer['low']):.1f} mV")
    return levels


def ctle_steps(t, outp, outn, swing):
    """Rising and falling steps of outp - outn per volt of the pad's step, from each edge's middle."""
    tau = np.arange(int(round(CTLE_LENGTH / STEP))) * STEP
    difference = outp - outn
    before = [float(np.interp(edge - CTLE_EDGE, t, difference)) for edge in (CTLE_RISE, CTLE_FALL)]
    rise = (np.interp(CTLE_RISE + tau, t, difference) - before[0]) / swing
    fall = (before[1] - np.interp(CTLE_FALL + tau, t, difference)) / swing
    for step in (rise, fall):
        late = step[tau > tau[-1] - 0.2e-9]
        if not np.ptp(late) <= CTLE_SETTLED * max(np.max(np.abs(step)), 1e-3):
            raise SystemExit("model: the equaliser's step has not settled within its record")
        if not step[-1] > 0:
            raise SystemExit("model: outp - outn of the equaliser does not follow the pad less vref")
    return tau, rise, fall


def read_ctle(folder, levels):
    """The small-signal step of every code, and each mode's step between its own pad levels."""
    if list(levels)[:1] != ["small"]:
        raise ValueError("the equaliser's steps must begin with the small one")
    t, vectors = read_run(folder / "ctle.txt", 3 * len(levels) * len(CODES), CTLE_END)
    result = {"step_vv": {}, "dc_gain": {}, "rise_fall_vv": {}, "mode_step_vv": {}, "mode_levels_v": {}}
    levels_cm, currents = [], []
    index = 0
    for step, (low, high) in levels.items():
        for code in CODES:
            outp, outn, current = vectors[index:index + 3]
            index += 3
            tau, rise, fall = ctle_steps(t, outp, outn, high - low)
            if step == "small":
                result["step_vv"][code] = (rise + fall) / 2
                result["dc_gain"][code] = float(result["step_vv"][code][-1])
                result["rise_fall_vv"][code] = float(np.max(np.abs(rise - fall)))
                for edge in (CTLE_RISE, CTLE_FALL):
                    levels_cm.append(float(np.interp(edge - CTLE_EDGE, t, (outp + outn) / 2)))
                    currents.append(float(np.interp(edge - CTLE_EDGE, t, current)))
            else:
                result["mode_step_vv"].setdefault(step, {})[code] = (rise + fall) / 2
                result["mode_levels_v"][step] = (low, high)
    result.update(tau=tau, output_cm_v=float(np.mean(levels_cm)), current_a=float(np.mean(currents)))
    if not (0.3 < result["output_cm_v"] < 0.7 and 1e-4 < result["current_a"] < 2e-3):
        raise SystemExit(f"model: equaliser at {result['output_cm_v']:.3f} V common mode, "
                         f"{result['current_a'] * 1e3:.3f} mA")
    return result


# reading the runs

def first_crossing(t, v, level, after, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    for i in index:
        if t[i] < after or above[i + 1] != rising:
            continue
        return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    raise SystemExit(f"model: no {'rising' if rising else 'falling'} crossing of {level:.4f} V after {after:.3e} s")


def periodic_ripple(t, v, windows):
    """Mean of v over one clk8 period, phase 0 at clk8's rising edge, from windows of steady data.

    Each window spans whole periods and is detrended first, because the line is still settling.
    """
    period = 2 * UI
    phase = np.arange(int(round(period / 0.5e-12))) * 0.5e-12
    folds = []
    for start, stop in windows:
        count = int((stop - start) // period)
        if count < 1:
            raise SystemExit("model: a steady-data window is shorter than a clock period")
        first = np.ceil(start / period) * period
        if first + count * period > stop:
            count -= 1
        grid = first + np.arange(count * phase.size) * 0.5e-12
        samples = np.interp(grid, t, v).reshape(count, phase.size)
        # the drift is a line through the periods' means, which a tone at the clock leaves alone
        means = samples.mean(axis=1)
        slope = np.polyfit(np.arange(count) * period, means, 1)[0] if count > 1 else 0.0
        drift = means.mean() + slope * (grid.reshape(count, phase.size) - grid.mean())
        folds.append((samples - drift).mean(axis=0))
    return phase, np.mean(folds, axis=0)


def step_responses(t, tx_pad, signals, rising_after, falling_after):
    """Rising and falling steps of each signal, timed from the launch of the rising edge, with the
    clock's periodic ripple taken out and kept apart over one clk8 period from that launch.

    Both edges leave on clk8, so the falling edge is timed a whole number of UI after the
    rising one. The rising edge is found where the sending pad has gone a quarter of its swing,
    because an open line in short mode holds the pad at half swing until its reflection returns.
    """
    before = (t > rising_after - 0.3e-9) & (t < rising_after)
    low = float(np.mean(tx_pad[before]))
    high_window = (t > falling_after - 0.3e-9) & (t < falling_after)
    high = float(np.mean(tx_pad[high_window]))
    if not high - low > 0.02:
        raise SystemExit(f"model: the sending pad moves {1e3 * (high - low):.1f} mV on a data step")
    rise = first_crossing(t, tx_pad, low + (high - low) / 4, rising_after, True)
    fall = first_crossing(t, tx_pad, high - (high - low) / 4, falling_after, False)
    fall = rise + round((fall - rise) / UI) * UI
    windows = [(rise - STEP_BEFORE - 0.25e-9, rise - STEP_BEFORE), (fall - STEP_BEFORE - 0.25e-9, fall - STEP_BEFORE)]
    tau = np.arange(-STEP_BEFORE, STEP_LENGTH, 0.5e-12)
    responses = {}
    for name, v in signals.items():
        phase, ripple = periodic_ripple(t, v, windows)
        steady = v - np.interp(np.mod(t, 2 * UI), phase, ripple, period=2 * UI)
        start_rise = np.interp(rise - STEP_BEFORE, t, steady)
        start_fall = np.interp(fall - STEP_BEFORE, t, steady)
        responses[name] = {"rise": np.interp(rise + tau, t, steady) - start_rise,
                           "fall": start_fall - np.interp(fall + tau, t, steady),
                           "low": float(start_rise), "high": float(start_fall),
                           "ripple": np.interp(np.mod(rise + phase, 2 * UI), phase, ripple, period=2 * UI)}
    return tau, responses, rise, fall


def read_step(corner, folder, mode):
    t, (tx_pad, rx_pad, vdd_tx, vdd_rx, outp, outn) = read_run(folder / f"step_{mode}.txt", 6, STEP_END)
    signals = {"pad": rx_pad, "slicer": rx_pad - vdd_rx, "rails": vdd_tx - vdd_rx, "ctle": outp - outn}
    tau, responses, rise, fall = step_responses(t, tx_pad, signals, RISE_INPUT, FALL_INPUT)
    if fall - rise < 1.2e-9 or fall - rise > 1.3e-9 or fall + STEP_LENGTH > STEP_END:
        raise SystemExit(f"model: {mode} step deck edges at {rise:.3e} and {fall:.3e} s, not 20 bits apart")
    return {"tau": tau, "responses": responses, "delay": float(rise - RISE_INPUT),
            "tx_low": float(corner.vdd - np.interp(rise - STEP_BEFORE, t, tx_pad)),
            "tx_high": float(corner.vdd - np.interp(fall - STEP_BEFORE, t, tx_pad))}


def read_energy(folder):
    t, vectors = read_run(folder / "energy.txt", 4 + len(DATA_BLOCKS), ENERGY_END)
    vdd_tx, vss_tx, vdd_rx, vss_rx = vectors[:4]
    currents = dict(zip(DATA_BLOCKS, vectors[4:]))
    currents.pop("rx_termination")
    return block_energies(t, currents, vdd_tx - vss_tx, vdd_rx - vss_rx, ENERGY_START, ENERGY_END)


def block_energies(t, currents, tx_rail, rx_rail, start, stop):
    from model import measure

    bits = int(round((stop - start) / UI))
    energies = {}
    for name, current in currents.items():
        rail = tx_rail if name in SENDING_BLOCKS or name == "clock_transmit" else rx_rail
        energies[name] = measure.energy_per_bit_pj([measure.Supply(name, t, rail, current)], start, stop, bits,
                                                   current_sign=measure.OUT_OF_PLUS)
    return energies


def read_clock(folder):
    t, vectors = read_run(folder / "clock.txt", 6 + len(CLOCK_BLOCKS), CLOCK_END)
    clock_pad, clkout, vdd_tx, vss_tx, vdd_rx, vss_rx = vectors[:6]
    rail = float(np.mean(vdd_rx - vss_rx))
    late = t > CLOCK_ENERGY_START - 4 * UI
    edges = slice_netlist.crossings(t[late], clkout[late], rail / 2, rising=True)
    if len(edges) < 4 or np.any(np.abs(np.diff(edges) - 2 * UI) > 0.2 * UI):
        raise SystemExit("model: the forwarded clock does not reach the deskew line's output in the clock deck")
    currents = dict(zip(CLOCK_BLOCKS, vectors[6:]))
    return block_energies(t, currents, vdd_tx - vss_tx, vdd_rx - vss_rx, CLOCK_ENERGY_START, CLOCK_END)


def read_passive(folder, mode):
    t, (near, victim, aggressor1, aggressor2) = read_run(folder / f"passive_{mode}.txt", 4, PASSIVE_END)
    grid = np.arange(0.0, PASSIVE_END, 0.5e-12)
    near = np.interp(grid, t, near)
    launch = first_crossing(grid, near, near[-1] / 2, 0.0, True)
    tau = grid - launch
    crosstalk_tau = grid - (0.1e-9 + AGGRESSOR_EDGE / 2)
    return {"victim_tau": tau, "victim": np.interp(grid, t, victim),
            "crosstalk_tau": crosstalk_tau,
            "crosstalk": [np.interp(grid, t, aggressor1), np.interp(grid, t, aggressor2)]}


def characterise(corner, folder, modes=MODES, energy=True, codes=None):
    """Run every deck of the corner in folder; returns the characterisation and the CPU it took.

    codes maps each mode to the equaliser's peaking code in its lane decks, by default the
    register's reset value.
    """
    codes = {mode: reset_code(mode) for mode in MODES} if codes is None else dict(codes)
    cpu = Cpu()
    result = {"corner": corner.name, "vdd": corner.vdd, "rx_vdd": corner.rx_vdd,
              "res_spread": corner.res_spread, "rx_res_spread": receiving_spread(corner),
              "cap_spread": corner.cap_spread, "wire": corner.wire, "modes": {}, "lane_codes": codes}
    run_deck(folder / "bias", "bias", bias_deck(corner), "bias deck done", cpu)
    bias = read_bias(folder / "bias")
    for mode in modes:
        run_deck(folder / f"step_{mode}", f"step_{mode}", step_deck(corner, mode, bias, codes[mode]),
                 "step deck done", cpu)
        run_deck(folder / f"passive_{mode}", f"passive_{mode}", passive_deck(corner, mode),
                 "passive deck done", cpu)
        data = read_step(corner, folder / f"step_{mode}", mode)
        data["passive"] = read_passive(folder / f"passive_{mode}", mode)
        result["modes"][mode] = data
    levels = ctle_levels(result["modes"])
    run_deck(folder / "ctle", "ctle", ctle_deck(corner, levels), "ctle deck done", cpu)
    result["ctle"] = read_ctle(folder / "ctle", levels)
    if energy:
        run_deck(folder / "energy", "energy", energy_deck(corner, bias, codes["short"]), "energy deck done", cpu)
        result["data_energy_pj"] = read_energy(folder / "energy")
        run_deck(folder / "clock", "clock", clock_deck(corner, bias), "clock deck done", cpu)
        result["clock_energy_pj"] = read_clock(folder / "clock")
    result["cpu"] = cpu
    return result
