"""Model bench: characterise the blocks at the corner, then eyes, energy and the bathtub."""
import json

import numpy as np

from decks.peaking import CODES, reset_code
from decks.slice_netlist import LANES, TRIM_NOMINAL, TRIM_TAPS, Corner, prbs7
from model import bathtub, clock_timing, energy, eye
from model.characterise import MODES, characterise, cpu_of_children
from model.ladder import SOURCE as LADDER_SOURCE, characterise_ladder
from model.lane_model import UI, equaliser_step, link_of, rail_difference
from model.slicer import boxcar_width, characterise_slicer, largest

VICTIM_SEED = 0x7f
AGGRESSOR_SEEDS = (0x35, 0x5a)
PERIOD = 127
PHASES = tuple(np.arange(8) / 8 * UI)

# assumed: ngspice's transient is noiseless, so random jitter is stated, not simulated
RATE = 1e-12
RJ_RMS = 0.5e-12
OFFSET_SIGMAS = 3.0
TRIM_STEP = 5e-3


# The bathtub's clock runs stop the clock path 0.75 ns (six periods) after it has settled and replay
# that piece twice into the deskew table, which saves about 30 % of the CPU time of the lane's lengths
# (1.25 ns, three times). At tt, ss and ss with wire = 2 the largest step moved by 0.004 ps at most and
# the duty-cycle error rose by 0.14 to 0.26 %, since the clock's duty cycle is still settling.
CLOCK_SPAN = 0.75e-9
CLOCK_TILES = 2

# equaliser: peaking read at the bit rate's fundamental, and its step for the logic testbench
PEAKING_HZ = 8e9
TESTBENCH_STEP = UI / 16
TESTBENCH_SAMPLES = 128

# strongarm's sizing targets, for a budget without a characterised slicer
SLICER_TARGET = {"offset_sigma_v": np.sqrt(2) * 10e-3 / np.sqrt(24), "aperture_width_s": 4e-12,
                 "aperture_centre_s": 0.0, "noise_rms_v": 1.0e-3, "ctle_offset_sigma_v": 3e-3, "ctle_gain": 1.0,
                 "ctle_noise_rms_v": {code: 1.0e-3 for code in CODES}}


def patterns():
    count = 3 * PERIOD
    return prbs7(VICTIM_SEED, count), [prbs7(seed, count) for seed in AGGRESSOR_SEEDS]


def assumptions(slicer, clock, codes=None):
    """Noise, offset and jitter terms of the bathtub, the slicer's and the ctle's from their
    characterisation and the duty-cycle error and deskew step from the clock's (clock_terms).

    The ctle's noise is the largest at the peaking codes given, every characterised code without them.
    """
    slicer = SLICER_TARGET if slicer is None else slicer
    noise_by_code = slicer["ctle_noise_rms_v"]
    codes = sorted(noise_by_code) if codes is None else sorted(set(codes))
    if not codes or any(code not in noise_by_code for code in codes):
        raise ValueError(f"no ctle noise at codes {codes} (characterised at {sorted(noise_by_code)})")
    ctle_noise = max(noise_by_code[code] for code in codes)
    noise = float(np.hypot(slicer["noise_rms_v"], ctle_noise))
    if not np.isfinite(noise):
        raise ValueError(f"the ctle's noise {ctle_noise!r} is not finite")
    # the ctle's offset reaches the slicer's input through its gain at DC
    ctle_sigma = slicer["ctle_gain"] * slicer["ctle_offset_sigma_v"]
    if not (np.isfinite(ctle_sigma) and ctle_sigma >= 0):
        raise ValueError(f"the ctle's offset sigma {slicer['ctle_offset_sigma_v']!r} or gain {slicer['ctle_gain']!r}")
    sigma = float(np.hypot(slicer["offset_sigma_v"], ctle_sigma))
    offset = OFFSET_SIGMAS * sigma + TRIM_STEP / 2
    error, step = clock["duty_cycle_error"], clock["deskew_step_s"]
    if not (0 <= error < 0.5 and 0 < step < UI):
        raise ValueError(f"duty-cycle error {error!r} or deskew step {step!r} out of range")
    duty = error * 2 * UI
    return {"rate": RATE, "noise_rms_v": noise, "slicer_noise_rms_v": slicer["noise_rms_v"],
            "ctle_noise_rms_v": ctle_noise, "rj_rms_s": RJ_RMS, "offset_v": offset,
            "slicer_offset_sigma_v": slicer["offset_sigma_v"], "ctle_offset_sigma_at_slicer_v": ctle_sigma,
            "offset_sigma_v": sigma, "trim_step_v": TRIM_STEP,
            "aperture_s": boxcar_width(slicer["aperture_width_s"]), "aperture_centre_s": slicer["aperture_centre_s"],
            "duty_cycle_error": error, "dj_duty_s": duty, "deskew_step_s": step,
            "dj_pp_s": duty + step}


