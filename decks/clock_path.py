"""Forwarded clock lane of the slice: sending clock lane, clock_receiver, four clock_spines and the lane's deskew line."""

# the sending die's clock lane is a cml_mux with its data inputs held at the rails
TRANSMIT = """
* forwarded clock lane, sending die
xclock_mux vdd_tx_clock vss_tx_clock clk8 clk8n ibias_clock_mux cmainp cmainn cpostp cpostn vdd_tx_clock vss_tx_clock cml_mux
xclock_driver cmainp cmainn cpostp cpostn vdd_tx_clock ibias_clock_driver clock_tx_pad vdd_tx_clock vss_tx_clock cml_driver
xclock_tx_pad clock_tx_pad vdd_tx_clock vss_tx_clock pad
"""

CHANNEL = "xclock_channel clock_tx_pad clock_rx_pad 0 channel_clock_long\n"
CHANNEL_FILE = "channel/channel_clock_long.sp"

# (instance, cell, rail) of each bias pin
BIASES = [("clock_mux", "cml_mux", "vdd_tx_clock"),
          ("clock_driver", "cml_driver", "vdd_tx_clock"),
          ("clock_receiver", "clock_receiver", "vdd_rx_clock")]

TAPS = 9


def spine(instance, phase, loaded_taps, other_rail):
    """One half-spine; each tap in loaded_taps carries a copy of a deskew line's input stage."""
    taps = [f"{instance}_tap{index}" for index in range(1, TAPS + 1)]
    text = f"x{instance} {phase} {' '.join(taps)} vdd_rx_clock vss_rx_clock clock_spine\n"
    for index in loaded_taps:
        text += (f"x{instance}_lane{index} {instance}_tap{index} {instance}_stage{index} {other_rail} vss_rx_clock "
                 f"deskew_line_input\n")
    return text


def receive(code, lane_rail="vdd_rx_data", other_rail="vdd_rx_other"):
    """Receiving clock lane; the lane under test's deskew_line sits at tap9 of spine east.

    The other lanes' input stages run from other_rail, so the bench meters only the lane under
    test. Seventeen lanes fill nine taps east and eight west, and west's ninth tap carries the
    dummy input stage, so both phases' spines are loaded at all nine taps.
    """
    bits = " ".join(lane_rail if (code >> bit) & 1 else "vss_rx" for bit in range(6))
    return (f"""
* forwarded clock lane, receiving die
xclock_rx_pad clock_rx_pad vdd_rx_clock vss_rx_clock pad
xclock_term clock_rx_pad vdd_rx_clock vdd_rx_clock vss_rx_clock rx_termination
xclock_receiver clock_rx_pad ibias_clock_receiver rclk8 rclk8b vdd_rx_clock vss_rx_clock clock_receiver

* four half-spines, each tap loaded by a lane's input stage
"""
            + spine("spine_east", "rclk8", range(1, TAPS), other_rail)
            + spine("spine_west", "rclk8", range(1, TAPS + 1), other_rail)
            + spine("spine_east_b", "rclk8b", range(1, TAPS + 1), other_rail)
            + spine("spine_west_b", "rclk8b", range(1, TAPS + 1), other_rail)
            + f"""
* lane under test at the far end of spine east
xdeskew spine_east_tap9 {bits} clkout clkoutb phase {lane_rail} vss_rx deskew_line
""")


def initial_levels(corner):
    """Clock-lane nodes at their working levels for the uic start."""
    tx, rx = corner.vdd, corner.rx_vdd
    levels = {"xclock_receiver.average": rx - 0.1, "clock_tx_pad": tx - 0.1, "clock_rx_pad": rx - 0.1}
    for node in ("trip", "gate_p", "gate_n"):
        levels[f"xclock_receiver.{node}"] = rx / 2
    return levels


def settle_deck(corner, end, snapshot):
    """Clock lane into clock_receiver and four unloaded half-spines, run until the line has settled.

    From rest the line's skin branches (0.24 nH against 0.08 ohm) take about 3 ns to carry its
    DC current and the sending driver's bias takes about 1 ns, so the receiving pad's mean falls
    by 30 to 60 mV over several nanoseconds. The run writes every node and inductor current over
    its last picoseconds as an ASCII raw file, from which shorter runs start.
    """
    from decks.slice_netlist import (
        ROOT, bias_sources, channel_initial_conditions, includes, initial_conditions, rail_levels, supplies,
        transmit_clocks)

    levels = {**rail_levels(corner), **initial_levels(corner)}
    spines = ""
    for instance, phase in (("spine_east", "rclk8"), ("spine_west", "rclk8"), ("spine_east_b", "rclk8b"),
                            ("spine_west_b", "rclk8b")):
        spines += spine(instance, phase, (), "vdd_rx_other")
    return (f"clock line settling at {corner.name}\n" + includes(corner, CHANNEL_FILE) + supplies(corner)
            + bias_sources(corner, BIASES) + transmit_clocks(corner) + TRANSMIT + CHANNEL + """
xclock_rx_pad clock_rx_pad vdd_rx_clock vss_rx_clock pad
xclock_term clock_rx_pad vdd_rx_clock vdd_rx_clock vss_rx_clock rx_termination
xclock_receiver clock_rx_pad ibias_clock_receiver rclk8 rclk8b vdd_rx_clock vss_rx_clock clock_receiver
""" + spines + channel_initial_conditions(ROOT / CHANNEL_FILE, "xclock_channel", corner.vdd - 0.1)
            + initial_conditions(levels) + f"""
.control
set norefvalue
set filetype=ascii
option noinit
option method=gear
tran 1p {end:.4e} {end - 4e-12:.4e} 2p uic
write {snapshot}
echo clock line settled
.endc
.end
""")


def demux_loads():
    text = "* des8to16 inputs as the demux's load\n"
    for bit in range(8):
        text += f"cload_rxd{bit} rxd{bit} vss_rx {{1f*cap_spread}}\n"
    return text + "cload_rclk2 rclk2 vss_rx {4f*cap_spread}\n"
