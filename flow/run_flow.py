"""Bench flow: each logic top through the kit's stock flow, then its figures on its final database."""
import argparse
import os
import pathlib
import resource
import shutil
import signal
import subprocess
import sys
import time
import tomllib

import reports

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
MEASURE = ROOT / "flow" / "measure.tcl"
LIMITS = ROOT / "signoff" / "slice.limits.toml"

TOPS = ("tx_logic", "rx_logic")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")

# kit libraries of each corner that the bench times, read from the flow and not from its CORNERS
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# Time-outs catch a hung tool; they are far above any step's measured time and decide no figure.
STEP_MINUTES = 60
MEASURE_MINUTES = 10


class FlowError(Exception):
    """A step that could not run to its end."""


def note(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def run(command, log, cwd, minutes, environment=None):
    """Run a tool with its output in log, in its own process group so that a time-out ends all of it."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} had not finished after {minutes} minutes; see {log}") from None
    if code != 0:
        raise FlowError(f"{' '.join(map(str, command[:2]))}... exited with {code}; see {log}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make(top, folder, target, log, minutes=STEP_MINUTES):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"DESIGN_NAME={top}",
         f"WORK_HOME={folder}", target], log, folder, minutes)


def step_logs(folder, top):
    return sorted((folder / "logs" / "asap7" / top / "base").glob("[0-9]_*.log"))


def run_flow(top, folder, through):
    """Run the stock flow's steps up to through; {step: (wall s, CPU s)}."""
    times = {}
    for step in STEPS[:STEPS.index(through) + 1]:
        started, cpu = time.monotonic(), cpu_seconds()
        make(top, folder, step, folder / f"make_{step}.log")
        times[step] = (time.monotonic() - started, cpu_seconds() - cpu)
        note(f"{top} {step} took {times[step][0]:.0f} s, {times[step][1]:.0f} CPU s")
    for log in step_logs(folder, top):
        wall, cpu, memory = reports.elapsed(log.read_text())
        note(f"{top} {log.stem}: {wall:.0f} s, {cpu:.0f} CPU s, {memory:.0f} MB at most")
    return times


def libraries(top, folder):
    """{corner: the kit's Liberty files} as the stock flow names them."""
    found = {}
    for corner, variable in CORNER_LIBRARIES.items():
        log = folder / "measure" / f"print_{variable}.log"
        make(top, folder, f"print-{variable}", log, MEASURE_MINUTES)
        found[corner] = reports.make_variable(log.read_text(), variable)
        missing = [path for path in found[corner] if not pathlib.Path(path).is_file()]
        if missing:
            raise FlowError(f"{variable} names {missing[0]}, which does not exist")
    return found


def measure(top, folder):
    """The top's figures on its final database and parasitics, one corner's libraries a session."""
    results = folder / "results" / "asap7" / top / "base"
    final = {kind: results / f"6_final.{kind}" for kind in ("odb", "sdc", "spef")}
    drc = folder / "reports" / "asap7" / top / "base" / "5_route_drc.rpt"
    route = folder / "logs" / "asap7" / top / "base" / "5_2_route.log"
    for path in (*final.values(), drc, route):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    work = folder / "measure"
    work.mkdir(exist_ok=True)

    figures = {"route_violations": reports.route_violations(drc.read_text(), route.read_text())}
    derates = []
    for corner, files in libraries(top, folder).items():
        mode = "power" if corner == "typical" else "timing"
        environment = os.environ | {
            "FLOW_LIBRARIES": " ".join(files), "FLOW_ODB": str(final["odb"]), "FLOW_SDC": str(final["sdc"]),
            "FLOW_SPEF": str(final["spef"]), "FLOW_MODE": mode, "FLOW_REPORT": str(work / f"{corner}.txt"),
            "FLOW_SDC_HELD": str(work / f"{corner}_held.sdc"), "FLOW_ANNOTATION": str(work / f"{corner}_annotation.txt"),
            "FLOW_POWER": str(work / "power.txt"), "FLOW_PORTS": str(work / f"{corner}_ports.txt")}
        run(["openroad", "-no_init", "-no_splash", "-exit", str(MEASURE)], work / f"{corner}.log", work,
            MEASURE_MINUTES, environment)
        written = [work / f"{corner}.txt", work / f"{corner}_held.sdc"]
        written.append(work / ("power.txt" if mode == "power" else f"{corner}_ports.txt"))
        for path in written:
            if not path.is_file():
                raise FlowError(f"the {corner} session wrote no {path.name}; see {work / corner}.log")
        derates.append(reports.derate_pct((work / f"{corner}_held.sdc").read_text()))
        values = reports.measured((work / f"{corner}.txt").read_text(), mode)
        if mode == "timing":
            loose = reports.unconstrained_ports((work / f"{corner}_ports.txt").read_text(),
                                                (work / f"{corner}_held.sdc").read_text())
            if loose:
                raise FlowError(f"{top} has ports with no delay and no false path: {', '.join(loose[:8])}")
            figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
            figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
        else:
            figures |= values
            figures["power_tt_mw"] = 1e3 * reports.total_power_w((work / "power.txt").read_text())
    figures["derate_pct"] = min(derates)
    return figures


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:d}" if isinstance(value, int) else f"{prefix}{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    parser.add_argument("--tops", nargs="+", choices=TOPS, default=list(TOPS))
    parser.add_argument("--through", choices=STEPS, default=STEPS[-1],
                        help="last step; before finish nothing is measured")
    args = parser.parse_args(argv)

    try:
        rows = reports.flow_rows(tomllib.loads(LIMITS.read_text()))
        if shutil.which("openroad") is None or shutil.which("make") is None:
            raise FlowError("openroad or make is not on the path")
        measured = {}
        for top in args.tops:
            folder = args.work.resolve() / top
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            started, cpu = time.monotonic(), cpu_seconds()
            run_flow(top, folder, args.through)
            if args.through != STEPS[-1]:
                note(f"{top} ran through {args.through} only, so nothing of it is measured")
                continue
            figures = measure(top, folder)
            figures["minutes"] = (time.monotonic() - started) / 60
            figures["cpu_minutes"] = (cpu_seconds() - cpu) / 60
            measured[top] = figures
            print_figures(figures, f"{top}_")
            failing = reports.failing_rows(figures, rows)
            others = args.tops[args.tops.index(top) + 1:]
            if failing and others:
                note(f"{top} fails {', '.join(failing)}, so the worst over both tops fails already; "
                     f"{', '.join(others)} was not run")
                break
        if measured:
            note("power at tt is vectorless: every data input makes 0.1 transitions a word clock cycle")
            print_figures(reports.worst(measured))
    except (FlowError, reports.ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
