"""reference_ladder's taps below the receiving rail, from operating points of the cell at one corner."""
import math
import re

from decks import slice_netlist
from model.characterise import cell_ports

MARKER = "ladder taps done"
TIMEOUT = 5 * 60
SOURCE = ("reference_ladder alone at this corner with its bias at the nominal current over res_spread: an "
          "operating point at each trim code from 0 to 40, the trim pins driven to the receiving rail or to "
          "ground, and vref read below the receiving rail. Codes above 40 hold the code-40 tap.")


def deck(corner):
    """One ngspice run: the cell at code 0, then each code in turn by altering the trim sources."""
    connections = {"ibias": "ibias_ladder", "vref": "vref", "vdd": "vdd_rx", "vss": "0"}
    nodes = []
    for port in cell_ports(corner.netlist, "reference_ladder"):
        if port in connections:
            nodes.append(connections[port])
        elif slice_netlist.trim_port_bit(port) is not None:
            nodes.append(f"trim{slice_netlist.trim_port_bit(port)}")
        else:
            raise SystemExit(f"ladder: no connection for port {port} of reference_ladder")
    bits = [int(node[4:]) for node in nodes if re.fullmatch(r"trim\d", node)]
    if sorted(bits) != list(range(slice_netlist.TRIM_BITS)):
        raise SystemExit(f"ladder: reference_ladder has trim ports for bits {sorted(bits)}, not 0 to 5")

    high = corner.rx_vdd
    bias = slice_netlist.BIAS["reference_ladder"] / slice_netlist.receiving_spread(corner)
    text = (f"reference ladder taps at {corner.name}\n" + slice_netlist.cell_includes(corner)
            + f"vrail vdd_rx 0 {high:.4f}\n"
            f"ibias_ladder vdd_rx ibias_ladder {bias:.4e}\n"
            + "".join(f"vtrim{bit} trim{bit} 0 0\n" for bit in range(slice_netlist.TRIM_BITS))
            + f"xladder {' '.join(nodes)} reference_ladder\n"
            + ".control\nset num_threads=1\noption sparse\n")
    for code in range(slice_netlist.TRIM_TAPS):
        levels = slice_netlist.trim_nodes(code, f"{high:.4f}", "0")
        for bit in range(slice_netlist.TRIM_BITS):
            text += f"alter vtrim{bit} dc = {levels[slice_netlist.TRIM_BITS - 1 - bit]}\n"
        text += f"op\nlet below = v(vdd_rx) - v(vref)\necho \"tap {code} = $&below\"\ndestroy all\n"
    return text + f"echo {MARKER}\n.endc\n.end\n"


def read_taps(log, count=slice_netlist.TRIM_TAPS):
    """Tap voltages below the rail from the run's log, each code exactly once and finite."""
    found = {}
    for code, value in re.findall(r"^tap (\d+) = (\S+)\s*$", log, re.MULTILINE):
        code = int(code)
        if code in found:
            raise ValueError(f"ladder: tap {code} is printed twice")
        try:
            level = float(value)
        except ValueError:
            raise ValueError(f"ladder: tap {code} reads {value!r}") from None
        if not math.isfinite(level):
            raise ValueError(f"ladder: tap {code} reads {value!r}")
        found[code] = level
    missing = [code for code in range(count) if code not in found]
    if missing or len(found) != count:
        raise ValueError(f"ladder: taps {missing or sorted(set(found) - set(range(count)))} are missing or extra")
    return [found[code] for code in range(count)]


def characterise_ladder(corner, folder):
    """The 41 tap voltages below the receiving rail, codes 0 to 40, in volts."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ladder.sp"
    path.write_text(deck(corner))
    log = slice_netlist.run_ngspice(path, folder / "ladder.log", MARKER, TIMEOUT)
    try:
        return read_taps(log)
    except ValueError as failure:
        raise SystemExit(str(failure)) from None
