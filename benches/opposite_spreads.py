#!/usr/bin/env python3
"""Record of the lane with the two dies' resistors spread apart, from make sweep-opposite-spreads."""
import datetime
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from decks.slice_netlist import UI, read_run  # noqa: E402
from model import ladder, measure  # noqa: E402

# the lane rows whose verdict, as signoff sim prints it, passes or fails a point
ROWS = ("prbs", "prbs_bits", "eye_long")
SHOWN = ("peak_code", "errors", "bits", "eye_height_mv", "eye_pad_mv", "deskew_code", "deskew_codes_spread",
         "trim_code")
CENTRE_COLUMNS = 5
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")
VERDICT = re.compile(r"^row (\w+), (.+?) on the \w+: (.*)$")


class Point:
    def __init__(self, corner, sending, receiving):
        self.corner = corner
        self.sending = float(sending)
        self.receiving = float(receiving)
        if not (0 < self.sending and 0 < self.receiving):
            raise ValueError(f"spreads must be positive, got {sending} and {receiving}")

    @classmethod
    def parse(cls, text):
        """corner:sending:receiving, as the Makefile lists them."""
        parts = text.split(":")
        if len(parts) != 3:
            raise ValueError(f"a point is corner:sending:receiving, got {text!r}")
        return cls(*parts)

    @property
    def run(self):
        return f"{self.corner}_tx{self.sending:g}_rx{self.receiving:g}"


def read_values(text):
    """The lane's `name = number` lines; a name printed twice or a value that is not a number fails."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in values:
            raise ValueError(f"{name} is printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise ValueError(f"{name} reads {word!r}") from None
    return values


def verdicts(text, rows=ROWS):
    """Failures among signoff's own verdicts on the rows; a row with no verdict is a failure."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match and match.group(1) in rows:
            found[match.group(1)] = (match.group(2), match.group(3))
    failures = []
    for name in rows:
        if name not in found:
            failures.append(f"row {name}: no verdict printed")
        elif found[name][0] != "met":
            failures.append(f"row {name} {found[name][0]}: {found[name][1]}")
    return failures


