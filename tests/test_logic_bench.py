import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))

import logic  # noqa: E402

UI = 62.5e-12
STEP = 1e-12


def triangle(peak_time, height=0.1, half_width=UI, length=16 * UI):
    times = np.arange(0, length, STEP)
    return np.clip(1 - np.abs(times - peak_time) / half_width, 0, None) * height


def params_text(pulse=None, sampling=None, **changes):
    pulse = triangle(170e-12) if pulse is None else pulse
    sampling = np.linspace(10e-12, 10e-12 + 2.25 * UI, 64) if sampling is None else sampling
    values = {
        "ui_s": [UI], "step_s": [STEP], "long_zeros_below_rail_v": [0.15], "short_zeros_below_rail_v": [0.15],
        "long_pulse_v": pulse, "short_pulse_v": pulse, "long_crosstalk_v": np.zeros(10),
        "short_crosstalk_v": np.zeros(10), "sampling_delay_s": sampling, "line_delay_s": sampling + 50e-12,
        "clock_period_s": [2 * UI], "ladder_tap_below_rail_v": 0.005 * np.arange(41), "ladder_settle_s": [91e-9],
        "slicer_offset_sigma_v": [0.004], "slicer_noise_rms_v": [0.001], "clock_jitter_rms_s": [0.5e-12],
        "long_rail_pulse_v": triangle(20e-12, height=0.005), "long_rail_ripple_v": np.zeros(125), "lanes": [17],
        "rail_difference_pp_v": [0.05],
    }
    values.update(changes)
    lines = ["# made for the tests"]
    for name, numbers in values.items():
        if numbers is None:
            continue
        lines.append(f"{name} {len(numbers)} " + " ".join(f"{value:.9g}" for value in numbers))
    return "\n".join(lines) + "\n"


@pytest.fixture
def params_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params_text())
    return path


def make_case(params_file, body):
    return logic.Case("test", f"params {params_file}\nrun_us 1\n{body}\n")


# PRBS7 as prbs_gen sends it
def test_prbs7_period_and_balance():
    bits = logic.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[k] == bits[k - 7] ^ bits[k - 6] for k in range(7, 254))


# eye centre, height and middle: known answers
def test_eye_of_a_clean_triangle():
    # 0.25 UI either side of the peak a one falls to 0.075 V and a neighbouring one adds 0.025 V
    result = logic.eye(triangle(170e-12), np.zeros(10), STEP, UI)
    assert result["centre_s"] == pytest.approx(170e-12 - 2 * UI, abs=0.5e-12)
    assert result["height_v"] == pytest.approx(0.05, rel=0.02)
    assert result["middle_v"] == pytest.approx(0.05, rel=0.02)
    assert logic.eye(triangle(170e-12), np.zeros(10), STEP, UI, width=0.02)["height_v"] == pytest.approx(0.1, rel=0.03)


def test_crosstalk_closes_the_eye():
    clean = logic.eye(triangle(170e-12), np.zeros(10), STEP, UI)["height_v"]
    # in step with the victim's own pattern, an aggressor pulse one UI late acts as ISI from both neighbours
    aggressor = triangle(170e-12 + UI, height=0.01)
    assert logic.eye(triangle(170e-12), aggressor, STEP, UI)["height_v"] < clean - 0.01


def test_eye_centre_follows_the_pulse_later_and_earlier():
    late = logic.eye(triangle(180e-12), np.zeros(10), STEP, UI)["centre_s"]
    early = logic.eye(triangle(160e-12), np.zeros(10), STEP, UI)["centre_s"]
    assert late == pytest.approx(55e-12, abs=0.5e-12)
    assert early == pytest.approx(35e-12, abs=0.5e-12)


def test_eye_height_scales_and_loses_the_isi():
    clean = logic.eye(triangle(170e-12, height=0.2), np.zeros(10), STEP, UI)
    assert clean["height_v"] == pytest.approx(0.1, rel=0.02)
    pulse = triangle(170e-12, height=0.2) + triangle(170e-12 + UI, height=0.03)
    result = logic.eye(pulse, np.zeros(10), STEP, UI)
    assert clean["height_v"] - 0.035 < result["height_v"] < clean["height_v"] - 0.015
    # the post-cursor leans the eye, so its centre moves off the peak by less than 0.1 UI
    assert abs(result["centre_s"] - (170e-12 - 2 * UI)) < 0.1 * UI


def test_closed_eye_has_no_centre():
    pulse = (triangle(170e-12, height=0.05) + triangle(170e-12 + UI, height=0.03)
             + triangle(170e-12 + 2 * UI, height=0.03))
    result = logic.eye(pulse, np.zeros(10), STEP, UI)
    assert result["height_v"] <= 0
    assert np.isnan(result["centre_s"])


