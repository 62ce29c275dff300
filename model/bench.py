"""Model bench: characterise the blocks at the corner, then eyes, energy and the bathtub."""
import json

import numpy as np

from decks.slice_netlist import LANES, TRIM_NOMINAL, TRIM_TAPS, Corner, prbs7
from model import bathtub, clock_timing, energy, eye
from model.characterise import MODES, characterise, cpu_of_children
from model.ladder import SOURCE as LADDER_SOURCE, characterise_ladder
from model.lane_model import UI, link_of, rail_difference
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

# strongarm's sizing targets, for a budget without a characterised slicer
SLICER_TARGET = {"offset_sigma_v": np.sqrt(2) * 10e-3 / np.sqrt(24), "aperture_width_s": 4e-12,
                 "aperture_centre_s": 0.0, "noise_rms_v": 1.0e-3}


def patterns():
    count = 3 * PERIOD
    return prbs7(VICTIM_SEED, count), [prbs7(seed, count) for seed in AGGRESSOR_SEEDS]


def assumptions(slicer, clock):
    """Noise, offset and jitter terms of the bathtub, the slicer's from its characterisation and the
    duty-cycle error and deskew step from the clock's (clock_terms)."""
    slicer = SLICER_TARGET if slicer is None else slicer
    offset = OFFSET_SIGMAS * slicer["offset_sigma_v"] + TRIM_STEP / 2
    error, step = clock["duty_cycle_error"], clock["deskew_step_s"]
    if not (0 <= error < 0.5 and 0 < step < UI):
        raise ValueError(f"duty-cycle error {error!r} or deskew step {step!r} out of range")
    duty = error * 2 * UI
    return {"rate": RATE, "noise_rms_v": slicer["noise_rms_v"], "rj_rms_s": RJ_RMS, "offset_v": offset,
            "slicer_offset_sigma_v": slicer["offset_sigma_v"], "trim_step_v": TRIM_STEP,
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
    "the clock edge; the nominal threshold; and device_offset_v, each device's input-referred offset for one "
    "sigma of its own threshold, from a copy of the cell with that device alone shifted by two sigmas of "
    "10 mV/sqrt(fins). Estimated: offset_sigma_v, the root sum of squares of device_offset_v; noise_rms_v, "
    "sqrt(4kT/(gm T)) with gm from the input pair's operating point and T = aperture_width_s / 0.8. "
    "aperture_s is that T, the window over which the bathtub averages the eye.")


def pulse_taps(tau, step, delay, before=1, after=10):
    """Pulse response of one bit, from its step, at UI spacing about the sampling instant."""
    pulse = step - np.interp(tau - UI, tau, step, left=0.0)
    instants = delay + UI / 2 + np.arange(-before, after + 1) * UI
    return [float(value) for value in np.interp(instants, tau, pulse)]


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
                "noise_rms_v", "pair_gm_s")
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
    links = {mode: link_of(characterisation, mode) for mode in MODES}
    victim, aggressors = patterns()
    assumed = assumptions(slicer, clock)
    figures = {}

    for mode in MODES:
        found = links[mode].eye(victim, aggressors, (0.0, 0.0), skip=PERIOD)
        figures[f"eye_height_{mode}_mv"] = found.height_mv
        # the eye's middle at the receiving pad, after the sending pad's edge that launched its bit
        delay = links[mode].peak_delay() - UI / 2 + found.centre_ps * 1e-12
        figures[f"eye_centre_{mode}_after_launch_ps"] = delay * 1e12
    for mode in MODES:
        height, phases = eye.worst_phase_eye(links[mode].phase_sweep(victim, aggressors, PHASES, skip=PERIOD))
        figures[f"eye_height_{mode}_worst_phase_mv"] = height
        figures[f"worst_phase_{mode}_aggressor1_ps"] = phases[0] * 1e12
        figures[f"worst_phase_{mode}_aggressor2_ps"] = phases[1] * 1e12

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
    for name, duty in timing.duties.items():
        figures[f"clock_duty_{name}_pct"] = duty * 100
    figures["clock_duty_error_pct"] = assumed["duty_cycle_error"] * 100
    figures["deskew_step_largest_ps"] = assumed["deskew_step_s"] * 1e12
    figures["slicer_offset_sigma_estimated_mv"] = slicer["offset_sigma_v"] * 1e3
    figures["slicer_noise_estimated_mv_rms"] = slicer["noise_rms_v"] * 1e3
    figures["bathtub_noise_mv_rms"] = assumed["noise_rms_v"] * 1e3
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
