#!/usr/bin/env python3
"""Parameter set of the logic testbench at one corner, run by `make tb-params` as the bench `tb_params`."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks.slice_netlist import Corner  # noqa: E402
from model import tb_params  # noqa: E402


def main():
    corner = Corner()
    figures = tb_params.run(corner, corner.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
