import math
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import ctle
from benches.ctle import (
    CODES, PEAK_HZ, SEEDS, codes_deck, codes_names, gain_at_dc, input_capacitance, measure, mismatch_cells,
    parse_figures, peaking_db, seeds_deck, seeds_names, worst)

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ctle"

NETLIST = """* ctle
.subckt ctle in vref peak1 peak0 ibias outp outn vdd vss
NM1 ibias ibias bias_source vss nmos_lvt l=20n nfin=6
NM4 outn in source_p vss nmos_lvt l=20n nfin=64
r1 vdd outp {745*res_spread}
.ends ctle
"""


def corner(tmp_path):
    return SimpleNamespace(name="tt", rx_vdd=0.7, res_spread=1.0, cap_spread=1.0, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)


def first_order(frequency, gain, zero, pole):
    return gain * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)


def synthetic_values(gains=(0.90, 0.97, 0.93, 0.91), peaks=(1.2, 1.5, 1.8, 2.1), capacitances=(1.0, 1.5, 2.0, 2.5),
                     supplies=(550e-6, 560e-6, 540e-6, 545e-6), noises=(1.8e-3, 1.9e-3, 2.0e-3, 1.9e-3)):
    """Printed values of a run whose figures are known: code 3 carries the input capacitance in fF."""
    omega = 2 * math.pi * PEAK_HZ
    values = {}
    for code in CODES:
        values[f"dc{code}_re"], values[f"dc{code}_im"] = gains[code], 0.0
        peak = gains[code] * peaks[code] * np.exp(0.3j)
        values[f"peak{code}_re"], values[f"peak{code}_im"] = peak.real, peak.imag
        current = -(1 / 40e3 + 1j * omega * capacitances[code] * 1e-15)
        values[f"peak{code}_in_re"], values[f"peak{code}_in_im"] = current.real, current.imag
        values[f"dc{code}_in_re"], values[f"dc{code}_in_im"] = -1 / 40e3, -2 * math.pi * 1e6 * 1e-15
        values[f"supply{code}"] = supplies[code]
        values[f"noise{code}"] = noises[code]
        values[f"outp{code}_v"] = 0.50 + 0.01 * code
        values[f"outn{code}_v"] = 0.49 + 0.01 * code
    for seed in SEEDS:
        values[f"offset{seed}"] = gains[0] * (2e-3 if seed % 2 else -2e-3)
    return values


# reading the run

def test_real_log_reads_every_value():
    values = parse_figures((CASES / "codes_tt.log").read_text(), codes_names())
    assert values["supply0"] == pytest.approx(5.561e-4, rel=1e-3)
    assert values["peak3_in_im"] < 0 < values["dc0_re"]


def test_missing_line_fails():
    text = (CASES / "codes_tt.log").read_text()
    text = re.sub(r"(?m)^noise2 = .*\n", "", text)
    with pytest.raises(SystemExit, match="noise2"):
        parse_figures(text, codes_names())


@pytest.mark.parametrize("garbled", ["peak3_im = 5.2e-0x", "peak3_im = nan", "peak3_im = inf"])
def test_garbled_line_fails(garbled):
    text = re.sub(r"(?m)^peak3_im = .*$", garbled, (CASES / "codes_tt.log").read_text())
    with pytest.raises(SystemExit, match="peak3_im"):
        parse_figures(text, codes_names())


def test_value_printed_twice_fails():
    text = (CASES / "codes_tt.log").read_text() + "supply1 = 5.0e-04\n"
    with pytest.raises(SystemExit, match="twice"):
        parse_figures(text, codes_names())


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        parse_figures("", seeds_names())


# gain, peaking and capacitance

def test_gain_at_dc_reads_a_positive_gain():
    assert gain_at_dc(complex(0.93, 1e-4)) == pytest.approx(0.93)


@pytest.mark.parametrize("response", [complex(-0.93, 1e-4), complex(0.0, 0.93), complex(0.5, 0.5)])
def test_swapped_or_reactive_gain_at_dc_fails(response):
    with pytest.raises(SystemExit, match="swapped"):
        gain_at_dc(response)


def test_peaking_of_a_zero_and_a_pole():
    dc = first_order(1e6, 0.9, 2e9, 10e9)
    peak = first_order(8e9, 0.9, 2e9, 10e9)
    expected = 20 * math.log10(abs(1 + 4j) / abs(1 + 0.8j))
    assert peaking_db(dc, peak) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(10.16, abs=0.01)


def test_peaking_with_swapped_outputs_fails():
    with pytest.raises(SystemExit, match="swapped"):
        peaking_db(-first_order(1e6, 0.9, 2e9, 10e9), -first_order(8e9, 0.9, 2e9, 10e9))


def test_capacitance_of_a_parallel_rc():
    omega = 2 * math.pi * 8e9
    current = -(1 / 10e3 + 1j * omega * 2.5e-15)
    assert input_capacitance(current, 8e9) == pytest.approx(2.5e-15, rel=1e-9)
    assert input_capacitance(0.5 * current, 8e9, amplitude=0.5) == pytest.approx(2.5e-15, rel=1e-9)
    assert input_capacitance(current, 4e9) == pytest.approx(5e-15, rel=1e-9)


def test_capacitance_of_a_series_rc():
    resistance, capacitance, frequency = 2e3, 3e-15, 8e9
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    expected = capacitance / (1 + (omega * resistance * capacitance) ** 2)
    assert input_capacitance(-admittance, frequency) == pytest.approx(expected, rel=1e-9)


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(SystemExit, match="no capacitance"):
        input_capacitance(complex(0, 1e-4), 8e9)


