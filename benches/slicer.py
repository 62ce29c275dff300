#!/usr/bin/env python3
"""StrongARM offset behind the ctle over fixed mismatch seeds, aperture and noise, run by signoff as the command
bench `slicer`."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks.slice_netlist import Corner, require  # noqa: E402
from model.slicer import (  # noqa: E402
    CELL, CTLE, CTLE_CODE, CTLE_STREAM, aperture_run, cell_lines, chain_offsets, ctle_operating_point, input_gm,
    ladder_operating_point, largest, mismatch_copy, noise_estimate, offset_statistics, series_residual)

SEEDS = tuple(range(1, 33))


def main():
    corner = Corner()
    folder = corner.folder
    temperature = float(require("SIGNOFF_TEMP")) + 273.15

    # seed k draws the slicer's copy and, from its own stream, the ctle's
    netlist = corner.netlist.read_text()
    slicer_copies = [mismatch_copy(cell_lines(netlist, CELL), f"{CELL}_seed{seed}", seed) for seed in SEEDS]
    ctle_copies = [mismatch_copy(cell_lines(netlist, CTLE), f"{CTLE}_seed{seed}", seed, CTLE_STREAM)
                   for seed in SEEDS]
    (folder / "cells.sp").write_text("".join(text for text, _ in slicer_copies + ctle_copies))
    ctle_masters = [CTLE] + [f"{CTLE}_seed{seed}" for seed in SEEDS]
    slicer_masters = [CELL] + [f"{CELL}_seed{seed}" for seed in SEEDS]

    ladder_levels = ladder_operating_point(corner, folder)
    ctle = ctle_operating_point(corner, folder, ctle_masters, ladder_levels["vref"])
    common_mode = ctle["common_mode"]

    # thresholds at the pad are the pair's, those at the slicer's input its own
    combined, own, hysteresis = chain_offsets(corner, folder, list(zip(ctle_masters, slicer_masters)),
                                              ladder_levels, ctle["start"], CTLE_CODE)
    worst, sigma = offset_statistics(own[1:])
    combined_worst, combined_sigma = offset_statistics(combined[1:])
    ctle_worst, ctle_sigma = offset_statistics(ctle["offsets"][1:])
    residual = series_residual(combined, ctle["offsets"], own, ctle["gains"])
    code_spread = largest(ctle["code_gains"] / ctle["gain"] - 1)

    width, centre = aperture_run(corner, folder, level=common_mode)
    gm = input_gm(corner, folder, level=common_mode)
    noise = noise_estimate(gm, width / 0.8, temperature)

    print(f"devices_with_mismatch = {slicer_copies[0][1]}")
    print(f"ctle_devices_with_mismatch = {ctle_copies[0][1]}")
    print(f"seeds = {len(SEEDS)}")
    print(f"ctle_code = {CTLE_CODE}")
    print(f"ctle_common_mode_v = {common_mode:.4f}")
    print(f"ctle_dc_gain = {ctle['gain']:.4f}")
    print(f"ctle_dc_gain_code_spread_pct = {code_spread * 100:.3f}")
    print(f"offset_nominal_mv = {own[0] * 1e3:.3f}")
    print(f"offset_mean_mv = {own[1:].mean() * 1e3:.3f}")
    print(f"hysteresis_worst_mv = {np.max(np.abs(hysteresis)) * 1e3:.3f}")
    print(f"ctle_offset_nominal_mv = {combined[0] * 1e3:.3f}")
    print(f"ctle_offset_mean_mv = {combined[1:].mean() * 1e3:.3f}")
    print(f"ctle_own_offset_worst_mv = {ctle_worst * 1e3:.3f}")
    print(f"ctle_series_residual_worst_mv = {largest(residual) * 1e3:.3f}")
    print(f"aperture_centre_ps = {centre * 1e12:.2f}")
    print(f"pair_gm_ms = {gm * 1e3:.3f}")
    print(f"offset_worst_mv = {worst * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"ctle_offset_worst_mv = {combined_worst * 1e3:.3f}")
    print(f"ctle_offset_sigma_mv = {combined_sigma * 1e3:.3f}")
    print(f"ctle_own_offset_sigma_mv = {ctle_sigma * 1e3:.3f}")
    print(f"aperture_ps = {width * 1e12:.2f}")
    print(f"noise_mv_rms = {noise * 1e3:.3f}")


if __name__ == "__main__":
    main()