def clock_terms(timing):
    """Duty-cycle error and deskew step of the bathtub from the clock timing runs."""
    if not timing.duties:
        raise ValueError("the clock timing holds no duty cycle")
    return {"duty_cycle_error": clock_timing.duty_error(clock_timing.duty_cycles_at_codes(timing.duties)),
            "deskew_step_s": clock_timing.largest_step(timing.delays)}


def timing_margin(links, victim, aggressors, assumed):
    """Bathtub of each mode with the aggressors on the victim's clock; the narrower one."""
    results = []
    for mode in MODES:
        link = links[mode]
        found = link.eye(victim, aggressors, (0.0, 0.0), skip=PERIOD)
        t, v = link.waveform(victim, aggressors, (0.0, 0.0))
        lowest_one, highest_zero = bathtub.levels_by_phase(t, v, victim, found.start, UI, skip=PERIOD,
                                                           aperture=assumed["aperture_s"],
                                                           aperture_centre=assumed["aperture_centre_s"])
        results.append(bathtub.bathtub(lowest_one, highest_zero, UI, rate=assumed["rate"],
                                       noise_rms=assumed["noise_rms_v"], offset=assumed["offset_v"],
                                       rj_rms=assumed["rj_rms_s"], dj_pp=assumed["dj_pp_s"]))
    width, index = eye.worst([result.width_ui for result in results])
    return results[index], MODES[index]


SLICER_SOURCE = (
    "strongarm on reference_ladder at this corner, each slicer on its own unity-buffered copy of the ladder's "
    "reference behind the ladder's output resistance and 10 pF. Measured: the aperture "
    "(10 to 90% width and centre after the clock pin's mid-rail crossing) from a sweep of a step's time about "
    "the clock edge, about the ctle's output common mode (common_mode_v, from an operating point of the nominal "
    "ctle with its pad at the ladder's vref); the nominal threshold; and device_offset_v, each device's "
    "input-referred offset for one "
    "sigma of its own threshold, from a copy of the cell with that device alone shifted by two sigmas of "
    "10 mV/sqrt(fins). Estimated: offset_sigma_v, the root sum of squares of device_offset_v; noise_rms_v, "
    "sqrt(4kT/(gm T)) with gm from the input pair's operating point at common_mode_v and "
    "T = aperture_width_s / 0.8. aperture_s is that T, the window over which the bathtub averages the eye. "
    "ctle_offset_sigma_v is the ctle's pad-referred offset sigma, the root sum of squares of its devices' "
    "contributions found the same way from its DC transfer; the bathtub adds it, times ctle_gain, to the "
    "slicer's in root sum of squares. ctle_noise_rms_v is the noise of outp - outn at each code from a noise "
    "run of the nominal ctle with its pad at vref, averaged over aperture_s (its power density times "
    "sinc(f T)^2); the bathtub adds the largest at the modes' reset codes to noise_rms_v in root sum of squares.")


def largest_code(heights):
    """Peaking code with the largest eye ({code: height}); the lower code wins a tie."""
    codes = sorted(heights)
    if not codes:
        raise ValueError("no eye to choose a code from")
    if not all(np.isfinite(heights[code]) for code in codes):
        raise ValueError("an eye to choose from is not finite")
    return max(codes, key=lambda code: (heights[code], -code))


def peaking_db(tau, step_vv, frequency=PEAKING_HZ):
    """Gain at frequency over the gain at DC, in dB, from the equaliser's step per volt."""
    impulse = eye.equaliser_impulse(tau, step_vv)
    at = abs(np.sum(impulse * np.exp(-2j * np.pi * frequency * np.asarray(tau))))
    dc = abs(np.sum(impulse))
    if not dc > 0:
        raise ValueError("the equaliser's step settles at zero")
    return float(20 * np.log10(at / dc))