def test_worst_code_in_either_order():
    gains = {0: 0.90, 1: 0.97, 2: 0.93, 3: 0.91}
    assert worst(gains) == (1, 0.97)
    assert worst(dict(reversed(list(gains.items())))) == (1, 0.97)
    assert worst({3: 0.99, 2: 0.5, 1: 0.6, 0: 0.7}) == (3, 0.99)
    with pytest.raises(SystemExit):
        worst({})


# figures of a whole run

def test_figures_of_a_known_run():
    figures = measure(synthetic_values(), 0.7)
    assert figures["dc_gain"] == pytest.approx(0.97)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.97))
    assert figures["dc_gain_worst_code"] == 1
    assert figures["dc_gain_code2_db"] == pytest.approx(20 * math.log10(0.93))
    assert [figures[f"peaking_code{code}_db"] for code in CODES] == pytest.approx(
        [20 * math.log10(ratio) for ratio in (1.2, 1.5, 1.8, 2.1)])
    assert figures["input_capacitance_ff"] == pytest.approx(2.5)
    assert figures["output_low_v"] == pytest.approx(0.49)
    assert figures["output_high_v"] == pytest.approx(0.53)
    assert figures["output_cm_v"] == pytest.approx(0.51)
    assert figures["supply_current_ua"] == pytest.approx(560)
    assert figures["power_mw"] == pytest.approx(0.392)
    assert figures["noise_mv_rms"] == pytest.approx(2.0 / 0.93)
    assert figures["noise_code1_mv_rms"] == pytest.approx(1.9 / 0.97)
    assert figures["offset_worst_mv"] == pytest.approx(2.0)
    assert figures["offset_sigma_mv"] == pytest.approx(2.0 * math.sqrt(32 / 31))


def test_worst_supply_and_noise_in_the_other_order():
    figures = measure(synthetic_values(supplies=(560e-6, 540e-6, 545e-6, 550e-6),
                                       noises=(2.0e-3, 1.8e-3, 1.9e-3, 1.9e-3)), 0.7)
    assert figures["supply_current_ua"] == pytest.approx(560)
    assert figures["noise_mv_rms"] == pytest.approx(2.0 / 0.90)


def test_swapped_outputs_of_one_code_fail():
    values = synthetic_values()
    values["dc2_re"] = -values["dc2_re"]
    with pytest.raises(SystemExit, match="swapped"):
        measure(values, 0.7)


@pytest.mark.parametrize("name", ["supply3", "noise0"])
def test_values_of_the_wrong_sign_fail(name):
    values = synthetic_values()
    values[name] = -values[name]
    with pytest.raises(SystemExit):
        measure(values, 0.7)


def test_real_run_gives_its_printed_figures():
    values = parse_figures((CASES / "codes_tt.log").read_text(), codes_names())
    values.update(parse_figures((CASES / "seeds_tt.log").read_text(), seeds_names()))
    figures = measure(values, 0.7)
    assert figures["dc_gain_db"] == pytest.approx(-0.4887, abs=1e-3)
    assert figures["dc_gain"] == pytest.approx(10 ** (-0.4887 / 20), abs=1e-4)
    assert figures["peaking_code0_db"] == pytest.approx(2.575, abs=1e-3)
    assert figures["peaking_code3_db"] == pytest.approx(7.118, abs=1e-3)
    assert figures["input_capacitance_ff"] == pytest.approx(2.519, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(0.3892, abs=1e-4)
    assert figures["noise_mv_rms"] == pytest.approx(2.011, abs=1e-3)
    assert figures["offset_sigma_mv"] == pytest.approx(2.55, abs=1e-2)


# decks

def printed(deck):
    return {name for line in deck.splitlines() if line.startswith("print ") for name in line.split()[1:]}


def test_codes_deck_prints_what_the_figures_need(tmp_path):
    deck = codes_deck(corner(tmp_path))
    assert printed(deck) == codes_names()
    assert "option klu" not in deck


def test_codes_deck_ties_each_code_and_loads_both_outputs(tmp_path):
    deck = codes_deck(corner(tmp_path))
    for code in CODES:
        peak1 = f"vdd_code{code}" if code & 2 else "0"
        peak0 = f"vdd_code{code}" if code & 1 else "0"
        assert (f"xcode{code} in{code} vref{code} {peak1} {peak0} ibias_code{code} outp{code} outn{code} "
                f"vdd_code{code} 0 ctle") in deck
        assert f"cloadp{code} outp{code} 0 {ctle.LOAD:.4e}" in deck
        assert f"cloadn{code} outn{code} 0 {ctle.LOAD:.4e}" in deck
        assert f"vin{code} in{code} 0 dc 0.6000 ac 1" in deck
        assert f"vref{code} vref{code} 0 dc 0.6000\n" in deck
        assert f"noise v(outp{code}, outn{code}) vin{code}" in deck


def test_seeds_deck_prints_every_seed(tmp_path):
    deck = seeds_deck(corner(tmp_path), tmp_path / "seeds.sp")
    assert printed(deck) == seeds_names()
    assert len(re.findall(r"(?m)^xseed\d+ in_seed in_seed 0 0 ", deck)) == len(SEEDS)


def test_mismatch_cells_shift_every_device():
    cells, devices = mismatch_cells(NETLIST)
    assert devices == 2
    assert cells.count("delvtrand=") == 2 * len(SEEDS)
    assert f".subckt ctle_seed{SEEDS[-1]} in vref" in cells


def test_netlist_without_the_cell_fails():
    with pytest.raises(SystemExit):
        mismatch_cells(NETLIST.replace("ctle", "other"))
