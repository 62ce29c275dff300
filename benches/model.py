#!/usr/bin/env python3
"""Real-number model of the slice at one corner, run by signoff as the command bench `model`."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.bench import main  # noqa: E402

if __name__ == "__main__":
    main()
