import math

import numpy as np
import pytest

from test_rtl_icarus import CASES, figures, rtl, run_bench

LANES = 17
CODES = np.arange(64)
TABLES = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 2.0, 2.5, 3.0, 4.0]
WIDTHS = [0.3, 0.45, 0.6, 0.93]
LINE_OFFSETS = [0.0, 0.7, 1.3]
SOURCES = [CASES / "deskew_search_bench.sv"] + rtl("deskew_search")


def delay_ui(table_ui, bend, code):
    x = np.asarray(code) / 63.0
    return table_ui * (x + bend * x * (1.0 - x))


def passing(table_ui, bend, lane_phase, width):
    u = delay_ui(table_ui, bend, CODES)
    return np.abs((u + lane_phase) % 1.0 - 0.5) < width / 2.0


def target_centres(table_ui, bend, lane_phase, width):
    """True eye centres (in UI of delay) nearest the middle of the line.

    A centre whose eye an end of the line cuts is still a centre, but the
    middle of its cut run is not. When the lane has no run bounded at both
    ends, its codes a UI may be estimated, so centres up to 0.1 UI outside
    the line, and those within 0.1 UI of a tie for the middle, are taken."""
    u = delay_ui(table_ui, bend, CODES)
    passes = passing(table_ui, bend, lane_phase, width)
    edges = np.flatnonzero(np.diff(passes.astype(int)))
    bounded = len(edges) >= 2 and any(passes[edges[i] + 1] and not passes[edges[i + 1] + 1]
                                      for i in range(len(edges) - 1))
    margin, tolerance = (0.0, 1.0) if bounded else (0.1, 0.1 * 63 / table_ui)
    fine = np.linspace(-10, 73, 8301)
    fine_u = delay_ui(table_ui, bend, fine)
    centres = [k + 0.5 - lane_phase for k in range(-1, 6)]
    inside = [c for c in centres if u[0] - margin <= c <= u[-1] + margin]
    middle = [abs(np.interp(c, fine_u, fine) - 31.5) for c in inside]
    best = min(middle)
    return [c for c, m in zip(inside, middle) if m <= best + tolerance]


def toggles(table_ui, bend, line_ui):
    """Codes at which the phase output toggles, as the bench models it (one each UI of line delay)."""
    u = delay_ui(table_ui, bend, CODES)
    phase = ((line_ui + u) / 2.0) % 1.0 < 0.5
    return [int(m) for m in CODES[1:] if phase[m] != phase[m - 1]]


def complete_runs(passes):
    """Runs of passing codes with a failing code at both ends, as (first, last)."""
    runs = []
    start = None
    for m in range(64):
        if passes[m] and start is None:
            start = m
        if not passes[m] and start is not None:
            if start > 0:
                runs.append((start, m - 1))
            start = None
    return runs


def clamp(value):
    return min(max(value, 0), 63)


def landing(period, reach):
    """Code that a hop from code 0 lands on, or 0 when it is not made."""
    fits = period + reach < 63
    if not (period != 0 if fits else (period >> 2) + reach < 62):
        return 0
    return period if fits else 62 - reach


def run_case(folder, table_ui, width, bend, shift, line_ui, hop_test=0, odd=()):
    arguments = [f"+table_ui={table_ui}", f"+eye_width={width}", f"+bend={bend}", f"+shift={shift}",
                 f"+line_ui={line_ui}", f"+hop_test={hop_test}"]
    if odd:
        lane, odd_shift = odd
        arguments += ["+spread=0", f"+odd_lane={lane}", f"+odd_shift={odd_shift}", f"+odd_width={width}",
                      f"+odd_line={line_ui}"]
    names = [f"chosen {n}" for n in range(LANES)] + [f"found {n}" for n in range(LANES)]
    return figures(run_bench(folder, "deskew_search_bench", SOURCES, arguments), names)


