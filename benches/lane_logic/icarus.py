"""Logic of both dies in Icarus, run before and after the lane's transistor deck."""
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]

# the bits leave the logic 1 ps after its clock edge and ramp in 15 ps
LOGIC_DELAY = 1e-12
BIT_EDGE = 15e-12
VVP_TIMEOUT = 300

TRANSMIT_SOURCES = ("rtl/prbs_gen.sv", "rtl/ser16to8.sv", "benches/lane_logic/lane_transmit.sv")
RECEIVE_SOURCES = ("rtl/des8to16.sv", "benches/lane_logic/lane_receive.sv")

_GROUP_LINE = re.compile(r"^\s*(\S+)\s+([01]{8})\s*$")
_RECEIVED_LINE = re.compile(r"^\s*(\S+)\s+([01]{16})\s+([01]{16})\s+([01]{16})\s+([01])\s*$")


def build(folder):
    """Compile both wrappers into folder; returns the transmit and receive vvp files."""
    targets = []
    for top, sources in (("lane_transmit", TRANSMIT_SOURCES), ("lane_receive", RECEIVE_SOURCES)):
        target = pathlib.Path(folder).resolve() / f"{top}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target)]
                                + [str(ROOT / source) for source in sources], capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"lane: iverilog failed on {top}\n{result.stdout}{result.stderr}")
        targets.append(target)
    return tuple(targets)


def run_vvp(vvp, folder, arguments, log_name):
    folder = pathlib.Path(folder)
    with open(folder / log_name, "w") as log:
        try:
            result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=VVP_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"lane: vvp timed out on {vvp.name}, see {folder / log_name}") from None
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise SystemExit(f"lane: vvp failed on {vvp.name}, see {folder / log_name}")


def transmit(vvp, folder, *, clock_delay, reset_end, stop):
    """prbs_gen and ser16to8 on the sending die's clocks; returns the word lines, edge times and groups."""
    folder = pathlib.Path(folder)
    run_vvp(vvp, folder, [f"+clock_delay:{clock_delay * 1e12:.3f}", f"+reset_end:{reset_end * 1e12:.3f}",
                          f"+stop:{stop * 1e12:.3f}", "+words:tx_words.txt", "+groups:tx_groups.txt"],
            "lane_transmit.log")
    words = (folder / "tx_words.txt").read_text().splitlines()
    times, groups = read_groups((folder / "tx_groups.txt").read_text().splitlines())
    return words, times, groups


def read_groups(lines):
    """Edge times (s) and bits (edges x 8) of a group file: `time_ps d0..d7` a line."""
    times = []
    groups = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = _GROUP_LINE.match(line)
        if match is None:
            raise ValueError(f"group file line {number}: not `time_ps bits`: {line.rstrip()!r}")
        time = float(match.group(1)) * 1e-12
        if not np.isfinite(time) or (times and time <= times[-1]):
            raise ValueError(f"group file line {number}: time does not rise")
        times.append(time)
        groups.append([int(digit) for digit in match.group(2)])
    if not groups:
        raise ValueError("group file holds no groups")
    return np.array(times), np.array(groups, dtype=np.int8)


def bit_sources(times, groups, high, *, delay=LOGIC_DELAY, edge=BIT_EDGE):
    """PWL points of each bit: zero from the start, ramping over `edge` from `delay` after each
    clock edge at which the bit changes."""
    times = np.asarray(times, dtype=float)
    groups = np.asarray(groups)
    if groups.ndim != 2 or groups.shape[0] != times.size or times.size == 0:
        raise ValueError("one group of bits is needed for each edge time")
    if np.any(np.diff(times) <= edge + delay):
        raise ValueError("edges must rise and lie further apart than a bit edge")
    if times[0] + delay <= 0:
        raise ValueError("the first edge must follow time zero")
    sources = []
    for bit in range(groups.shape[1]):
        level = 0
        points = [(0.0, 0.0)]
        for time, value in zip(times, groups[:, bit]):
            if value not in (0, 1):
                raise ValueError(f"bit {bit} at {time:.4e} s is not 0 or 1")
            if value != level:
                points += [(time + delay, level * high), (time + delay + edge, value * high)]
                level = value
        sources.append(points)
    return sources


def source_lines(times, groups, high, ohm, prefix="tx"):
    """A PWL source and its series resistor for every bit, into nets <prefix>d0.. <prefix>d7."""
    text = "* sending die bits from Icarus, 15 ps edges behind the source impedance\n"
    for bit, points in enumerate(bit_sources(times, groups, high)):
        pwl = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
        text += (f"v{prefix}s{bit} {prefix}s{bit} 0 pwl({pwl})\n"
                 f"r{prefix}s{bit} {prefix}s{bit} {prefix}d{bit} {ohm}\n")
    return text


def write_received(path, groups, window_start):
    """Group file for lane_receive: edge in ps, then data, unstable and counted flags, d7 first."""
    lines = []
    for time, bits, unstable in zip(groups.times, groups.bits, groups.unstable):
        counted = "11111111" if time >= window_start else "00000000"
        lines.append(f"{time * 1e12:.3f} {_msb_first(bits)} {_msb_first(unstable)} {counted}\n")
    pathlib.Path(path).write_text("".join(lines))


def _msb_first(bits):
    return "".join(str(int(bit)) for bit in reversed(bits))


def receive(vvp, folder, *, clock_phase, reset_end, drain):
    folder = pathlib.Path(folder)
    run_vvp(vvp, folder, [f"+clock_phase:{clock_phase * 1e12:.3f}", f"+reset_end:{reset_end * 1e12:.3f}",
                          f"+drain:{drain * 1e12:.3f}", "+groups:rx_groups.txt", "+words:rx_words.txt"],
            "lane_receive.log")
    return (folder / "rx_words.txt").read_text().splitlines()


def read_received(lines):
    """Bits, unstable marks and the number of leading bits outside the window, from the
    words that left the FIFO of des8to16 (bit 0 first)."""
    data, unstable, counted = [], [], []
    previous = None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = _RECEIVED_LINE.match(line)
        if match is None:
            raise ValueError(f"received word line {number} is garbled: {line.rstrip()!r}")
        time = float(match.group(1))
        if previous is not None and time <= previous:
            raise ValueError(f"received word line {number}: time does not rise")
        previous = time
        if match.group(5) == "1":
            raise ValueError(f"received word line {number}: des8to16 flags a FIFO error")
        data += [int(digit) for digit in match.group(2)]
        unstable += [int(digit) for digit in match.group(3)]
        counted += [int(digit) for digit in match.group(4)]
    if not data:
        raise ValueError("no word left the FIFO")
    counted = np.array(counted, dtype=np.int8)
    skip = int(np.argmax(counted)) if counted.any() else counted.size
    if np.any(counted[skip:] == 0):
        raise ValueError("counted bits are not one run at the end of the stream")
    return np.array(data, dtype=np.int8), np.array(unstable, dtype=np.int8), skip
