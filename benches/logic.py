"""Self-checking logic bench: every case of tests/cases/logic on the real-number models, and the reset test."""
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402

# one Icarus run a core; the cases are independent, and in CI the bench shares the machine with the others
JOBS = min(8, os.cpu_count() or 1)

# a long-mode case at tt whose lanes send PRBS7 in step while they train
RAIL_CASE = "repair_one_dead_lane"


def rail_figures(text, source):
    """Rail difference that a case measured with every lane in step and the model's figure, in mV, and the
    edges measured; a log without them raises ValueError."""
    results = logic.read_results(text, source)
    for name in ("rail_difference_pp_v", "rail_difference_model_pp_v", "rail_measured_edges"):
        if name not in results:
            raise ValueError(f"{source}: no {name}")
    edges = int(results["rail_measured_edges"][0])
    if edges < 1:
        raise ValueError(f"{source}: no edge with every lane in step was measured")
    return results["rail_difference_pp_v"][0] * 1e3, results["rail_difference_model_pp_v"][0] * 1e3, edges


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        outcome = logic.run_bench(folder, jobs=JOBS, names=sys.argv[1:] or None)
    except ValueError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # each failed check, then the figures
    failures = 0
    for name, checks in outcome["checks"].items():
        missed = [check for check in checks if not check[1]]
        failures += len(missed)
        for label, _, detail in missed:
            print(f"logic: case {name}: {label} missed ({detail})", file=sys.stderr)
    for error in outcome["errors"]:
        print(f"logic: {error}", file=sys.stderr)
    rail_error = None
    if RAIL_CASE in outcome["cpu_s"]:
        log = folder / RAIL_CASE / "log.txt"
        try:
            measured, model, edges = rail_figures(log.read_text(errors="replace"), str(log))
            print(f"logic: case {RAIL_CASE}: rail_difference_long_mv = {measured:.2f} over {edges} edges with every "
                  f"lane in step, against the model's {model:.2f}", file=sys.stderr)
        except (OSError, ValueError) as error:
            rail_error = f"case {RAIL_CASE}: rail difference not read: {error}"
            print(f"logic: {rail_error}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(outcome['cpu_s'])}")
    if outcome["reset_unknown_outputs"] is not None:
        print(f"reset_unknown_outputs = {outcome['reset_unknown_outputs']}")
    if outcome.get("train_repair_us") is not None:
        print(f"train_repair_us = {outcome['train_repair_us']:.3f}")
    else:
        print("logic: repair_one_dead_lane reached no activation, so train_repair_us is not printed", file=sys.stderr)
    for name, checks in outcome["checks"].items():
        print(f"case_{name}_failures = {sum(1 for check in checks if not check[1])}")
    for name, seconds in outcome["cpu_s"].items():
        print(f"logic: case {name} took {seconds:.0f} s", file=sys.stderr)
    print(f"logic: bench took {time.monotonic() - started:.0f} s", file=sys.stderr)
    if outcome["errors"] or outcome["reset_unknown_outputs"] is None or rail_error is not None:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
