#!/usr/bin/env python3
"""Word averages of the driver's supply current under PRBS7, after the driver bench's deck."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

WORD = 1e-9
WORDS = 16
# one nanosecond of start-up, then the inputs' edge centre (7.5 ps) and the driver's delay (11 to 14 ps)
FIRST_WORD = 1.02e-9
COLUMNS = ("bump", "clock", "far", "vdd", "vss", "pad")


def word_averages(t, current, start, word, count):
    """Mean of current over each of count windows word long from start, exact for piecewise-linear data."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be 1-D of one length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not (word > 0 and count >= 2):
        raise ValueError(f"need two words or more of positive length, got {count} of {word}")
    boundaries = start + word * np.arange(count + 1)
    if boundaries[0] < t[0] or boundaries[-1] > t[-1]:
        raise ValueError(f"words {boundaries[0]:.4e}..{boundaries[-1]:.4e} s lie outside the trace "
                         f"{t[0]:.4e}..{t[-1]:.4e} s")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    at = np.interp(boundaries, t, charge)
    return np.diff(at) / word


def deviation_pct(averages):
    """Largest distance of a word average from the mean of all of them, in % of that mean."""
    averages = np.asarray(averages, dtype=float)
    if averages.ndim != 1 or averages.size < 2 or not np.all(np.isfinite(averages)):
        raise ValueError("need two finite word averages or more")
    mean = averages.mean()
    if mean <= 0:
        raise ValueError(f"mean supply current {mean:.3e} A is not positive, so a sign is wrong")
    return float(np.max(np.abs(averages - mean)) / mean * 100)


def read_mode(folder, mode):
    path = folder / f"driver_prbs_{mode}.txt"
    if not path.exists():
        raise SystemExit(f"driver_words: {path} is missing, so the PRBS run of the deck did not finish")
    t, vectors = measure.read_wrdata(path, len(COLUMNS))
    return t, dict(zip(COLUMNS, vectors))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    stop = FIRST_WORD + WORDS * WORD
    rails = []
    figures = {}
    for mode in ("long", "short"):
        t, trace = read_mode(folder, mode)
        # the clock lane shares the bump in this bench, so its own meter is taken off
        driver_bump = trace["bump"] - trace["clock"]
        near = word_averages(t, driver_bump, FIRST_WORD, WORD, WORDS)
        if mode == "long":
            total = word_averages(t, driver_bump + trace["far"], FIRST_WORD, WORD, WORDS)
            figures["supply_deviation_long_pct"] = deviation_pct(total)
            figures["near_bump_deviation_long_pct"] = deviation_pct(near)
            figures["supply_long_word_mean_ma"] = total.mean() * 1e3
            figures["near_bump_long_word_mean_ma"] = near.mean() * 1e3
        else:
            figures["supply_deviation_short_pct"] = deviation_pct(near)
            figures["supply_short_word_mean_ma"] = near.mean() * 1e3
        rail = measure.Rail(mode, t, trace["vdd"], trace["vss"])
        figures[f"rail_ripple_{mode}_mv"] = measure.rail_ripple_mv([rail], FIRST_WORD, stop).mv
        rails.append(rail)

    ripple = measure.rail_ripple_mv(rails, FIRST_WORD, stop)
    figures["rail_ripple_mode"] = 0 if ripple.die == "long" else 1
    figures["rail_ripple_mv"] = ripple.mv
    figures["prbs_words"] = WORDS
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
