"""Eyes at the slicer input by superposition of characterised edge responses."""
import numpy as np

from model import measure

UI = 62.5e-12
STEP = 0.5e-12
LATENCIES = (-1, 0, 1)

# open-circuit aggressor levels behind 50 ohm: main and post tails of each mode
AGGRESSOR_TAIL = {"long": (6e-3, 2e-3), "short": (4e-3, 0.0)}
AGGRESSOR_OHM = 50.0


def _responses(tau, rise, fall):
    tau = np.asarray(tau, dtype=float)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if tau.ndim != 1 or tau.size < 2 or rise.shape != tau.shape or fall.shape != tau.shape:
        raise ValueError("edge responses must be 1-D and as long as their time axis")
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("edge responses hold a non-finite sample")
    if np.any(np.diff(tau) <= 0):
        raise ValueError("edge response time must rise strictly")
    return tau, rise, fall


def superpose(deltas, start, ui, tau, rise, fall, t):
    """Sum of delta_k times the edge response launched at start + k*ui.

    A positive change takes the rising response and a negative one the falling response, each
    held at its last value after its record ends and zero before it begins.
    """
    tau, rise, fall = _responses(tau, rise, fall)
    deltas = np.asarray(deltas, dtype=float)
    t = np.asarray(t, dtype=float)
    if deltas.ndim != 1 or not np.all(np.isfinite(deltas)):
        raise ValueError("deltas must be a finite 1-D sequence")
    v = np.zeros_like(t)
    for index in np.nonzero(deltas)[0]:
        launch = start + index * ui
        after = t >= launch + tau[0]
        response = rise if deltas[index] > 0 else fall
        v[after] += deltas[index] * np.interp(t[after] - launch, tau, response, right=response[-1])
    return v


def victim_deltas(bits):
    """+1 and -1 at each change of the bit stream, the first bit held before it."""
    bits = measure._bit_array(bits, "victim bits").astype(float)
    return np.concatenate(([0.0], np.diff(bits)))


def aggressor_levels(bits, mode):
    """Open-circuit source voltage below the rail behind 50 ohm, with the previous bit taken as one at the start."""
    if mode not in AGGRESSOR_TAIL:
        raise ValueError(f"mode must be one of {sorted(AGGRESSOR_TAIL)}, got {mode!r}")
    bits = measure._bit_array(bits, "aggressor bits").astype(float)
    main, post = AGGRESSOR_TAIL[mode]
    previous = np.concatenate(([1.0], bits[:-1]))
    return -AGGRESSOR_OHM * (main * (1 - bits) + post * previous)


def extend_step(tau, step, tail_tau, tail):
    """Step response carried past its record by the passive channel's own slow tail.

    The driver has settled by the end of the transistor record, so what is left is the
    skin-effect creep of the line, scaled to the step's amplitude at the joint.
    """
    tau = np.asarray(tau, dtype=float)
    step = np.asarray(step, dtype=float)
    tail_tau = np.asarray(tail_tau, dtype=float)
    tail = np.asarray(tail, dtype=float)
    joint = tau[-1]
    if tail_tau[-1] <= joint:
        raise ValueError("the passive record must outlast the transistor step")
    reference = np.interp(joint, tail_tau, tail)
    if not reference > 0:
        raise ValueError("the passive step has not risen by the joint")
    later = tail_tau > joint
    scale = step[-1] / reference
    return (np.concatenate((tau, tail_tau[later])),
            np.concatenate((step, step[-1] + scale * (tail[later] - reference))))


def balance(tau, rise, fall):
    """Rising and falling steps brought to one settled swing, so a stream of edges cannot drift.

    The line of a short run is still settling from its initial state, and a drift common to both
    records ends them apart by twice its travel. Each record is corrected by a ramp over its
    own length, from nothing at its start to half the difference at its end.
    """
    tau = np.asarray(tau, dtype=float)
    swing = (rise[-1] + fall[-1]) / 2
    ramp = (tau - tau[0]) / (tau[-1] - tau[0])
    return rise + (swing - rise[-1]) * ramp, fall + (swing - fall[-1]) * ramp


def uniform(tau, response):
    """A response resampled on the STEP grid from its first sample to its last."""
    tau, response, _ = _responses(tau, response, response)
    grid = tau[0] + np.arange(int(np.floor((tau[-1] - tau[0]) / STEP + 1e-6)) + 1) * STEP
    return grid, np.interp(grid, tau, response)


def equaliser_impulse(tau, step_vv):
    """Impulse response of the equaliser on the STEP grid, one sample a STEP, from its step per volt.

    The step must start at its input edge (tau = 0) and be on the STEP grid.
    """
    tau, step_vv, _ = _responses(tau, step_vv, step_vv)
    if abs(tau[0]) > 1e-3 * STEP or np.any(np.abs(np.diff(tau) - STEP) > 1e-3 * STEP):
        raise ValueError("the equaliser's step must start at its edge and be sampled every STEP")
    return np.diff(np.concatenate(([0.0], step_vv)))


def equalised(impulse, response):
    """A response on the STEP grid through the equaliser, zero before the response's record."""
    response = np.asarray(response, dtype=float)
    return np.convolve(impulse, response)[:response.size]