def test_phase_error_sign_and_wrap():
    centre = 45e-12
    assert logic.phase_error_ui(centre + 3 * UI + 5e-12, centre, UI) == pytest.approx(0.08)
    assert logic.phase_error_ui(centre + 3 * UI - 5e-12, centre, UI) == pytest.approx(-0.08)
    assert logic.phase_error_ui(centre + 0.5 * UI + 1e-12, centre, UI) == pytest.approx(-0.484)


def test_scaled_and_linear_tables():
    base = np.linspace(10e-12, 150e-12, 64) ** 1.1
    table = logic.scaled_table(base, 4 * UI)
    assert table[0] == base[0]
    assert table[-1] - table[0] == pytest.approx(4 * UI)
    assert np.all(np.diff(table) > 0)
    line = logic.linear_table(5e-12, UI)
    assert line[-1] - line[0] == pytest.approx(UI)


# the chosen sampling instant against the true centre, with skew
def test_lane_phase_error_with_skew(params_file):
    case = make_case(params_file, "skew_ui " + " ".join(["0.4"] * 17) + "\nexpect state active")
    centre = case.eye["centre_s"]
    wanted = centre + 0.4 * UI + UI
    good = int(np.argmin(np.abs(case.sampling - wanted)))
    errors = logic.lane_phase_errors(case, [good] * 17)
    assert np.all(np.abs(errors) < 0.03)

    # the skew taken with the wrong sign lands 0.2 UI off
    wrong = int(np.argmin(np.abs(case.sampling - (centre - 0.4 * UI + UI))))
    errors = logic.lane_phase_errors(case, [wrong] * 17)
    assert np.all(np.abs(errors) > 0.15)


def test_centre_nearest_the_middle(tmp_path):
    # a line of 2.25 UI whose middle sits on an eye centre, 45 ps + 1 UI
    path = tmp_path / "params.txt"
    path.write_text(params_text(sampling=np.linspace(0, 2.25 * UI, 64) + 45e-12 + UI - 1.125 * UI))
    case = make_case(path, "expect state active")
    middle = (case.sampling[0] + case.sampling[-1]) / 2
    near = middle
    far = middle - UI
    near_code = int(np.argmin(np.abs(case.sampling - near)))
    far_code = int(np.argmin(np.abs(case.sampling - far)))
    assert logic.middle_errors(case, [near_code] * 17).max() < 0.02
    assert logic.middle_errors(case, [far_code] * 17).min() == pytest.approx(1.0, abs=0.03)


def fake_results(case, trim, codes=None, status=0x7007, dead=0, repair=0):
    registers = np.zeros(32)
    registers[logic.REGISTERS["status"]] = status
    registers[logic.REGISTERS["dead"]] = dead
    registers[logic.REGISTERS["repair"]] = repair
    return {
        "registers": registers, "codes": np.array(codes or [20] * 17), "trim": np.array([trim]),
        "active": np.array([(status >> 12) & 1]), "failed": np.array([(status >> 13) & 1]),
        "active_times_s": np.array([20e-9, 6e-6]), "payload_errors": np.array([0]),
        "payload_unlocked": np.array([0]), "payload_words": np.array([100]), "hops": np.array([0]), "net_hops": np.zeros(17),
        "refused_pulses": np.array([0]),
    }


def test_trim_within_five_mv_of_the_lanes_centre(params_file):
    case = make_case(params_file, "offsets zero\ncentre_below_rail_mv 124.5\nexpect trim_mv 5")
    assert case.centre_below_rail == pytest.approx(0.1245)
    assert logic.evaluate(case, fake_results(case, 25))[0][1]
    assert logic.evaluate(case, fake_results(case, 24))[0][1]
    assert not logic.evaluate(case, fake_results(case, 23))[0][1]
    # the untrimmed tap is 24.5 mV away
    assert not logic.evaluate(case, fake_results(case, 20))[0][1]


def test_trim_target_is_the_middle_of_the_lanes_either_order(params_file):
    case = make_case(params_file, "offsets zero\ncentre_below_rail_mv 100\nexpect trim_mv 5")
    for first, second in ((0.012, -0.004), (-0.004, 0.012)):
        case.offsets = np.zeros(17)
        case.offsets[3], case.offsets[9] = first, second
        # lane centres at 88 and 104 mV, middle 96 mV
        assert logic.evaluate(case, fake_results(case, 19))[0][1]
        assert not logic.evaluate(case, fake_results(case, 21))[0][1]


