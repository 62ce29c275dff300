#!/usr/bin/env python3
"""Record of the lane with the two dies' resistors spread apart, from make sweep-opposite-spreads."""
import datetime
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ladder  # noqa: E402

LIMITS = ROOT / "signoff/slice.limits.toml"
# the lane rows that judge a point, and the lane's figure for each
ROWS = ("prbs", "prbs_bits", "eye_long")
SHOWN = ("errors", "bits", "eye_height_mv", "deskew_code", "deskew_codes_spread", "trim_code")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")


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


def lane_rows(path=LIMITS):
    """(figure, min, max) of each judging row, from the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    found = {}
    for name in ROWS:
        if name not in rows:
            raise ValueError(f"{path} has no row {name}")
        row = rows[name]
        bench, _, figure = row["figure"].partition(".")
        if bench != "lane" or not figure:
            raise ValueError(f"row {name} judges {row['figure']}, not a lane figure")
        found[name] = (figure, row.get("min"), row.get("max"))
    return found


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


def judge(values, rows):
    """Each row's figure against its limits; a missing figure is a failure."""
    failures = []
    for name, (figure, low, high) in rows.items():
        if figure not in values:
            failures.append(f"{figure} not printed (row {name})")
        elif low is not None and values[figure] < low:
            failures.append(f"{figure} = {values[figure]:g} under {low:g} (row {name})")
        elif high is not None and values[figure] > high:
            failures.append(f"{figure} = {values[figure]:g} over {high:g} (row {name})")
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


def outcome(folder, point, rows):
    """(values, tap in mV or None, failures) of one point; a point that did not run is a failure."""
    try:
        run = run_folder(folder, point)
        log = run / "command.log"
        text = log.read_text(errors="replace")
        values = read_values(text)
    except (OSError, ValueError) as error:
        return {}, None, [f"no lane figures: {error}"]
    if not values:
        lines = [line for line in text.splitlines() if line.strip()]
        return {}, None, [f"the lane stopped: {lines[-1] if lines else 'empty log'} ({log})"]
    tap = None
    if "trim_code" in values:
        try:
            tap = tap_below_rail_mv(run, values["trim_code"])
        except (OSError, ValueError) as error:
            return values, None, [f"trim tap not read: {error}"]
    return values, tap, judge(values, rows)


def record(folder, points, rows, date):
    lines = [
        "Transistor lane with the two dies' resistors spread apart (reviews R10 and R18)",
        "",
        f"Made by make sweep-opposite-spreads on {date}, each point as",
        "signoff sim signoff/slice.toml lane --corner CORNER --at wire=1 --at res_spread=SENDING "
        "--at rx_res_spread=RECEIVING",
        "at the corner's own rails and temperature, in build/spreads/CORNER_txSENDING_rxRECEIVING.",
        "The logic trained on the model characterised at the same spreads; the deskew and trim codes are "
        "the ones training chose.",
        "The lane prints no vertical eye centre, so the chosen tap is given below the receiving rail only.",
        "Limits from the lane rows: " + ", ".join(
            f"{name} ({figure}{' >= %g' % low if low is not None else ''}{' <= %g' % high if high is not None else ''})"
            for name, (figure, low, high) in rows.items()) + ".",
        "The bits simulated at each point prove no low error rate; they show only that the lane "
        "closes with these codes.",
        "",
        "| corner | sending | receiving | errors | bits | eye mV | deskew code | code spread | trim code "
        "| tap below rail mV | result |",
        "|---" * 11 + "|",
    ]
    failed = []
    for point in points:
        values, tap, failures = outcome(folder, point, rows)
        cells = [point.corner, f"{point.sending:g}", f"{point.receiving:g}"]
        cells += [f"{values[name]:g}" if name in values else "-" for name in SHOWN]
        cells.append(f"{tap:.1f}" if tap is not None else "-")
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
    text, failed = record(folder, points, lane_rows(), datetime.datetime.now(datetime.timezone.utc).date())
    target.write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