def testbench_step(tau, step_vv, step=TESTBENCH_STEP, count=TESTBENCH_SAMPLES):
    """The equaliser's response at 0, step, ..., to an input that ramps by 1 V over one step from 0.

    A testbench that joins its input's samples by straight lines then gets the equaliser's output
    on its own grid, the narrow peak of the step within each interval included.
    """
    tau = np.asarray(tau, dtype=float)
    step_vv = np.asarray(step_vv, dtype=float)
    area = np.concatenate(([0.0], np.cumsum((step_vv[1:] + step_vv[:-1]) / 2 * np.diff(tau))))

    def integral(times):
        inside = np.interp(times, tau, area, left=0.0)
        return np.where(times > tau[-1], area[-1] + step_vv[-1] * (times - tau[-1]), inside)

    times = np.arange(count) * step
    return [float(value) for value in (integral(times) - integral(times - step)) / step]


def lane_check(characterisation, mode):
    """Largest gap in V between the equaliser's output in the step run at the lane's code and the
    model's (the pad less the rail through the characterised step), over both edges, and that
    gap as a share of the output's settled swing.

    Both are averaged over one clk8 period first, because the slicers' kickback on the equaliser's
    outputs changes with their decisions and is left in the step run's record after its periodic
    part has been taken out.
    """
    code = characterisation["lane_codes"][mode]
    data = characterisation["modes"][mode]
    impulse = eye.equaliser_impulse(*equaliser_step(characterisation, mode, code))
    window = np.ones(int(round(2 * UI / eye.STEP))) / round(2 * UI / eye.STEP)
    gap = 0.0
    for edge in ("rise", "fall"):
        _, pad = eye.uniform(data["tau"], data["responses"]["slicer"][edge])
        _, direct = eye.uniform(data["tau"], data["responses"]["ctle"][edge])
        model = np.convolve(eye.equalised(impulse, pad), window, mode="valid")
        gap = max(gap, float(np.max(np.abs(model - np.convolve(direct, window, mode="valid")))))
    swing = float(data["responses"]["ctle"]["rise"][-1])
    return gap, gap / swing


def pulse_taps(tau, step, delay, before=1, after=10):
    """Pulse response of one bit, from its step, at UI spacing about the sampling instant."""
    pulse = step - np.interp(tau - UI, tau, step, left=0.0)
    instants = delay + UI / 2 + np.arange(-before, after + 1) * UI
    return [float(value) for value in np.interp(instants, tau, pulse)]


CTLE_SOURCE = (
    "characterised: ctle alone on ideal rails at this corner, the pad's ideal source stepping between the mode's "
    "pad levels after zeros and after ones from its step run, against vref at the ladder's nominal tap (rail less "
    "0.1 V), with 1 ps edges; the mean of the rising and falling change of outp - outn per volt of the step, from "
    "the edge's middle, at the mode's reset code. step_vv is that step's response to an input ramping by 1 V "
    f"over one step_s from 0, every step_s ({TESTBENCH_SAMPLES} samples), and dc_gain its settled value; "
    "small_signal_dc_gain is that of a 20 mV step about vref. The pulse and crosstalk taps of each mode are "
    "those of the pad less vref through the mode's step.")
CLOCK_SOURCE = (
    "characterised: the clock timing runs of model/clock_timing.py at this corner, nominal devices without "
    f"mismatch, the clock path's settled part {CLOCK_SPAN * 1e9:g} ns long and replayed {CLOCK_TILES} times "
    "into the deskew table. duty_cycles holds what was measured: clkout's high time (path_clkout) and the "
    "share of the period from clkout's rising edge to clkoutb's, the two slicers' sampling edges "
    "(path_slicer_clocks), in the settled part of the clock path run at code 0 with the lane's slicers and "
    "demux as loads, and clkout's high time at each code of the deskew table (table_codeN). duty_cycle_error "
    "is the largest distance from 50 % of either clock path figure moved by the table's change of duty cycle "
    "from code 0 to each of its codes.")
DESKEW_SOURCE = (
    "characterised: the largest step between neighbouring codes of the deskew table at this corner "
    "(model/clock_timing.py), whose delays are measured at codes 0, 16, 32, 48 and 63 and interpolated between "
    "them, so the step is the mean step of the table's steepest stretch and not a single code's step.")