def test_eye_scale_and_shift(params_file):
    case = make_case(params_file, "eye_mv 40\ncentre_below_rail_mv 75.5\nexpect state active")
    assert case.scale * case.eye["height_v"] == pytest.approx(0.040)
    assert 0.15 + case.shift - case.scale * case.eye["middle_v"] == pytest.approx(0.0755)


def test_status_fields_and_checks(params_file):
    case = make_case(params_file, "expect state failed\nexpect status two_dead\nexpect failed_state repair")
    status = 0x2000 | (6 << 8) | (6 << 4) | 8
    checks = logic.evaluate(case, fake_results(case, 20, status=status))
    assert [check[1] for check in checks] == [True, True, True]
    swapped = 0x2000 | (6 << 8) | (7 << 4) | 8
    checks = logic.evaluate(case, fake_results(case, 20, status=swapped))
    assert [check[1] for check in checks] == [True, False, True]


def test_repair_and_dead_lane_checks(params_file):
    case = make_case(params_file, "expect repair_lane 5\nexpect dead_lanes 5\nexpect no_spare 0")
    results = fake_results(case, 20, dead=1 << 5, repair=(5 << 1) | 1)
    assert all(check[1] for check in logic.evaluate(case, results))
    results = fake_results(case, 20, dead=1 << 6, repair=(6 << 1) | 1)
    assert not any(check[1] for check in logic.evaluate(case, results)[:2])


def test_active_within_each_mode_change(params_file):
    case = make_case(params_file, "write 10 mode 1\nexpect active_within_us 7")
    results = fake_results(case, 20)
    results["active_times_s"] = np.array([20e-9, 6e-6, 10.02e-6 + 6.5e-6])
    assert logic.evaluate(case, results)[0][1]
    results["active_times_s"] = np.array([20e-9, 6e-6, 10.02e-6 + 7.5e-6])
    assert not logic.evaluate(case, results)[0][1]
    results["active_times_s"] = np.array([20e-9, 6e-6])
    assert not logic.evaluate(case, results)[0][1]


def test_words_after_a_clock_stop(params_file):
    case = make_case(params_file, "clock_stop_us 9 1000\nexpect stopped_errors 0")
    results = fake_results(case, 20)
    results["stopped_words"], results["stopped_errors"] = np.array([3]), np.array([0])
    assert logic.evaluate(case, results)[0][1]
    # a word held past the stop and still marked valid
    results["stopped_words"], results["stopped_errors"] = np.array([30]), np.array([27])
    assert not logic.evaluate(case, results)[0][1]
    # a run that stopped no clock cannot pass the check
    results["stopped_words"], results["stopped_errors"] = np.array([-1]), np.array([-1])
    assert not logic.evaluate(case, results)[0][1]
    del results["stopped_words"]
    with pytest.raises(ValueError, match="after the clock stop"):
        logic.evaluate(case, results)


# unreadable input fails
@pytest.mark.parametrize("text, message", [
    ("run_us 1\nexpect state active", "no params"),
    ("params tt\nexpect state active", "no run_us"),
    ("params tt\nrun_us 1", "no expectations"),
    ("params tt\nrun_us 1\nsideways 3\nexpect state active", "unknown key"),
    ("params tt\nrun_us 1\nexpect colour blue", "unknown expectation"),
    ("params tt\nrun_us 1\nskew_ui 1 2\nexpect state active", "takes 17"),
    ("params tt\nparams ss\nrun_us 1\nexpect state active", "twice"),
])
def test_case_errors(text, message):
    with pytest.raises(ValueError, match=message):
        logic.parse_case(text, "bad")


def test_case_values_must_be_numbers(params_file):
    with pytest.raises(ValueError, match="not a number"):
        make_case(params_file, "eye_mv forty\nexpect state active")
    with pytest.raises(ValueError, match="lane outside"):
        make_case(params_file, "dead_lanes 17\nexpect state active")


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        make_case(tmp_path / "nokit.txt", "expect state active")


@pytest.mark.parametrize("changes, message", [
    ({"long_rail_pulse_v": None}, "long_rail_pulse_v is missing"),
    ({"lanes": [16]}, "lanes is 16, not 17"),
    ({"lanes": [17, 17]}, "lanes has 2 values"),
    ({"long_rail_ripple_v": np.zeros(124)}, "not one clock period of 125"),
    ({"sampling_delay_s": np.arange(63) * 1e-12}, "not 64"),
    ({"line_delay_s": np.linspace(1e-10, 0, 64)}, "does not rise"),
])
def test_parameter_file_errors(tmp_path, changes, message):
    path = tmp_path / "params.txt"
    path.write_text(params_text(**changes))
    with pytest.raises(ValueError, match=message):
        logic.read_params(path)


