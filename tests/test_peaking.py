import pathlib

import pytest

from decks import peaking

KNOWN = pathlib.Path(__file__).parent / "cases" / "peaking" / "slice_regs.sv"
LONG = "    parameter int PEAK_LONG_RESET  = 1,\n"
SHORT = "    parameter int PEAK_SHORT_RESET = 3\n"


def variant(tmp_path, old, new):
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "slice_regs.sv"
    path.write_text(text.replace(old, new))
    return path


def test_known_file_gives_each_mode_its_own_code():
    assert peaking.reset_code("long", KNOWN) == 1
    assert peaking.reset_code("short", KNOWN) == 3


def test_modes_follow_their_parameters_when_the_values_swap(tmp_path):
    path = variant(tmp_path, LONG + SHORT,
                   "    parameter int PEAK_LONG_RESET  = 3,\n    parameter int PEAK_SHORT_RESET = 1\n")
    assert peaking.reset_code("long", path) == 3
    assert peaking.reset_code("short", path) == 1


def test_declaration_order_does_not_matter(tmp_path):
    path = variant(tmp_path, LONG + SHORT,
                   "    parameter int PEAK_SHORT_RESET = 3,\n    parameter int PEAK_LONG_RESET  = 1\n")
    assert peaking.reset_code("long", path) == 1
    assert peaking.reset_code("short", path) == 3


@pytest.mark.parametrize("value, code", [("2'd2", 2), ("2'b10", 2), ("2'b1", 1), ("0", 0)])
def test_sized_and_binary_values(tmp_path, value, code):
    path = variant(tmp_path, "PEAK_LONG_RESET  = 1,", f"PEAK_LONG_RESET  = {value}, // chosen at ss")
    assert peaking.reset_code("long", path) == code
    assert peaking.reset_code("short", path) == 3


def test_committed_register_block_gives_codes_in_range():
    assert peaking.reset_code("long") in range(4)
    assert peaking.reset_code("short") in range(4)


@pytest.mark.parametrize("old, new", [
    (LONG, ""),
    (LONG, LONG.replace("PEAK_LONG_RESET", "PEAK_LONG")),
    (LONG, LONG + LONG.replace("= 1", "= 2")),
    (LONG, LONG + "    localparam int PEAK_LONG_RESET = 1;\n"),
    (LONG, LONG.replace("= 1", "= 4")),
    (LONG, LONG.replace("= 1", "= -1")),
    (LONG, LONG.replace("= 1", "= 2'd5")),
    (LONG, LONG.replace("= 1", "= 2'b12")),
    (LONG, LONG.replace("= 1", "= ")),
    (LONG, LONG.replace("= 1", "= 1 + 1")),
    (LONG, LONG.replace("= 1", "= SOME_CODE")),
    (LONG, LONG.replace("= 1", "1")),
], ids=["missing", "renamed", "repeated", "localparam", "four", "negative", "sized_five", "binary_digit",
        "empty", "expression", "name", "no_equals"])
def test_bad_long_declaration_fails(tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(ValueError):
        peaking.reset_code("long", path)


def test_short_value_outside_range_fails(tmp_path):
    path = variant(tmp_path, SHORT, SHORT.replace("= 3", "= 7"))
    with pytest.raises(ValueError):
        peaking.reset_code("short", path)
    assert peaking.reset_code("long", path) == 1


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        peaking.reset_code("medium", KNOWN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        peaking.reset_code("long", tmp_path / "slice_regs.sv")
