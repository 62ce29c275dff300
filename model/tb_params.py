"""Parameter set of the logic testbench's real-number models, from a corner's characterisation."""
import numpy as np

from decks.slice_netlist import LANES
from model import characterise, clock_timing, eye
from model.characterise import cpu_of_children
from model.eye import AGGRESSOR_TAIL, AGGRESSOR_OHM, UI
from model.lane_model import link_of, rail_difference

STEP = UI / 16
SAMPLES = 256
CODES = 64
TAPS = 41
CLOCK_PERIOD = 2 * UI

# The short channel is 14 mm shorter than the long one at 6.5 ps/mm, and the forwarded clock's channel
# with it, so against the clock the short-mode data arrives that much later than the long-mode data does.
SHORT_CLOCK_LEAD = 14 * 6.5e-12

# vref's settling after a one-tap trim step at the worst corner, from the reference ladder bench at ss
# (10 pF behind about 4 kohm); the full range takes 2.6 times as long
LADDER_SETTLE = 91e-9


def linear_step(tau, rise, fall):
    """Rising and falling step responses averaged into the one step of a linear lane."""
    return (np.asarray(rise, dtype=float) + np.asarray(fall, dtype=float)) / 2


def sampled(tau, response, origin, step=STEP, count=SAMPLES):
    """Response launched at origin, on the grid 0, step, ..., zero before its record, held after it."""
    grid = np.arange(count) * step - origin
    return np.interp(grid, tau, response, left=0.0, right=response[-1])


def pulse_of_step(step_wave, step=STEP):
    """Pulse of one bit from its step on a grid of `step`, one UI a bit."""
    shift = int(round(UI / step))
    if abs(shift * step - UI) > 1e-15:
        raise ValueError("the grid must hold a whole number of samples a UI")
    delayed = np.concatenate((np.zeros(shift), step_wave[:-shift]))
    return step_wave - delayed


def crosstalk_pulse(step_wave, mode, step=STEP):
    """Victim's response to one isolated one bit on an aggressor, from its step per volt of source.

    The aggressor's source below the rail is -50 ohm (main (1 - b) + post b_prev), linear in the bits, so
    a lone one steps it by +50 main at its edge, by -50 (main + post) one UI later and by +50 post after
    two UI.
    """
    main, post = AGGRESSOR_TAIL[mode]
    shift = int(round(UI / step))

    def later(count):
        return np.concatenate((np.zeros(count * shift), step_wave[:step_wave.size - count * shift]))

    return AGGRESSOR_OHM * (main * step_wave - (main + post) * later(1) + post * later(2))


def mode_responses(characterisation, mode, origin):
    """Zeros level below the receiving rail, the bit's pulse and the neighbour's crosstalk pulse.

    origin is the sending pad's edge after the sending clk8 edge that launches the bit.
    """
    link = link_of(characterisation, mode, signal="slicer")
    step = sampled(link.tau, linear_step(link.tau, link.rise, link.fall), origin)
    crosstalk = np.mean([sampled(link.crosstalk_tau, response, origin) for response in link.crosstalk], axis=0)
    return -link.low, pulse_of_step(step), crosstalk_pulse(crosstalk, mode)


def rising_edge_phase(step_delay, rise_input):
    """Step run's rising data edge after the rising sending clk8 edge before it, in s within [0, 2 UI)."""
    if not np.isfinite(step_delay):
        raise ValueError(f"step run delay {step_delay!r} cannot place the edge")
    return float(np.mod(rise_input + step_delay - clock_timing.CLK8_EDGE, CLOCK_PERIOD))


def rail_responses(characterisation, origin, rising_phase):
    """Sending rail against the receiving rail in long mode, from the step run of one lane on its share of
    both dies' bumps and decap: the pulse of one bit launched at the grid's start, and the periodic part
    over one clk8 period from a rising sending clk8 edge.

    origin is the sending pad's edge after the clk8 edge that launches the bit, rising_phase the step run's
    rising data edge after the rising clk8 edge before it, where the periodic part's record begins.
    """
    data = characterisation["modes"]["long"]
    if "rails" not in data["responses"]:
        raise ValueError("the long characterisation holds no rails responses")
    rails = data["responses"]["rails"]
    rise, fall = eye.balance(data["tau"], rails["rise"], rails["fall"])
    pulse = pulse_of_step(sampled(data["tau"], linear_step(data["tau"], rise, fall), origin))
    ripple = eye.periodic(rails["ripple"])
    grid = np.arange(int(round(CLOCK_PERIOD / STEP))) * STEP
    periodic = np.interp(np.mod(grid - rising_phase, CLOCK_PERIOD), np.arange(ripple.size) * eye.STEP, ripple,
                         period=CLOCK_PERIOD)
    return pulse, periodic