def test_long_mode_set_without_short_keys(tmp_path):
    path = tmp_path / "long.txt"
    path.write_text(params_text(short_zeros_below_rail_v=None, short_pulse_v=None, short_crosstalk_v=None))
    assert "short_pulse_v" not in logic.read_params(path)
    assert make_case(path, "mode long\nexpect state active").mode == "long"
    with pytest.raises(ValueError, match="no short-mode keys"):
        make_case(path, "expect state active")
    with pytest.raises(ValueError, match="no short-mode keys"):
        make_case(path, "mode long\nwrite 5 mode 0\nexpect state active")
    with pytest.raises(ValueError, match="no short-mode keys"):
        logic.train(path, tmp_path / "train", mode="short")


def test_partial_short_keys_fail(tmp_path):
    path = tmp_path / "partial.txt"
    path.write_text(params_text(short_crosstalk_v=None))
    with pytest.raises(ValueError, match="not every short-mode key"):
        logic.read_params(path)


def test_garbled_parameter_lines():
    with pytest.raises(ValueError, match="announces 3"):
        logic.read_numbers("ui_s 3 1 2", "x")
    with pytest.raises(ValueError, match="not a number"):
        logic.read_numbers("ui_s 1 abc", "x")
    with pytest.raises(ValueError, match="not finite"):
        logic.read_numbers("ui_s 1 nan", "x")


def test_results_must_be_whole():
    good = "noise\nresult trim 1 21\nresult codes 2 3 4\nresult end 1 1\n"
    results = logic.read_results(good, "log")
    assert results["trim"][0] == 21
    assert list(results["codes"]) == [3, 4]
    with pytest.raises(ValueError, match="before their end"):
        logic.read_results("result trim 1 21\n", "log")
    with pytest.raises(ValueError, match="no result lines"):
        logic.read_results("", "log")
    with pytest.raises(ValueError, match="announces 2"):
        logic.read_results("result codes 2 3\nresult end 1 1\n", "log")
    with pytest.raises(ValueError, match="not a number"):
        logic.read_results("result trim 1 x\nresult end 1 1\n", "log")


def test_trace_lines():
    trace = logic.read_trace("trace 1000 2 20 31 0\nother\ntrace 2000 3 18 30 5\n", "log")
    assert trace.shape == (2, 5)
    assert trace[1, 4] == 5
    with pytest.raises(ValueError, match="five numbers"):
        logic.read_trace("trace 1000 2 20\n", "log")


def test_settings_carry_the_case(params_file):
    case = make_case(params_file, "mode long\ndead_lanes 3\nstuck rx_to_tx 2 held\nexpect state active")
    settings = logic.read_numbers(case.bench_settings(), "settings")
    assert list(settings["dead"]).count(1) == 1 and settings["dead"][3] == 1
    assert list(settings["stuck_rx_to_tx_s"]) == [pytest.approx(2e-6), -1]
    # the mode register is written just after the reset is released
    assert list(settings["writes"]) == [pytest.approx(70e-9), 0, 1]


def test_committed_cases_read():
    cases = logic.load_cases()
    assert len(cases) >= 12
    assert "repair_one_dead_lane" in [case.name for case in cases]


STUB = """`timescale 1ps / 1ps
module tx_logic #(parameter int LANES = 17) (
    input logic clk1, input logic clk2, input logic reset, input logic [255:0] payload,
    input logic [7:0] sideband_in, output logic [3:0] sideband_out, output logic [LANES*8-1:0] lane_bits,
    output logic long_mode);
    assign sideband_out = '0;
    assign lane_bits = '0;
    assign long_mode = 1'b0;
endmodule

module rx_logic #(parameter int LANES = 17) (
    input logic clk1, input logic reset, input logic [LANES-1:0] lane_clk2, input logic [LANES*8-1:0] lane_bits,
    input logic [LANES-1:0] lane_phase, output logic [LANES*6-1:0] deskew_code, output logic [5:0] trim_code,
    output logic long_mode, output logic [1:0] peak, output logic [7:0] sideband_out, input logic [3:0] sideband_in,
    output logic [255:0] payload, output logic payload_valid, output logic active, output logic failed,
    input logic reg_write, input logic reg_read, input logic [4:0] reg_address, input logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data, output logic reg_refused);
    logic held;
    always_ff @(posedge clk1 or posedge reset)
        if (reset) held <= 1'b0;
        else held <= 1'b1;
    assign deskew_code = '0;
    assign trim_code = {3'b000, 1'bz, 2'b00};
    assign long_mode = 1'b0;
    assign peak = '0;
    assign sideband_out = '0;
    assign payload = '0;
    assign payload_valid = 1'b0;
    assign active = held ? 1'b0 : 1'bx;
    assign failed = 1'b0;
    assign reg_read_data = '0;
    assign reg_refused = RELEASED;
endmodule
"""