def test_model_of_a_two_ui_line():
    # known answer for the check itself: 2 UI over 63 codes, eye centre at 0.5 UI
    assert target_centres(2.0, 0.0, 0.0, 0.45) == pytest.approx([0.5, 1.5])
    assert passing(2.0, 0.0, 0.0, 0.45)[16]
    assert not passing(2.0, 0.0, 0.0, 0.45)[0]
    # a UI of line delay is 31.5 codes, so the phase turns at codes 32 and 63
    assert toggles(2.0, 0.0, 0.0) == [32, 63]
    assert complete_runs([False, True, True, False] + [True] * 60) == [(1, 2)]
    assert complete_runs([False, True, True, False] + [True] * 59 + [False]) == [(1, 2), (4, 62)]
    assert complete_runs([True, False] + [False] * 62) == []


def test_landing_of_a_hop():
    # a whole period fits below code 63; one that does not stops its reach short of the end
    assert landing(31, 2) == 31
    assert landing(62, 3) == 59
    assert landing(0, 2) == 0
    # cut short to 62 - reach, which from code 0 always moves more than a quarter period
    assert landing(120, 15) == 47


@pytest.mark.parametrize("table_ui", TABLES)
def test_chosen_code_is_the_centre_nearest_the_middle(tmp_path, table_ui):
    misses = []
    worst = 0.0
    for width in WIDTHS:
        for bend in (0.0, 0.15):
            for shift in (0.0, 0.5):
                for line_ui in LINE_OFFSETS:
                    values = run_case(tmp_path, table_ui, width, bend, shift, line_ui)
                    for n in range(LANES):
                        lane_phase = (n + shift) / LANES
                        assert values[f"found {n}"] == 1
                        chosen = delay_ui(table_ui, bend, values[f"chosen {n}"])
                        error = min(abs(chosen - c) for c in target_centres(table_ui, bend, lane_phase, width))
                        worst = max(worst, error)
                        if error > 0.1:
                            misses.append((width, bend, line_ui, round(lane_phase, 3),
                                           int(values[f"chosen {n}"]), round(error, 3)))
    print(f"table_{table_ui}_ui_worst = {worst:.3f}")
    assert not misses, f"{table_ui} UI table: worst {worst:.3f} UI, misses {misses}"


@pytest.mark.parametrize("table_ui", [1.0, 1.1, 1.2])
@pytest.mark.parametrize("shift", [0.0, LANES / 2])
def test_estimate_made_by_one_lane_in_any_place_of_the_gather(tmp_path, table_ui, shift):
    # Sixteen lanes at one phase and one lane half a UI away: with a 0.93 UI eye
    # and no lane toggling twice, either the odd lane alone has its eye cut by
    # both ends of the line or it alone has a whole one, so the slice's codes a
    # UI change when it is gathered. It takes every place in the ring in turn,
    # so that in one run it is the gather's last lane and the first lanes of the
    # next step read the estimate as soon as it can be ready.
    width, bend, line_ui = 0.93, 0.15, 1.3
    misses = []
    for odd_lane in range(LANES):
        values = run_case(tmp_path, table_ui, width, bend, shift, line_ui, odd=(odd_lane, shift + LANES / 2))
        for n in range(LANES):
            lane_phase = (shift + (LANES / 2 if n == odd_lane else 0.0)) / LANES
            assert values[f"found {n}"] == 1
            chosen = delay_ui(table_ui, bend, values[f"chosen {n}"])
            error = min(abs(chosen - c) for c in target_centres(table_ui, bend, lane_phase, width))
            if error > 0.1:
                misses.append((odd_lane, n, int(values[f"chosen {n}"]), round(error, 3)))
    assert not misses, f"{table_ui} UI table, lanes at {shift / LANES} UI: misses (odd lane, lane, code, UI) {misses}"


