import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))

import logic  # noqa: E402

UI = 62.5e-12
STEP = UI / 16
PHASES = 16
PULSE_EDGE = 808
FIRST_PROBE = PULSE_EDGE - 4
PROBES = 16
TAPS = 6
PEAK_V = 0.01
PEAK_S = UI + 9 * STEP


def triangle():
    times = np.arange(256) * STEP
    return PEAK_V * np.clip(1 - np.abs(times - PEAK_S) / (1.5 * UI), 0, None)


def sine(amplitude=0.005):
    return amplitude * np.sin(2 * np.pi * np.arange(32) / 32)


def params_text(pulse, ripple, **changes):
    """The typical set with the rail keys replaced; a value of None leaves the key out."""
    values = logic.read_numbers(logic.params_path("tt").read_text(), "tb_tt.txt")
    values.update({"long_rail_pulse_v": pulse, "long_rail_ripple_v": ripple})
    values.update(changes)
    return "\n".join(f"{name} {len(numbers)} " + " ".join(f"{value:.9g}" for value in numbers)
                     for name, numbers in values.items() if numbers is not None) + "\n"


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    vvp = folder / "supply.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(logic.ROOT / "tb"), "-s", "supply_check", "-o", str(vvp),
                             str(logic.ROOT / "tb" / "supply_check.sv"), str(logic.ROOT / "tb" / "link_model.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return vvp


def run(harness, folder, text, *arguments):
    """Run the harness with the lanes' clock held off, so only the supply is exercised."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text(text)
    (folder / "settings.txt").write_text("clock_missing 1 1\n")
    log = logic.run_vvp(harness, folder, ["+settings=settings.txt", "+params=params.txt", *arguments], timeout=120)
    results = logic.read_results(log, "supply check")
    results["rail"] = results["rail"].reshape(PROBES, PHASES)
    return results


def expected_rail(pulse, ripple, drive):
    """Rail difference at each step after each probed edge: the periodic part from a rising clk8 edge on
    the even edges, and the first six pulse taps weighted by each edge's drive (zero before the record)."""
    table = np.zeros((PROBES, PHASES))
    grid = np.arange(len(pulse)) * STEP
    for row, edge in enumerate(range(FIRST_PROBE, FIRST_PROBE + PROBES)):
        for step in range(PHASES):
            value = ripple[(edge % 2) * PHASES + step]
            for tap in range(TAPS):
                value += drive(edge - tap) * np.interp(step * STEP + tap * UI, grid, pulse, right=0.0)
            table[row, step] = value
    return table


@pytest.mark.parametrize("lanes", [17, 8])
def test_a_lone_one_gives_its_share_of_the_rail_pulse(harness, tmp_path, lanes):
    pulse = triangle()
    results = run(harness, tmp_path / str(lanes), params_text(pulse, np.zeros(32)), f"+lanes={lanes}")
    rail = results["rail"]
    # the pulse's peak, one UI and nine steps after the edge that carried the one, against the quiet rail
    assert rail[PULSE_EDGE + 1 - FIRST_PROBE, 9] - rail[0, 9] == pytest.approx(PEAK_V * lanes / 17, rel=1e-5)
    table = expected_rail(pulse, np.zeros(32), lambda edge: (lanes / 17 if edge == PULSE_EDGE else 0.0) - 0.5)
    assert np.allclose(rail, table, rtol=0, atol=1e-7)
    # the lanes take eight edges at a time from the same values
    assert np.allclose(results["group"], rail[PULSE_EDGE - 3 - FIRST_PROBE:PULSE_EDGE + 5 - FIRST_PROBE, 9], atol=1e-9)
    # a one sent on every lane switches them in step; a part of the lanes does not
    assert results["measured"][0] == (TAPS if lanes == 17 else 0)


def test_periodic_part_starts_at_a_rising_clock_edge(harness, tmp_path):
    results = run(harness, tmp_path, params_text(np.zeros(256), sine()), "+lanes=0")
    rail = results["rail"]
    even = (FIRST_PROBE % 2 == 0)
    assert rail[0 if even else 1, 8] == pytest.approx(0.005, rel=1e-5)
    assert rail[1 if even else 0, 8] == pytest.approx(-0.005, rel=1e-5)
    assert np.allclose(rail, expected_rail(np.zeros(256), sine(), lambda edge: -0.5), rtol=0, atol=1e-7)


def test_short_mode_carries_no_rail_difference(harness, tmp_path):
    results = run(harness, tmp_path, params_text(triangle(), sine()), "+pattern=1", "+short")
    assert np.all(results["rail"] == 0.0)
    assert results["measured"][0] == 0


def test_peak_to_peak_of_prbs7_in_step(harness, tmp_path):
    pulse, ripple = triangle(), sine()
    results = run(harness, tmp_path, params_text(pulse, ripple), "+pattern=1")
    bits = logic.prbs7(127 * 3).astype(float)
    grid = np.arange(len(pulse)) * STEP
    values = []
    for edge in range(127, 3 * 127):
        for step in range(PHASES):
            value = ripple[(edge % 2) * PHASES + step]
            for tap in range(TAPS):
                value += (bits[edge - tap] - 0.5) * np.interp(step * STEP + tap * UI, grid, pulse, right=0.0)
            values.append(value)
    assert results["measured"][0] > 254
    assert results["rail_pp"][0] == pytest.approx(np.ptp(values), rel=1e-5)


def test_lanes_out_of_step_are_not_measured(harness, tmp_path):
    results = run(harness, tmp_path, params_text(triangle(), sine()), "+pattern=2")
    assert results["measured"][0] == 0


@pytest.mark.parametrize("changes", [
    {"long_rail_pulse_v": None},
    {"long_rail_ripple_v": None},
    {"long_rail_ripple_v": np.zeros(31)},
    {"lanes": [16]},
    {"lanes": [17, 17]},
])
def test_supply_keys_that_cannot_be_used_stop_the_run(harness, tmp_path, changes):
    text = params_text(triangle(), sine(), **changes)
    with pytest.raises(ValueError, match="vvp failed"):
        run(harness, tmp_path, text)


def test_garbled_rail_pulse_stops_the_run(harness, tmp_path):
    text = params_text(triangle(), sine()).replace("long_rail_pulse_v 256", "long_rail_pulse_v 300")
    with pytest.raises(ValueError, match="vvp failed"):
        run(harness, tmp_path, text)


def test_bench_reads_the_rail_figure_of_its_long_case():
    sys.path.insert(0, str(logic.ROOT))
    from benches import logic as bench

    log = ("result rail_difference_pp_v 1 0.0546\nresult rail_difference_model_pp_v 1 0.0587\nresult end 1 1\n"
           "result rail_measured_edges 1 4096\n")
    measured, model, edges = bench.rail_figures(log, "log")
    assert measured == pytest.approx(54.6)
    assert model == pytest.approx(58.7)
    assert edges == 4096
    with pytest.raises(ValueError, match="no edge"):
        bench.rail_figures(log.replace("edges 1 4096", "edges 1 0"), "log")
    with pytest.raises(ValueError, match="no rail_measured_edges"):
        bench.rail_figures(log.replace("result rail_measured_edges 1 4096\n", ""), "log")
    with pytest.raises(ValueError, match="not a number"):
        bench.rail_figures(log.replace("0.0546", "fast"), "log")