def run_folder(folder, point):
    """The one run folder that signoff made for the point's lane run."""
    found = sorted((folder / point.run / "spec/lane").glob(f"{point.corner}_*"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} lane run folders under {folder / point.run}, not one")
    return found[0]


def tap_below_rail_mv(run, trim):
    """The chosen trim tap below the receiving rail, from the model's ladder run of the point."""
    taps = ladder.read_taps((run / "ladder/ladder.log").read_text(errors="replace"))
    return 1e3 * taps[min(int(trim), len(taps) - 1)]


def eye_levels(t, v, bits, start, centre, width=0.5, points=33):
    """Lowest one and highest zero of v over the window `width` UI wide about the time centre,
    bit k occupying start + k*UI onwards."""
    bits = np.asarray(bits)
    offsets = (np.linspace(-0.5, 0.5, points) * width + np.arange(-2 * bits.size, 2 * bits.size)[:, None]) * UI
    times = (centre + offsets).ravel()
    index = np.floor((times - start) / UI).astype(int)
    keep = (times >= t[0]) & (times <= t[-1]) & (index >= 0) & (index < bits.size)
    samples = np.interp(times[keep], t, v)
    own = bits[index[keep]]
    if not (np.any(own == 1) and np.any(own == 0)):
        raise ValueError("the eye window holds no ones or no zeros")
    return float(samples[own == 1].min()), float(samples[own == 0].max())


def window_levels(t, aligned, sent, *signals):
    """Lowest one and highest zero of each signal over the 0.5 UI window of the eye of `aligned`,
    at the alignment and centre phase that the lane's eye search takes on it."""
    from benches import lane

    origin, latencies = lane.coarse_alignment(t, aligned, sent)
    eye = measure.search_eye(t, aligned, UI, sent, origin, latencies)
    centre = eye.start + np.mod(origin + eye.centre_ps * 1e-12 - eye.start, UI)
    return [eye_levels(t, signal, sent, eye.start, centre) for signal in signals]


def eye_centre(t, waves, sent):
    """(pad's eye centre below the receiving rail, pad's eye centre above the reference, slicer
    input's eye centre, time mean of the reference below the rail), in mV.

    waves maps the lane's saved names to their vectors. The pad's figures are taken at the pad eye's
    own alignment and centre phase, and the slicer input's (outp - outn) at its own, as the lane
    measures eye_pad_mv and eye_height_mv.
    """
    pad, vref, rail = waves["v(rx_pad)"], waves["v(vref)"], waves["v(vdd_rx)"]
    slicer = waves["v(outp)"] - waves["v(outn)"]
    (one, zero), (above_one, above_zero) = window_levels(t, pad, sent, pad - rail, pad - vref)
    [(slicer_one, slicer_zero)] = window_levels(t, slicer, sent, slicer)
    reference = np.trapezoid(rail - vref, t) / (t[-1] - t[0])
    return (-1e3 * (one + zero) / 2, 1e3 * (above_one + above_zero) / 2, 1e3 * (slicer_one + slicer_zero) / 2,
            1e3 * reference)


def lane_waves(run):
    """Time and the lane's saved vectors by name, read with the lane's own list of saves."""
    from benches import lane

    names = lane.LANE_SAVES.split()
    if len(names) != lane.LANE_VECTORS:
        raise ValueError(f"the lane saves {len(names)} vectors but reads {lane.LANE_VECTORS}")
    t, vectors = read_run(run / "lane/lane.txt", len(names), lane.SIM_END)
    return t, dict(zip(names, vectors))


def lane_centre(run):
    """eye_centre of a lane run's own waveforms from the start of its measurement."""
    from benches import lane

    t, waves = lane_waves(run)
    sent = measure.read_words((run / "lane/tx_words.txt").read_text().splitlines())
    keep = t >= lane.MEASURE_START
    return eye_centre(t[keep], {name: vector[keep] for name, vector in waves.items()}, sent)


def outcome(folder, point):
    """(values, centre figures, failures) of one point; a point that did not run is a failure.

    The centre figures are the chosen tap and the four of eye_centre, all in mV.
    """
    try:
        run = run_folder(folder, point)
        log = run / "command.log"
        text = log.read_text(errors="replace")
        values = read_values(text)
        failures = verdicts((folder / f"{point.run}.log").read_text(errors="replace"))
    except (OSError, ValueError) as error:
        return {}, (), [f"no lane figures: {error}"]
    if not values:
        lines = [line for line in text.splitlines() if line.strip()]
        return {}, (), failures + [f"the lane stopped: {lines[-1] if lines else 'empty log'} ({log})"]
    try:
        centre = (tap_below_rail_mv(run, values["trim_code"]),) + lane_centre(run)
    except (OSError, KeyError, ValueError, SystemExit) as error:
        return values, (), failures + [f"eye centre or tap not measured: {error}"]
    return values, centre, failures


def record(folder, points, date):
    lines = [
        "Transistor lane with the two dies' resistors spread apart (reviews R10 and R18)",
        "",
        f"Made by make sweep-opposite-spreads on {date}, each point as",
        "signoff sim signoff/slice.toml lane --corner CORNER --at wire=1 --at res_spread=SENDING "
        "--at rx_res_spread=RECEIVING",
        "at the corner's own rails and temperature, in build/spreads/CORNER_txSENDING_rxRECEIVING.",
        "The logic trained on the model characterised at the same spreads; the deskew and trim codes are "
        "the ones training chose.",
        "The lane measures its eye on the slicer input (outp - outn, behind the equaliser at the peaking code "
        "shown) and prints the eye at the pad beside it.",
        "The lane prints no vertical eye centre. The record takes it from each run's lane/lane.txt from 4 ns on, as "
        "the middle of the lowest one and the highest zero over the eye's 0.5 UI window: on the pad below the "
        "receiving rail and above the lane's reference (rx_pad - vref sample by sample), at the alignment and centre "
        "phase of the pad's eye, and on the slicer input at those of the lane's eye. The tap is the model's ladder "
        "run at the chosen trim code, the reference in the lane the time mean of vdd_rx - vref over the same window.",
        "A point passes when signoff's own verdict on rows " + ", ".join(ROWS) + " is met, as signoff sim "
        "printed it in build/spreads/CORNER_txSENDING_rxRECEIVING.log.",
        "The bits simulated at each point prove no low error rate; they show only that the lane "
        "closes with these codes.",
        "",
        "| corner | sending | receiving | peaking code | errors | bits | eye mV | eye at pad mV | deskew code "
        "| code spread | trim code | tap below rail mV | pad centre below rail mV | pad centre above reference mV "
        "| slicer input centre mV | reference in lane below rail mV | result |",
        "|---" * 17 + "|",
    ]
    failed = []
    for point in points:
        values, centre, failures = outcome(folder, point)
        cells = [point.corner, f"{point.sending:g}", f"{point.receiving:g}"]
        cells += [f"{values[name]:g}" if name in values else "-" for name in SHOWN]
        cells += [f"{figure:.1f}" for figure in centre] or ["-"] * CENTRE_COLUMNS
        cells.append("fail" if failures else "pass")
        lines.append("| " + " | ".join(cells) + " |")
        if failures:
            failed.append(f"{point.run}: " + "; ".join(failures))
    lines += ["", "Failing points:" if failed else "Failing points: none"]
    lines += [f"- {entry}" for entry in failed]
    return "\n".join(lines) + "\n", failed


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: opposite_spreads.py FOLDER RECORD POINT...")
    folder, target = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    points = [Point.parse(text) for text in argv[2:]]
    text, failed = record(folder, points, datetime.datetime.now(datetime.timezone.utc).date())
    target.write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