@pytest.mark.parametrize("released, unknown", [("1'b0", 4), ("held ? 1'bx : 1'b0", 6)])
def test_reset_test_counts_unknown_bits(tmp_path, released, unknown):
    # a z trim bit, an active bit unknown only in reset, and a refusal bit unknown only after release, each
    # counted once in the receiving die with its lane clocks running and once in the one with no forwarded clock
    (tmp_path / "stub.sv").write_text(STUB.replace("RELEASED", released))
    vvp = tmp_path / "reset.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(vvp),
                             str(logic.ROOT / "tb" / "reset_bench.sv"), str(tmp_path / "stub.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert logic.reset_test(vvp, tmp_path) == unknown


def test_reset_test_needs_both_dies(tmp_path):
    bench = tmp_path / "half.sv"
    bench.write_text("module half; initial begin $display(\"unknown_outputs_clocked = 0\"); $finish; end endmodule\n")
    vvp = tmp_path / "half.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    with pytest.raises(ValueError, match="unknown_outputs_no_clock"):
        logic.reset_test(vvp, tmp_path)


@pytest.mark.parametrize("lines, end", [
    (["unknown_outputs_clocked = 0", "unknown_outputs_no_clock = 0", "garbage"], True),
    (["unknown_outputs_clocked = 0", "unknown_outputs_no_clock = x"], True),
    (["unknown_outputs_clocked = 0", "unknown_outputs_clocked = 0", "unknown_outputs_no_clock = 0"], True),
    (["unknown_outputs_clocked = 0", "unknown_outputs_no_clock = 0"], False),
])
def test_reset_test_refuses_a_garbled_log(tmp_path, lines, end):
    shown = " ".join(f"$display(\"{line}\");" for line in lines)
    bench = tmp_path / "garbled.sv"
    bench.write_text(f"module garbled; initial begin {shown}{' $finish;' if end else ''} end endmodule\n")
    vvp = tmp_path / "garbled.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    with pytest.raises(ValueError):
        logic.reset_test(vvp, tmp_path)


def test_line_merges_on_a_move_down_and_skips_on_a_move_up(tmp_path):
    # codes 60 and 4 of the typical table lie 2.01 UI apart: a move down merges two output edges and the
    # sampled PRBS7 runs on unbroken, a move up skips two bits. Only the seven checks that reach across
    # the gap can fail, and how many do depends on the bits skipped, which move with the sending logic's
    # latency; the gap always breaks at least one, because the seven checks are independent functions of
    # the PRBS7 state and that state is never zero. Both codes sample near the eye's late edge, where the
    # rail difference has its edge spikes, so the supply is held quiet: the rule under test is the line's.
    vvp = tmp_path / "hop.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(logic.ROOT / "tb"), "-s", "hop_check", "-o", str(vvp),
                             str(logic.ROOT / "tb" / "hop_check.sv"), str(logic.ROOT / "tb" / "link_model.sv"),
                             str(logic.ROOT / "rtl" / "prbs_gen.sv"), str(logic.ROOT / "rtl" / "ser16to8.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    (tmp_path / "settings.txt").write_text("noise_seed 1 5\n")
    values = logic.read_params(logic.PARAMS_FOLDER / "tb_tt.txt")
    values["long_rail_pulse_v"] = np.zeros_like(values["long_rail_pulse_v"])
    values["long_rail_ripple_v"] = np.zeros_like(values["long_rail_ripple_v"])
    lines = [f"{name} {len(numbers)} " + " ".join(f"{value:.9g}" for value in numbers)
             for name, numbers in values.items()]
    (tmp_path / "quiet.txt").write_text("\n".join(lines) + "\n")
    text = logic.run_vvp(vvp, tmp_path, ["+settings=settings.txt", "+params=quiet.txt"], timeout=300)
    results = logic.read_results(text, "hop check")
    assert results["steady_errors"][0] == 0
    assert results["down_errors"][0] == 0
    assert results["down_merged"][0] == 2
    assert 1 <= results["up_errors"][0] <= 7
    assert results["up_merged"][0] == 2