def sampling_delays(timing, aperture_centre):
    """Even slicer's sampling instant after the sending clk8 edge at every code."""
    return timing.slicer_clocks["even"] + np.asarray(timing.delays) + aperture_centre


def line_delays(timing):
    """deskew_line's input-to-output delay at every code, its code-0 lag taken within one period."""
    if not np.isfinite(timing.line_lag):
        raise ValueError("the clock timing carries no line lag at code 0")
    return timing.line_lag + np.asarray(timing.delays)


def parameter_lines(corner, characterisation, timing, slicer, taps, jitter_rms, taps_source):
    modes = [mode for mode in ("long", "short") if mode in characterisation["modes"]]
    if "long" not in modes:
        raise ValueError("the characterisation holds no long mode")
    lines = [f"# generated by model/tb_params.py from block runs at {corner.name} (wire = {corner.wire:g}); "
             "do not edit",
             f"# modes: {' '.join(modes)}; ladder taps: {taps_source}; slicer from its characterisation at the corner",
             f"# jitter assumed, {jitter_rms * 1e12:.2f} ps rms; rails from the long step run on one lane's share "
             "of both dies' bumps and decap"]

    def line(name, values):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if not np.all(np.isfinite(values)):
            raise ValueError(f"parameter {name} is not finite")
        lines.append(f"{name} {values.size} " + " ".join(f"{value:.6g}" for value in values))

    line("ui_s", UI)
    line("step_s", STEP)
    for mode in modes:
        launch = clock_timing.data_launch(characterisation["modes"][mode]["delay"], characterise.RISE_INPUT)
        origin = launch + (SHORT_CLOCK_LEAD if mode == "short" else 0.0)
        zeros, pulse, crosstalk = mode_responses(characterisation, mode, origin)
        line(f"{mode}_zeros_below_rail_v", zeros)
        line(f"{mode}_pulse_v", pulse)
        line(f"{mode}_crosstalk_v", crosstalk)
        if mode == "long":
            rising = rising_edge_phase(characterisation["modes"][mode]["delay"], characterise.RISE_INPUT)
            rail_pulse, rail_ripple = rail_responses(characterisation, origin, rising)
            line("long_rail_pulse_v", rail_pulse)
            line("long_rail_ripple_v", rail_ripple)
    delays = sampling_delays(timing, slicer["aperture_centre_s"])
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the sampling delays are not monotonic")
    line("sampling_delay_s", delays)
    line("line_delay_s", line_delays(timing))
    line("clock_period_s", CLOCK_PERIOD)
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise ValueError(f"the ladder needs {TAPS} taps, got {taps.shape}")
    line("ladder_tap_below_rail_v", taps)
    line("ladder_settle_s", LADDER_SETTLE)
    line("slicer_offset_sigma_v", slicer["offset_sigma_v"])
    line("slicer_noise_rms_v", slicer["noise_rms_v"])
    line("clock_jitter_rms_s", jitter_rms)
    line("lanes", LANES)
    return lines


def rail_difference_pp(characterisation, victim, skip):
    t, v = rail_difference(characterisation, "long", victim)
    return float(np.ptp(v[t > skip * UI]))


def write(path, corner, characterisation, timing, slicer, taps, jitter_rms=0.5e-12, victim=None, skip=127):
    """Write the parameter file, the ladder's taps as characterised at the corner."""
    lines = parameter_lines(corner, characterisation, timing, slicer, taps, jitter_rms, "characterised at the corner")
    if victim is not None:
        value = rail_difference_pp(characterisation, victim, skip)
        lines.append(f"rail_difference_pp_v 1 {value:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(corner, folder):
    """Characterise the corner for the testbench and write folder/tb_params.txt; returns figures."""
    from model import bench, ladder, slicer as slicer_model

    before = cpu_of_children()
    characterisation = characterise.characterise(corner, folder, energy=False)
    slicer = slicer_model.characterise_slicer(corner, folder / "slicer")
    taps = ladder.characterise_ladder(corner, folder / "ladder")
    try:
        timing = clock_timing.characterise_clock(corner, folder / "clock")
        victim, _ = bench.patterns()
        write(folder / "tb_params.txt", corner, characterisation, timing, slicer, taps=taps,
              jitter_rms=bench.RJ_RMS, victim=victim, skip=bench.PERIOD)
    except ValueError as error:
        raise SystemExit(f"tb_params: {error}") from None
    return {"deskew_range_model_ps": float(timing.delays[-1]) * 1e12,
            "deskew_step_max_model_ps": float(np.max(np.diff(timing.delays))) * 1e12,
            "ladder_tap_nominal_mv": taps[20] * 1e3,
            "slicer_offset_sigma_mv": slicer["offset_sigma_v"] * 1e3,
            "characterisation_cpu_s": cpu_of_children() - before}
