import pytest

from decks.slice_netlist import BIAS, RECEIVING_CELLS, ctle_line


def test_codes_tie_peak_bits():
    expected = {0: ("vss_rx", "vss_rx"), 1: ("vss_rx", "vdd_rx"), 2: ("vdd_rx", "vss_rx"), 3: ("vdd_rx", "vdd_rx")}
    for code, (peak1, peak0) in expected.items():
        line = ctle_line(code, "pad", "vref", "outp", "outn", "ibias_ctle", "vdd_rx", "vss_rx")
        assert line == f"xctle pad vref {peak1} {peak0} ibias_ctle outp outn vdd_rx vss_rx ctle\n"


def test_name_and_port_order():
    line = ctle_line(2, "a", "b", "c", "d", "e", "f", "g", name="xctle3")
    assert line.split() == ["xctle3", "a", "b", "f", "g", "e", "c", "d", "f", "g", "ctle"]


@pytest.mark.parametrize("code", [-1, 4, 1.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        ctle_line(code, "a", "b", "c", "d", "e", "f", "g")


def test_bias_and_die():
    assert BIAS["ctle"] == 25e-6
    assert "ctle" in RECEIVING_CELLS