def parameters(characterisation, links, assumed, slicer_figures, figures, rail_pp, ladder_taps, timing):
    if len(ladder_taps) != TRIM_TAPS:
        raise SystemExit(f"model: {len(ladder_taps)} ladder taps, not {TRIM_TAPS}")
    result = {"generated_by": ("generated by benches/model.py (signoff bench model) from block runs at this "
                               "corner; model/params/typical.json is the tt run with wire = 1, copied by "
                               "make model-params"),
              "corner": {key: characterisation[key] for key in
                         ("corner", "vdd", "rx_vdd", "res_spread", "cap_spread", "wire")},
              "modes": {}}
    for mode in MODES:
        data = characterisation["modes"][mode]
        link = links[mode]
        delay = link.peak_delay()
        slicer = data["responses"]["slicer"]
        tau = data["tau"]
        rise = slicer["rise"]
        swing = rise[-1]
        ten, ninety = (float(np.interp(level * swing, rise, tau)) for level in (0.1, 0.9))
        result["modes"][mode] = {
            "sending_levels_below_rail_v": {"zeros": data["tx_low"], "ones": data["tx_high"]},
            "receiving_low_against_rail_v": slicer["low"],
            "receiving_swing_v": float(swing),
            "receiving_edge_10_90_s": ninety - ten,
            "driver_delay_s": data["delay"],
            "pad_to_sample_delay_s": delay,
            "pulse_taps_v": pulse_taps(link.tau, link.rise, delay),
            "crosstalk_taps_v_per_v": [pulse_taps(link.crosstalk_tau, response, delay)
                                       for response in link.crosstalk],
            "rail_difference_pp_v": rail_pp[mode],
        }
    measured = ("offset_sigma_v", "offset_nominal_v", "device_offset_v", "aperture_width_s", "aperture_centre_s",
                "noise_rms_v", "pair_gm_s", "common_mode_v", "ctle_gain", "ctle_offset_sigma_v",
                "ctle_device_offset_v", "ctle_noise_rms_v")
    result["slicer"] = {**{name: slicer_figures[name] for name in measured}, "aperture_s": assumed["aperture_s"],
                        "source": SLICER_SOURCE}
    result["ladder"] = {"taps_below_rail_v": [float(tap) for tap in ladder_taps], "source": LADDER_SOURCE}
    result["deskew"] = {"step_s": assumed["deskew_step_s"],
                        "table_delays_s": {str(code): float(timing.delays[code]) for code in clock_timing.TABLE_CODES},
                        "source": DESKEW_SOURCE}
    result["clock"] = {"rj_rms_s": assumed["rj_rms_s"], "rj_source": "assumed",
                       "duty_cycle_error": assumed["duty_cycle_error"], "duty_cycles": timing.duties,
                       "source": CLOCK_SOURCE}
    result["supply"] = {"bumps_a_rail": 8, "bump_h": 25e-12, "bump_ohm": 10e-3, "decap_f": 1e-9,
                        "decap_ohm": 0.08, "lanes": LANES,
                        "note": "one lane's share of each die's network in the step runs, every lane switching alike"}
    ctle = characterisation["ctle"]
    result["ctle"] = {"step_s": TESTBENCH_STEP, "source": CTLE_SOURCE,
                      "output_cm_v": ctle["output_cm_v"], "current_a": ctle["current_a"]}
    for mode in MODES:
        code = characterisation["lane_codes"][mode]
        step = ctle["mode_step_vv"][mode][code]
        result["ctle"][mode] = {"code": code, "dc_gain": float(step[-1]), "small_signal_dc_gain": ctle["dc_gain"][code],
                                "step_vv": testbench_step(ctle["tau"], step)}
    result["energy_pj"] = {**characterisation["data_energy_pj"], **characterisation["clock_energy_pj"]}
    result["figures"] = figures
    return result