@pytest.mark.parametrize("table_ui, period_codes", [(4.0, 31.5), (3.0, 42.0)])
def test_hop_moves_one_clock_period_with_the_matching_slip(tmp_path, table_ui, period_codes):
    arguments = [f"+table_ui={table_ui}", "+eye_width=0.45", "+bend=0", "+shift=0", "+line_ui=0", "+hop_test=1"]
    text = run_bench(tmp_path, "deskew_search_bench", SOURCES, arguments)
    names = []
    for end in ("low", "high"):
        for what in ("before", "after", "undone", "hop slip", "hop advance", "undo slip", "undo advance"):
            names += [f"{end} {what} {n}" for n in range(LANES)]
    values = figures(text, names + [f"chosen {n}" for n in range(LANES)] + ["largest_step"])
    # codes walk in steps under a UI, never jump by the whole period
    assert values["largest_step"] == 8
    for n in range(LANES):
        # from the bottom a later sample: two bits more delay
        low = values[f"low after {n}"] - values[f"low before {n}"]
        assert abs(low - period_codes) <= 1.0
        assert values[f"low hop slip {n}"] == 1 and values[f"low hop advance {n}"] == 0
        assert values[f"low undone {n}"] == values[f"low before {n}"]
        assert values[f"low undo advance {n}"] == 1 and values[f"low undo slip {n}"] == 0

        # from the top an earlier sample: two bits less
        high = values[f"high before {n}"] - values[f"high after {n}"]
        assert abs(high - period_codes) <= 1.0
        assert values[f"high hop advance {n}"] == 1 and values[f"high hop slip {n}"] == 0
        assert values[f"high undone {n}"] == values[f"high before {n}"]
        assert values[f"high undo slip {n}"] == 1 and values[f"high undo advance {n}"] == 0


@pytest.mark.parametrize("table_ui", [1.0, 2.0, 4.0])
@pytest.mark.parametrize("width", [0.45, 0.93])
@pytest.mark.parametrize("shift", [0.0, 0.5])
def test_reach_and_landing_search(tmp_path, table_ui, width, shift):
    bend, line_ui = 0.15, 0.7
    arguments = [f"+table_ui={table_ui}", f"+eye_width={width}", f"+bend={bend}", f"+shift={shift}",
                 f"+line_ui={line_ui}", "+hop_test=2"]
    text = run_bench(tmp_path, "deskew_search_bench", SOURCES, arguments)
    groups = ["chosen", "found", "probe low", "probe high"] + [f"retry {index}" for index in range(16)]
    groups += ["first before", "first landing", "first hop slip", "first hop advance", "settled", "second before",
               "second landing", "second hop slip", "second hop advance", "given up trial", "given up",
               "given up undo slip", "given up undo advance"]
    values = figures(text, [f"{group} {n}" for group in groups for n in range(LANES)])
    marks = toggles(table_ui, bend, line_ui)
    for n in range(LANES):
        lane = {group: int(values[f"{group} {n}"]) for group in groups}
        chosen = lane["chosen"]
        assert lane["found"] == 1

        # the probes lie the reach either side, clamped to the line
        reach = max(lane["probe high"] - chosen, chosen - lane["probe low"])
        assert 0 <= reach <= 15
        assert lane["probe low"] == clamp(chosen - reach) and lane["probe high"] == clamp(chosen + reach)

        # trials at the reach, twice, three times... above then below
        step = max(reach, 1)
        for index in range(16):
            multiple = (index // 2 + 1) * (1 if index % 2 == 0 else -1)
            assert lane[f"retry {index}"] == clamp(chosen + multiple * step), (n, index, lane)

        # Tables of 2 UI or more show two phase toggles, so each lane has its
        # own codes a UI and a period, and the reach is known exactly.
        if table_ui < 2.0:
            continue
        unit = marks[1] - marks[0]
        period = marks[2] - marks[0] if len(marks) >= 3 else 2 * unit
        lane_passes = passing(table_ui, bend, (n + shift) / LANES, width)
        reaches = {(last - first) >> 2 for first, last in complete_runs(lane_passes) if first <= chosen <= last}
        assert reach in reaches | {unit >> 3}, (n, reach, reaches, unit)

        # a hop from code 0, a landing one reach higher kept, and a second hop by that distance
        assert lane["first before"] == 0 and lane["second before"] == 0
        first = landing(period, reach)
        assert lane["first landing"] == first
        assert lane["first hop slip"] == (first != 0) and lane["first hop advance"] == 0
        settled = clamp(first + step) if first != 0 else 0
        assert lane["settled"] == settled
        second = landing(settled if first != 0 else period, reach)
        assert lane["second landing"] == second
        assert lane["second hop slip"] == (second != 0) and lane["second hop advance"] == 0

        # given up after a trial below the landing, the undo takes the lane back to code 0
        assert lane["given up trial"] == clamp(second - step)
        assert lane["given up"] == 0
        assert lane["given up undo advance"] == (second != 0) and lane["given up undo slip"] == 0
