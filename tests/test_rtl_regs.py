from decks import peaking
from test_rtl_icarus import CASES, figures, rtl, run_bench

NAMES = ["mode_reset", "interval_reset", "control_reset", "mode_request", "mode_read", "interval_64",
         "refused_after_good", "mode_after_refused", "interval_after_refused", "refused_pulses", "status",
         "status_cleared", "retrain_pulses", "recentre_enable", "repair", "trim", "dead", "trim_flags",
         "hop_flags", "codes0", "codes1", "codes3", "errors1", "errors4", "unused", "held",
         "peak_reset", "peak_reset_fields", "other_peak_reset", "other_peak_reset_fields", "peak_written",
         "peak_fields", "peak_after_refused", "peak_refused_pulses", "peak_retrain_pulses"]


def packed(values, width):
    return sum(value << (width * i) for i, value in enumerate(values))


def test_register_map_and_refused_writes(tmp_path):
    text = run_bench(tmp_path, "slice_regs_bench", [CASES / "slice_regs_bench.sv"] + rtl("slice_regs"))
    values = figures(text, NAMES)

    assert values["mode_reset"] == 0
    assert values["interval_reset"] == 4096
    assert values["control_reset"] == 2
    assert values["mode_request"] == 1 and values["mode_read"] == 1
    assert values["interval_64"] == 64
    assert values["refused_after_good"] == 0

    # mode 2, intervals 63 and 65536, a read-only and an unused address, a reserved control bit
    assert values["mode_after_refused"] == 1
    assert values["interval_after_refused"] == 64
    assert values["refused_pulses"] == 6

    # state 7, cause 5, failed state 3, active, payload valid, refused
    status = 7 | 5 << 4 | 3 << 8 | 1 << 12 | 1 << 14
    assert values["status"] == status | 1 << 15
    assert values["status_cleared"] == status
    assert values["retrain_pulses"] == 2
    assert values["recentre_enable"] == 0

    assert values["repair"] == 1 | 9 << 1
    assert values["trim"] == 23
    assert values["dead"] == 1 << 9
    assert values["trim_flags"] == 1 << 16 | 1
    assert values["hop_flags"] == 1 << 6
    assert values["codes0"] == packed([40, 41, 42, 43, 44], 6)
    assert values["codes1"] == packed([45, 46, 47, 48, 49], 6)
    assert values["codes3"] == packed([55, 56], 6)
    assert values["errors1"] == packed([104, 105, 106, 107], 8)
    assert values["errors4"] == 116
    assert values["unused"] == 0
    assert values["held"] == 0

    # reset codes as the register block declares them, and a second block with unequal ones
    reset = peaking.reset_code("short") | peaking.reset_code("long") << 2
    assert values["peak_reset"] == reset and values["peak_reset_fields"] == reset
    assert values["other_peak_reset"] == 3 | 1 << 2 and values["other_peak_reset_fields"] == 3 | 1 << 2

    # short 1 and long 2, then a write with bit 4 set is refused and retrains nothing
    assert values["peak_written"] == 1 | 2 << 2 and values["peak_fields"] == 1 | 2 << 2
    assert values["peak_after_refused"] == 1 | 2 << 2
    assert values["peak_refused_pulses"] == 7
    assert values["peak_retrain_pulses"] == 3
