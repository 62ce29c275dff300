from test_rtl_icarus import CASES, figures, rtl, run_bench

NAMES = ["gated_nonzero", "plain_wrong", "repaired_wrong", "repaired_lane_word", "repaired_gated_nonzero",
         "send_wrong", "send_idle_wrong"]


def test_repair_steers_and_gates(tmp_path):
    text = run_bench(tmp_path, "lane_repair_bench", [CASES / "lane_repair_bench.sv"] + rtl("lane_repair"))
    values = figures(text, NAMES)

    # receiving die: every word zero while not enabled, repaired or not
    assert values["gated_nonzero"] == 0
    assert values["repaired_gated_nonzero"] == 0

    # enabled, each lane keeps its own word, and the repaired lane takes the spare's (16'h1110)
    assert values["plain_wrong"] == 0
    assert values["repaired_wrong"] == 0
    assert values["repaired_lane_word"] == 0x1110

    # sending die: the spare carries the repaired lane, or its idle word
    assert values["send_wrong"] == 0
    assert values["send_idle_wrong"] == 0
