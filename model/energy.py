"""Short-mode energy per data bit, both ends, from the block runs."""
import math

# one of each a data lane; the deskew line is the lane's own
DATA_LANE = ("mux8to2", "cml_mux", "cml_driver", "reference_ladder", "ctle", "strongarm", "demux2to8",
             "deskew_line")

# the forwarded clock lane, shared by sixteen data lanes
CLOCK_LANE = ("clock_transmit", "clock_receive")
CLOCK_SHARE = 1 / 16


def short_energy_pj(blocks):
    """Sum of each data-lane block and a sixteenth of the clock lane, in pJ a data bit.

    blocks maps a name of DATA_LANE or CLOCK_LANE to its energy a data bit; strongarm holds both
    slicers. A missing, negative or non-finite entry fails.
    """
    total = 0.0
    for name in DATA_LANE + CLOCK_LANE:
        if name not in blocks:
            raise ValueError(f"no energy for {name}")
        value = blocks[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"energy of {name} must be a finite number of 0 or more, got {value!r}")
        total += value * (CLOCK_SHARE if name in CLOCK_LANE else 1.0)
    return total
