from test_rtl_icarus import CASES, figures, rtl, run_bench

NAMES = ["self_clean_errors", "self_clean_lock", "self_flip_bit2_errors", "self_flip_bit12_errors",
         "self_late_errors", "fixed_late_errors", "fixed_late_lock", "fixed_clean_errors",
         "fixed_flip_bit12_errors", "zeros_errors", "zeros_lock", "lock_after_3", "lock_after_4",
         "saturated_errors", "gap_errors", "gap_lock", "gap_flip_errors"]


def test_prbs_check_against_prbs_gen(tmp_path):
    text = run_bench(tmp_path, "prbs_check_bench",
                     [CASES / "prbs_check_bench.sv"] + rtl("prbs_gen", "prbs_check"))
    values = figures(text, NAMES)

    # clean stream locks with no error, in either mode
    assert values["self_clean_errors"] == 0
    assert values["self_clean_lock"] == 1
    assert values["fixed_clean_errors"] == 0

    # A flipped bit spoils the three checks that use it (its own, 6 and 7
    # bits on): at bit 2 all sit in one word, at bit 12 two spill into the next.
    assert values["self_flip_bit2_errors"] == 1
    assert values["self_flip_bit12_errors"] == 2
    assert values["fixed_flip_bit12_errors"] == 1

    # a word of slip passes the self-synchronising check and fails the fixed one
    assert values["self_late_errors"] == 0
    assert values["fixed_late_errors"] == 50
    assert values["fixed_late_lock"] == 0

    # a silent lane is an error on every word and never locks
    assert values["zeros_errors"] == 30
    assert values["zeros_lock"] == 0

    # invalid words in between: none reaches the count, and the first word after them is checked from bit 7
    assert values["gap_errors"] == 0
    assert values["gap_lock"] == 1
    assert values["gap_flip_errors"] == 1

    assert values["lock_after_3"] == 0
    assert values["lock_after_4"] == 1
    assert values["saturated_errors"] == 255
