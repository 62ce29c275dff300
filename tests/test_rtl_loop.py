import pytest

from test_rtl_icarus import CASES, ROOT, figures, run_bench

NAMES = ["state", "cause", "failed_state", "active", "failed", "repair", "repair_lane", "no_spare", "dead",
         "hop_flags", "trim", "tx_long_mode", "rx_long_mode", "active_ns", "words", "payload_errors", "hops"]

ACTIVE, FAILED = 7, 8
TIMEOUT, NO_CLOCK, TWO_DEAD, SPARE_DEAD = 1, 2, 6, 7


def run_loop(folder, **settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    sources = [CASES / "loop_bench.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    text = run_bench(folder, "loop_bench", sources, arguments, timeout=900)
    lines = [line for line in text.splitlines() if not line.startswith("code ")]
    return figures("\n".join(lines), NAMES)


def test_trains_and_carries_payload(tmp_path):
    values = run_loop(tmp_path, run_us=12, stop_words=500)
    assert values["state"] == ACTIVE and values["cause"] == 0
    assert values["dead"] == 0 and values["repair"] == 0 and values["no_spare"] == 0
    assert values["trim"] == 20
    assert values["words"] >= 500 and values["payload_errors"] == 0
    assert values["active_ns"] < 10000


def test_dead_lane_goes_onto_the_spare(tmp_path):
    values = run_loop(tmp_path, run_us=12, stop_words=500, dead_mask=1 << 5)
    assert values["state"] == ACTIVE
    assert values["repair"] == 1 and values["repair_lane"] == 5 and values["dead"] == 1 << 5
    assert values["words"] >= 500 and values["payload_errors"] == 0


def test_closed_spare_goes_active_without_a_spare(tmp_path):
    values = run_loop(tmp_path, run_us=12, stop_words=200, dead_mask=1 << 16)
    assert values["state"] == ACTIVE
    assert values["no_spare"] == 1 and values["repair"] == 0
    assert values["payload_errors"] == 0


@pytest.mark.parametrize("dead_mask, cause", [((1 << 3) | (1 << 5), TWO_DEAD), ((1 << 3) | (1 << 16), SPARE_DEAD)])
def test_two_dead_lanes_fail_in_repair(tmp_path, dead_mask, cause):
    values = run_loop(tmp_path, run_us=12, dead_mask=dead_mask)
    assert values["state"] == FAILED and values["cause"] == cause and values["failed_state"] == 6


def test_missing_clock_fails_in_clock_detect(tmp_path):
    values = run_loop(tmp_path, run_us=12, no_clock=1)
    assert values["state"] == FAILED and values["cause"] == NO_CLOCK and values["failed_state"] == 1


@pytest.mark.parametrize("centre_mv", [124.5, 75.5])
def test_threshold_off_centre_is_trimmed(tmp_path, centre_mv):
    # 5 mV a tap: the middle of a 40 mV eye within half a tap's rounding
    values = run_loop(tmp_path, run_us=12, stop_words=200, centre_mv=centre_mv, eye_height_mv=40)
    assert values["state"] == ACTIVE and values["dead"] == 0
    assert abs(5 * values["trim"] - centre_mv) <= 5.0
    assert values["payload_errors"] == 0


def test_mode_change_retrains(tmp_path):
    values = run_loop(tmp_path, run_us=20, mode_switch_us=7, stop_words=3000)
    assert values["state"] == ACTIVE and values["tx_long_mode"] == 1 and values["rx_long_mode"] == 1
    assert values["payload_errors"] == 0


@pytest.mark.parametrize("settings, state", [
    ({"echo_stop_state": 0}, 0),
    ({"clock_stop_lane": 3, "clock_stop_us": 1.0}, 2),
    ({"clock_stop_lane": 3, "clock_stop_us": 4.0}, 3),
    ({"clock_stop_lane": 3, "clock_stop_us": 5.0}, 4),
    ({"echo_stop_state": 5}, 5),
    ({"echo_stop_state": 6, "dead_mask": 1 << 2}, 6),
    ({"echo_stop_state": 7, "interval": 300}, 7),
])
def test_time_out_names_its_state(tmp_path, settings, state):
    values = run_loop(tmp_path, run_us=16, **settings)
    assert values["state"] == FAILED and values["cause"] == TIMEOUT and values["failed_state"] == state


@pytest.mark.parametrize("drift_ps_us", [5, -4])
def test_drift_is_followed_through_hops(tmp_path, drift_ps_us):
    # Slots about 0.41 us apart move a code each: 2.1 ps at the top of the
    # bent 2.5 UI table and 2.8 ps at its bottom, so the drift is followed.
    values = run_loop(tmp_path, run_us=23, drift_ps_us=drift_ps_us, interval=200, table_ui=2.5)
    assert values["state"] == ACTIVE
    assert values["hops"] >= 2 and values["hop_flags"] == 0
    assert values["words"] > 5000 and values["payload_errors"] == 0


@pytest.mark.parametrize("skew_bits", [1, 15, 17])
def test_lanes_bits_apart_align(tmp_path, skew_bits):
    # lane n arrives n/16 of the spread late, so lanes 0 and 16 are skew_bits apart
    values = run_loop(tmp_path, run_us=12, stop_words=300, skew_ps=62.5 * skew_bits)
    assert values["state"] == ACTIVE and values["dead"] == 0
    assert values["words"] >= 300 and values["payload_errors"] == 0
