#!/usr/bin/env python3
"""StrongARM offset over fixed mismatch seeds, aperture and noise, run by signoff as the command bench `slicer`."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks.slice_netlist import Corner, require  # noqa: E402
from model.slicer import (  # noqa: E402
    CELL, aperture_run, cell_lines, input_gm, ladder_operating_point, mismatch_copy, noise_estimate,
    offset_statistics, offsets)

SEEDS = tuple(range(1, 33))


def main():
    corner = Corner()
    folder = corner.folder
    temperature = float(require("SIGNOFF_TEMP")) + 273.15

    lines = cell_lines(corner.netlist.read_text(), CELL)
    copies = [mismatch_copy(lines, f"{CELL}_seed{seed}", seed) for seed in SEEDS]
    (folder / "cells.sp").write_text("".join(text for text, _ in copies))

    ladder_levels = ladder_operating_point(corner, folder)
    masters = [CELL] + [f"{CELL}_seed{seed}" for seed in SEEDS]
    thresholds, hysteresis = offsets(corner, folder, masters, ladder_levels)
    nominal = thresholds[0]
    seeded = thresholds[1:]
    worst, sigma = offset_statistics(seeded)

    width, centre = aperture_run(corner, folder)
    gm = input_gm(corner, folder)
    noise = noise_estimate(gm, width / 0.8, temperature)

    print(f"devices_with_mismatch = {copies[0][1]}")
    print(f"seeds = {len(SEEDS)}")
    print(f"offset_nominal_mv = {nominal * 1e3:.3f}")
    print(f"offset_mean_mv = {seeded.mean() * 1e3:.3f}")
    print(f"hysteresis_worst_mv = {np.max(np.abs(hysteresis)) * 1e3:.3f}")
    print(f"aperture_centre_ps = {centre * 1e12:.2f}")
    print(f"pair_gm_ms = {gm * 1e3:.3f}")
    print(f"offset_worst_mv = {worst * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"aperture_ps = {width * 1e12:.2f}")
    print(f"noise_mv_rms = {noise * 1e3:.3f}")


if __name__ == "__main__":
    main()