def rounded(value):
    """Six significant digits, so the parameter file reads as a table of figures."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def run(corner, folder):
    characterisation = characterise(corner, folder)
    slicer = characterise_slicer(corner, folder / "slicer")
    ladder_before = cpu_of_children()
    ladder_taps = characterise_ladder(corner, folder / "ladder")
    ladder_cpu = cpu_of_children() - ladder_before
    clock_before = cpu_of_children()
    try:
        timing = clock_timing.characterise_clock(corner, folder / "clock_timing",
                                                 end=clock_timing.CLOCK_SETTLED + CLOCK_SPAN, tiles=CLOCK_TILES)
        clock = clock_terms(timing)
    except ValueError as error:
        raise SystemExit(f"model: clock timing: {error}") from None
    clock_cpu = cpu_of_children() - clock_before
    codes = {mode: reset_code(mode) for mode in MODES}
    if characterisation["lane_codes"] != codes:
        raise SystemExit(f"model: lane decks ran at codes {characterisation['lane_codes']}, not {codes}")
    links = {mode: link_of(characterisation, mode, code=codes[mode]) for mode in MODES}
    pad_links = {mode: link_of(characterisation, mode) for mode in MODES}
    victim, aggressors = patterns()
    assumed = assumptions(slicer, clock, codes.values())
    figures = {}

    # every code on the victim's clock and at the aggressors' worst phase, then the pad for comparison
    eyes = {}
    for mode in MODES:
        for code in CODES:
            link = links[mode] if code == codes[mode] else link_of(characterisation, mode, code=code)
            found = link.eye(victim, aggressors, (0.0, 0.0), skip=PERIOD)
            height, phases = eye.worst_phase_eye(link.phase_sweep(victim, aggressors, PHASES, skip=PERIOD))
            eyes[(mode, code)] = found, height, phases
            figures[f"eye_height_{mode}_code{code}_mv"] = found.height_mv
            figures[f"eye_height_{mode}_code{code}_worst_phase_mv"] = height
        pad = pad_links[mode]
        figures[f"eye_height_{mode}_pad_mv"] = pad.eye(victim, aggressors, (0.0, 0.0), skip=PERIOD).height_mv
        figures[f"eye_height_{mode}_pad_worst_phase_mv"] = eye.worst_phase_eye(
            pad.phase_sweep(victim, aggressors, PHASES, skip=PERIOD))[0]

    # the rows, at each mode's reset code
    for mode in MODES:
        found, height, phases = eyes[(mode, codes[mode])]
        figures[f"eye_height_{mode}_mv"] = found.height_mv
        # the eye's middle at the equaliser's output, after the sending pad's edge that launched its bit
        delay = links[mode].peak_delay() - UI / 2 + found.centre_ps * 1e-12
        figures[f"eye_centre_{mode}_after_launch_ps"] = delay * 1e12
        figures[f"eye_height_{mode}_worst_phase_mv"] = height
        figures[f"worst_phase_{mode}_aggressor1_ps"] = phases[0] * 1e12
        figures[f"worst_phase_{mode}_aggressor2_ps"] = phases[1] * 1e12
    for mode in MODES:
        figures[f"ctle_code_{mode}"] = codes[mode]
        figures[f"ctle_code_{mode}_largest_worst_phase"] = largest_code(
            {code: figures[f"eye_height_{mode}_code{code}_worst_phase_mv"] for code in CODES})

    ctle = characterisation["ctle"]
    for code in CODES:
        figures[f"ctle_dc_gain_code{code}"] = ctle["dc_gain"][code]
        figures[f"ctle_peaking_code{code}_db"] = peaking_db(ctle["tau"], ctle["step_vv"][code])
    for mode in MODES:
        steps = ctle["mode_step_vv"][mode]
        low, high = ctle["mode_levels_v"][mode]
        figures[f"ctle_{mode}_step_mv"] = (high - low) * 1e3
        figures[f"ctle_{mode}_step_centre_above_vref_mv"] = (high + low) / 2 * 1e3
        figures[f"ctle_{mode}_step_dc_gain_pct"] = 100 * min(steps[code][-1] / ctle["dc_gain"][code] for code in CODES)
        figures[f"ctle_{mode}_step_peaking_db_change"] = min(
            peaking_db(ctle["tau"], steps[code]) - peaking_db(ctle["tau"], ctle["step_vv"][code]) for code in CODES)
    figures["ctle_rise_against_fall_vv"] = max(ctle["rise_fall_vv"].values())
    figures["ctle_output_cm_mv"] = ctle["output_cm_v"] * 1e3
    figures["ctle_current_ua"] = ctle["current_a"] * 1e6
    for mode in MODES:
        gap, share = lane_check(characterisation, mode)
        figures[f"ctle_lane_check_{mode}_mv"] = gap * 1e3
        figures[f"ctle_lane_check_{mode}_pct"] = share * 100

    rail_pp = {}
    for mode in MODES:
        t, v = rail_difference(characterisation, mode, victim)
        late = t > PERIOD * UI
        rail_pp[mode] = float(np.ptp(v[late]))
        figures[f"rail_difference_{mode}_mv"] = rail_pp[mode] * 1e3

    blocks = {**characterisation["data_energy_pj"], **characterisation["clock_energy_pj"]}
    for name in energy.DATA_LANE + energy.CLOCK_LANE:
        figures[f"energy_short_{name}_pj"] = blocks[name]
    figures["energy_short_pj"] = energy.short_energy_pj(blocks)

    result, mode = timing_margin(links, victim, aggressors, assumed)
    # measured, then estimated from the measured figures, then assumed
    figures["slicer_aperture_measured_ps"] = slicer["aperture_width_s"] * 1e12
    figures["slicer_aperture_centre_measured_ps"] = slicer["aperture_centre_s"] * 1e12
    figures["slicer_offset_nominal_measured_mv"] = slicer["offset_nominal_v"] * 1e3
    figures["slicer_device_offset_largest_measured_mv"] = largest(list(slicer["device_offset_v"].values())) * 1e3
    figures["slicer_pair_gm_measured_ms"] = slicer["pair_gm_s"] * 1e3
    figures["slicer_devices_measured"] = len(slicer["device_offset_v"])
    figures["slicer_common_mode_measured_mv"] = slicer["common_mode_v"] * 1e3
    figures["ctle_offset_sigma_estimated_mv"] = slicer["ctle_offset_sigma_v"] * 1e3
    for code, noise in slicer["ctle_noise_rms_v"].items():
        figures[f"ctle_noise_code{code}_measured_mv_rms"] = noise * 1e3
    for name, duty in timing.duties.items():
        figures[f"clock_duty_{name}_pct"] = duty * 100
    figures["clock_duty_error_pct"] = assumed["duty_cycle_error"] * 100
    figures["deskew_step_largest_ps"] = assumed["deskew_step_s"] * 1e12
    figures["slicer_offset_sigma_estimated_mv"] = slicer["offset_sigma_v"] * 1e3
    figures["slicer_noise_estimated_mv_rms"] = slicer["noise_rms_v"] * 1e3
    figures["bathtub_noise_mv_rms"] = assumed["noise_rms_v"] * 1e3
    figures["bathtub_offset_sigma_mv"] = assumed["offset_sigma_v"] * 1e3
    figures["bathtub_offset_mv"] = assumed["offset_v"] * 1e3
    figures["bathtub_aperture_ps"] = assumed["aperture_s"] * 1e12
    figures["assumed_rj_ps_rms"] = assumed["rj_rms_s"] * 1e12
    figures["bathtub_dj_duty_ps"] = assumed["dj_duty_s"] * 1e12
    figures["bathtub_dj_deskew_ps"] = assumed["deskew_step_s"] * 1e12
    figures["timing_q"] = result.q
    figures["timing_opening_width_ui"] = result.opening_width_ui
    figures["timing_margin_mode_long"] = 1 if mode == "long" else 0
    figures["timing_margin_ui"] = result.width_ui
    figures["ladder_tap_nominal_mv"] = ladder_taps[TRIM_NOMINAL] * 1e3
    figures["characterisation_cpu_s"] = characterisation["cpu"].seconds + slicer["cpu_s"] + ladder_cpu + clock_cpu
    for name, seconds in characterisation["cpu"].runs.items():
        figures[f"cpu_{name}_s"] = seconds
    for name, seconds in slicer["cpu_runs_s"].items():
        figures[f"cpu_slicer_{name}_s"] = seconds
    figures["cpu_ladder_s"] = ladder_cpu
    figures["cpu_clock_timing_s"] = clock_cpu

    (folder / "model_params.json").write_text(
        json.dumps(rounded(parameters(characterisation, links, assumed, slicer, figures, rail_pp, ladder_taps,
                                      timing)), indent=1) + "\n")
    return figures


def main():
    corner = Corner()
    figures = run(corner, corner.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
