"""Eye width at a bit error rate from the noiseless eye and the assumed noise and jitter."""
import math
from typing import NamedTuple

import numpy as np
from model import measure


class Bathtub(NamedTuple):
    width_ui: float
    opening_width_ui: float
    q: float
    threshold_v: float


def q_of(rate):
    """Gaussian Q at which one tail holds `rate` of the samples, as for a slicer deciding each bit."""
    if not 0 < rate < 0.5:
        raise ValueError(f"bit error rate must lie in (0, 0.5), got {rate!r}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def levels_by_phase(t, v, bits, start, ui, *, skip=0, points=128, aperture=0.0, aperture_centre=0.0):
    """Lowest one and highest zero at each of `points` phases of the bit that starts at start + k*ui.

    The slicer is taken to average its input over `aperture` seconds about each instant plus
    aperture_centre, the middle of its window after its clock edge.
    """
    t, v = measure._trace(t, v, "bathtub waveform")
    bits = measure._bit_array(bits, "bits")
    if not (np.isfinite(ui) and ui > 0) or points < 8 or not aperture >= 0:
        raise ValueError("ui must be positive, points 8 or more and the aperture 0 or more")
    if not (math.isfinite(aperture_centre) and abs(aperture_centre) < ui):
        raise ValueError(f"the aperture centre must lie within a UI of the clock edge, got {aperture_centre!r}")
    if aperture > 0:
        step = float(np.median(np.diff(t)))
        grid = np.arange(t[0], t[-1], step)
        width = max(1, int(round(aperture / step)))
        v = np.convolve(np.interp(grid, t, v), np.ones(width) / width, mode="same")
        t = grid
    index = np.arange(skip, bits.size)
    fraction = np.arange(points) / points
    times = start + (index[:, None] + fraction[None, :]) * ui + aperture_centre
    inside = np.all((times >= t[0]) & (times <= t[-1]), axis=1)
    index, times = index[inside], times[inside]
    own = bits[index]
    if not (np.any(own == 1) and np.any(own == 0)):
        raise ValueError("the waveform covers no ones or no zeros")
    samples = np.interp(times, t, v)
    return samples[own == 1].min(axis=0), samples[own == 0].max(axis=0)


def bathtub(lowest_one, highest_zero, ui, *, rate, noise_rms, offset, rj_rms, dj_pp):
    """Eye width at `rate`: phases whose opening about a trimmed threshold clears the slicer
    offset and Q times the noise, less the sampling clock's deterministic jitter and Q times
    its random jitter on each side (dual Dirac).

    The threshold is the middle of the opening at its widest phase, where training trims the
    reference. The phases wrap at the bit's edge and the longest run of passing phases counts.
    """
    lowest_one = np.asarray(lowest_one, dtype=float)
    highest_zero = np.asarray(highest_zero, dtype=float)
    if lowest_one.ndim != 1 or lowest_one.shape != highest_zero.shape or lowest_one.size < 8:
        raise ValueError("levels must be 1-D, of one length, eight phases or more")
    if not (np.all(np.isfinite(lowest_one)) and np.all(np.isfinite(highest_zero))):
        raise ValueError("levels hold a non-finite value")
    for name, value in (("noise_rms", noise_rms), ("offset", offset), ("rj_rms", rj_rms), ("dj_pp", dj_pp)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be 0 or more, got {value!r}")
    q = q_of(rate)
    opening = lowest_one - highest_zero
    widest = int(np.argmax(opening))
    threshold = (lowest_one[widest] + highest_zero[widest]) / 2
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero) - offset - q * noise_rms
    passing = margin >= 0

    points = passing.size
    if passing.all():
        run = points
    else:
        run = longest = 0
        for value in np.concatenate((passing, passing)):
            run = run + 1 if value else 0
            longest = max(longest, run)
        run = min(longest, points)
    opening = run / points
    width = opening - (dj_pp + 2 * q * rj_rms) / ui
    return Bathtub(width, opening, q, threshold)