def equalised_periodic(impulse, ripple):
    """One clk8 period of ripple through the equaliser, the ripple repeating before and after."""
    ripple = periodic(ripple)
    folded = np.zeros(ripple.size)
    np.add.at(folded, np.arange(impulse.size) % ripple.size, impulse)
    return np.real(np.fft.ifft(np.fft.fft(folded) * np.fft.fft(ripple)))


def periodic(ripple):
    """One clk8 period (2 UI) of ripple at the sampling step, from a launch edge."""
    ripple = np.asarray(ripple, dtype=float)
    if ripple.shape != (int(round(2 * UI / STEP)),) or not np.all(np.isfinite(ripple)):
        raise ValueError(f"ripple must hold one clk8 period of {int(round(2 * UI / STEP))} finite samples")
    return ripple


def ripple_wave(ripple, elapsed):
    """Periodic ripple at each time after a launch edge."""
    index = np.mod(np.round(np.asarray(elapsed) / STEP).astype(int), ripple.size)
    return ripple[index]


class Link:
    """Edge responses of one mode: victim steps at the slicer, crosstalk steps of each aggressor."""

    def __init__(self, mode, tau, rise, fall, low, crosstalk_tau, crosstalk, ripple):
        self.mode = mode
        self.tau, self.rise, self.fall = _responses(tau, rise, fall)
        self.low = float(low)
        self.ripple = periodic(ripple)
        if len(crosstalk) != 2:
            raise ValueError("two aggressor responses are needed")
        self.crosstalk_tau = np.asarray(crosstalk_tau, dtype=float)
        self.crosstalk = [np.asarray(response, dtype=float) for response in crosstalk]
        for response in self.crosstalk:
            _responses(self.crosstalk_tau, response, response)

    def peak_delay(self):
        """Time from the sending pad's edge to the middle of a lone bit at the slicer."""
        pulse = self.rise - np.interp(self.tau - UI, self.tau, self.rise, left=0.0)
        return float(self.tau[int(np.argmax(pulse))]) - UI / 2

    def victim_wave(self, victim, t, start=UI):
        """The victim's own bits and the clock lane's ripple, bit 0 launched as the rising edge of
        the step run was, so the ripple keeps its phase to the bits."""
        victim = measure._bit_array(victim, "victim bits")
        return self.low + victim[0] * self.rise[-1] + ripple_wave(self.ripple, t - start) + superpose(
            victim_deltas(victim), start, UI, self.tau, self.rise, self.fall, t)

    def crosstalk_wave(self, index, bits, phase, t, start=UI):
        levels = aggressor_levels(bits, self.mode)
        deltas = np.concatenate(([0.0], np.diff(levels)))
        response = self.crosstalk[index]
        return superpose(deltas, start + phase, UI, self.crosstalk_tau, response, response, t)

    def time_axis(self, victim, start=UI):
        return np.arange(0.0, start + (len(victim) + 2) * UI + self.peak_delay(), STEP)

    def waveform(self, victim, aggressors=(), phases=(0.0, 0.0), start=UI):
        """Slicer input over the whole stream; bit k leaves the sending pad at start + k*UI."""
        t = self.time_axis(victim, start)
        v = self.victim_wave(victim, t, start)
        for index, (bits, phase) in enumerate(zip(aggressors, phases)):
            v += self.crosstalk_wave(index, bits, phase, t, start)
        return t, v

    def eye(self, victim, aggressors=(), phases=(0.0, 0.0), skip=0, start=UI):
        """Eye height 0.5 UI wide as the lane measures it (model.measure.search_eye)."""
        t, v = self.waveform(victim, aggressors, phases, start)
        origin = start + self.peak_delay() - UI / 2
        return measure.search_eye(t, v, UI, victim, origin, LATENCIES, skip=skip)

    def phase_sweep(self, victim, aggressors, phases, skip=0, start=UI):
        """Eye height for each pair of aggressor phases, at the bit alignment found with both on
        the victim's clock; the aggressors do not move the victim's own bits."""
        found = self.eye(victim, aggressors, (0.0, 0.0), skip, start)
        t = self.time_axis(victim, start)
        base = self.victim_wave(victim, t, start)
        parts = [[self.crosstalk_wave(index, aggressors[index], phase, t, start) for phase in phases]
                 for index in range(2)]
        origin = start + self.peak_delay() - UI / 2
        heights = {}
        for first, phase1 in enumerate(phases):
            for second, phase2 in enumerate(phases):
                v = base + parts[0][first] + parts[1][second]
                heights[(phase1, phase2)] = measure.eye_height(t, v, UI, victim, found.start, origin=origin,
                                                               skip=skip).height_mv
        return heights


def worst(values):
    """Smallest value and its index; the first one wins a tie."""
    values = list(values)
    if not values:
        raise ValueError("nothing to choose the worst from")
    if not all(np.isfinite(value) for value in values):
        raise ValueError("a value to choose from is not finite")
    index = int(np.argmin(values))
    return values[index], index


def worst_phase_eye(heights):
    """Smallest eye of a phase sweep ({(phase1, phase2): height}) and the phases that gave it."""
    pairs = list(heights)
    height, index = worst([heights[pair] for pair in pairs])
    return height, pairs[index]
