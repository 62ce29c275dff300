from test_rtl_icarus import CASES, figures, rtl, run_bench

NAMES = ["start_bit_delay", "slip_moved", "slip_two_moved", "bit_delay_after_slips", "advance_two_moved",
         "unmatched_within_a_word", "crossing_moved", "crossing_bit_delay", "word_delay_moved",
         "word_delay_bit_delay", "longest_delay_moved", "longest_delay_bit_delay", "unmatched", "fifo_error",
         "stopped_words", "stopped_unmatched", "stopped_fifo_error", "stopped_valid", "restarted_words",
         "restarted_unmatched", "words"]


def test_slips_move_the_words_by_their_bits(tmp_path):
    text = run_bench(tmp_path, "des8to16_bench", [CASES / "des8to16_bench.sv"] + rtl("des8to16"))
    values = figures(text, NAMES)

    # a negative move is a later bit of the stream: the window is delayed
    assert values["start_bit_delay"] == 0
    assert values["slip_moved"] == -1
    assert values["slip_two_moved"] == -2
    assert values["bit_delay_after_slips"] == 3
    assert values["advance_two_moved"] == 2
    assert values["unmatched_within_a_word"] == 0

    # eight slips of two carry the delay from 1 to 17 bits, across a word
    assert values["crossing_moved"] == -16
    assert values["crossing_bit_delay"] == 17
    assert values["word_delay_moved"] == -16
    assert values["word_delay_bit_delay"] == 33
    assert values["longest_delay_moved"] == -16
    assert values["longest_delay_bit_delay"] == 49

    assert values["unmatched"] == 0
    assert values["fifo_error"] == 0

    # After the lane clock stops, the words already in the FIFO and the three delayed words leave valid and
    # match the stream, then the FIFO runs empty and no later word is valid.
    assert 4 <= values["stopped_words"] <= 8 + 3
    assert values["stopped_unmatched"] == 0
    assert values["stopped_fifo_error"] == 1
    assert values["stopped_valid"] == 0

    # reading restarts when the clock comes back
    assert values["restarted_words"] >= 20
    assert values["restarted_unmatched"] == 0
    assert values["words"] > 150
