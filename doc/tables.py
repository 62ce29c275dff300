#!/usr/bin/env python3
"""Margins and figures tables of the datasheet, generated from the signoff report of one CI run."""
import argparse
import csv
import hashlib
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/slice.toml")
MARGINS = Path("doc/margins.rst")
FIGURES = Path("doc/datasheet_figures.rst")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# sources of figures by bench; every other bench simulates transistors
MODEL_BENCHES = {"model"}
MODEL_FIGURES = {"lane.model_eye_error_pct": "model"}
MIXED_FIGURES = {"lane.sampling_instant_error_ui": "schematic and model"}
LOGIC_BENCHES = {"logic": "logic bench"}
FLOW_BENCHES = {"flow": "logic flow"}
NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted layout"}

# figures printed by the benches beside their rows, for the datasheet's supply section
RAIL_LINES = (
    ("model", "rail_difference_long_mv", "sending rail against the receiving rail, long mode (mV)", "model"),
    ("model", "rail_difference_short_mv", "sending rail against the receiving rail, short mode (mV)", "model"),
    ("lane", "rail_ripple_mv", "own rail ripple of either die, long mode (mV)", "schematic"),
)
EXTRA_FIGURES = {bench: tuple(line[1] for line in RAIL_LINES if line[0] == bench) for bench, *_ in RAIL_LINES}


class TableError(Exception):
    """A report, a values file or a configuration that the tables cannot be made from."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    reason: str = ""
    at: dict = field(default_factory=dict)
    own: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margins(self, value):
        """Figure less a lower limit and upper limit less the figure, for each limit the row has."""
        found = []
        if self.minimum is not None:
            found.append(value - self.minimum)
        if self.maximum is not None:
            found.append(self.maximum - value)
        return found

    def margin(self, value):
        return min(self.margins(value), default=0.0)

    @property
    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}"
        return "reported"


@dataclass
class Point:
    corner: str
    changes: tuple

    @property
    def label(self):
        return " ".join([self.corner, *(f"{name}={value}" for name, value in self.changes)])

    @property
    def folder(self):
        return re.sub(r"[^\w.+-]", "_", self.label)


@dataclass
class Entry:
    row: Row
    points: list
    values: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)
    status: str = ""
    pending: str = ""
    source: str = ""
    failure: str = ""


def number(value, signed=False):
    """Four significant digits, signed for a margin."""
    if value == 0:
        return "0"
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    if "e" in text:
        text = f"{value:+.3e}" if signed else f"{value:.3e}"
    return text


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None


def load_config(path, root=ROOT):
    """Corners and rows of a configuration, the included files' rows first, as signoff orders them."""
    path = Path(path)
    config = read_toml(path)
    parts = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append((read_toml(root / include), False))
    parts.append((config, True))

    corners, rows = [], []
    for part, own in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for entry in part.get("spec", []):
            try:
                rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                                about=entry.get("about", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                                stretch=bool(entry.get("stretch", False)), corners=list(entry.get("corners", [])),
                                reason=entry.get("reason", ""), at=dict(entry.get("at", {})), own=own))
            except KeyError as error:
                raise TableError(f"{path}: a [[spec]] entry has no {error}") from None
    if not corners:
        raise TableError(f"{path}: no [[corner]] entry")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a row name is used twice")
    for row in rows:
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise TableError(f"row {row.name}: corner {unknown[0]} is not a [[corner]] of the configuration")
    return corners, rows


def points_of(row, corners):
    """Every corner and condition at which the row runs, in signoff's order."""
    at = {name: value if isinstance(value, list) else [value] for name, value in row.at.items()}
    return [Point(corner, tuple(zip(at, values)))
            for corner in (row.corners or corners) for values in itertools.product(*at.values())]


def read_report(path):
    path = Path(path)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise TableError(f"{path}: no such report") from None
    try:
        report = json.loads(text)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a JSON report ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = spec["items"]
        figures = report["figures"]
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: the report has no {error} (a signoff report holds checks.spec.items, "
                         "figures and verdict)") from None
    if not isinstance(items, list) or not isinstance(figures, dict) or not isinstance(verdict, str):
        raise TableError(f"{path}: the report's spec items, figures or verdict are malformed")
    if "spec" in report.get("not_run", []):
        raise TableError(f"{path}: the spec check was not run")
    return report, hashlib.sha256(text).hexdigest()


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise TableError(f"{path}: no such values file (signoff writes spec/values.csv beside report.json)") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: not a CSV file ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number_}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number_}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number_}: value {text!r} is not finite")
        values.append((name, where, value, unit, netlist))
    return values


def source_of(row, netlists):
    """Where a row's figure comes from: the model, the schematic, the logic bench or the logic flow."""
    if row.figure in MODEL_FIGURES:
        return MODEL_FIGURES[row.figure]
    if row.figure in MIXED_FIGURES:
        return MIXED_FIGURES[row.figure]
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench]
    if row.bench in FLOW_BENCHES:
        return FLOW_BENCHES[row.bench]
    if not netlists:
        return ""
    if len(netlists) > 1 or next(iter(netlists)) not in NETLIST_SOURCES:
        raise TableError(f"row {row.name}: netlist {', '.join(sorted(netlists))} of bench {row.bench} "
                         "is neither the schematic nor an extracted layout")
    return NETLIST_SOURCES[next(iter(netlists))]


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def collect(report, values, corners, rows):
    """One entry for each row, with its figure at every point and its status, or TableError."""
    entries = {row.name: Entry(row, points_of(row, corners)) for row in rows}

    for name, where, value, unit, netlist in values:
        if name not in entries:
            raise TableError(f"values.csv: a figure of row {name!r}, which the configuration does not have")
        entry = entries[name]
        point = next((point for point in entry.points if point.label == where), None)
        if point is None:
            raise TableError(f"values.csv: row {name} has a figure at {where!r}, where it does not run "
                             f"(it runs at {', '.join(point.label for point in entry.points)})")
        if unit != entry.row.unit:
            raise TableError(f"values.csv: row {name} is in {unit!r}, not {entry.row.unit!r}")
        if where in entry.values:
            # a bench may print a figure more than once at a point; the worst one stands
            value = min(entry.values[where], value, key=entry.row.margin)
        entry.values[where] = value
        entry.netlists.add(netlist)

    items = {}
    for item in report["checks"]["spec"]["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise TableError(f"report: a spec item is malformed ({str(item)[:80]})")
        items[item["name"]] = item
    for name in items:
        if name not in entries:
            raise TableError(f"report: item {name!r} is no row of the configuration")

    for entry in entries.values():
        row = entry.row
        item = items.get(row.name)
        if not row.stretch and item is None:
            raise TableError(f"report: row {row.name} has no item")
        if row.stretch and item is not None:
            raise TableError(f"report: stretch row {row.name} has an item, as only a binding row does")
        entry.pending = item.get("pending", "") if item else ""
        missing = [point.label for point in entry.points if point.label not in entry.values]
        if missing and (entry.values or not entry.pending):
            text = item.get("text", "") if item else "stretch row"
            raise TableError(f"row {row.name} has no figure at {', '.join(missing)}"
                             + (f" ({text})" if text else ""))
        entry.source = source_of(row, entry.netlists)

        reported = report["figures"].get(f"spec.{row.name}")
        if entry.values:
            if not isinstance(reported, (int, float)) or isinstance(reported, bool):
                raise TableError(f"report: row {row.name} has figures in values.csv but no worst figure")
            worst = min(entry.values.values(), key=row.margin)
            if row.minimum is None and row.maximum is None:
                agrees = any(same(reported, value) for value in entry.values.values())
            else:
                agrees = same(row.margin(reported), row.margin(worst))
            if not agrees:
                raise TableError(f"report: row {row.name} has worst figure {reported:g}, values.csv {worst:g}")
        elif reported is not None:
            raise TableError(f"report: row {row.name} has a worst figure but no figure in values.csv")

        within = all(row.margin(value) >= 0 for value in entry.values.values())
        if row.stretch:
            limited = row.minimum is not None or row.maximum is not None
            entry.status = "stretch" + (", met" if within else ", missed") * bool(limited and entry.values)
            continue
        status = item["status"]
        if status == "pass":
            if not within or not entry.values:
                raise TableError(f"report: row {row.name} passed, yet its figures miss the limit")
            entry.status = "met"
        elif status in ("fail", "error"):
            # signoff also fails a row whose figures meet its limit, for a fault of the row or its bench
            entry.failure = item.get("text", "") if within and entry.values else ""
            if entry.failure and not entry.failure.strip():
                raise TableError(f"report: row {row.name} failed with every figure within its limit, and no text")
            if item.get("may_stand"):
                entry.status = "missed, out of reach"
            elif entry.pending:
                entry.status = "missed and pending"
            else:
                entry.status = "missed"
        else:
            raise TableError(f"report: row {row.name} has status {status!r}")
    return list(entries.values())


def bench_log(folder):
    """Log of one run of a bench: command.log of a command bench, run.log of a deck."""
    for name in ("command.log", "run.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    return None


def read_printed(path):
    """name = number lines of a bench's log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def extra_figures(folder, entries):
    """Printed figures of the model and lane runs at each point of their rows, for the supply table."""
    points = {}
    for entry in entries:
        if entry.row.bench in EXTRA_FIGURES and entry.values:
            for point in entry.points:
                points.setdefault(entry.row.bench, {})[point.label] = point
    found = {}
    for bench, chosen in points.items():
        for label, point in chosen.items():
            log = bench_log(folder / "spec" / bench / point.folder)
            if log is None:
                raise TableError(f"{folder / 'spec' / bench / point.folder}: no log of bench {bench} at {label}")
            printed = read_printed(log)
            for name in EXTRA_FIGURES[bench]:
                if name not in printed or not math.isfinite(printed[name]):
                    raise TableError(f"{log}: no line '{name} = number'")
                found[(bench, name, label)] = printed[name]
    return found


def groups(entries):
    """Rows grouped by the conditions they run at, so that each table has one set of columns."""
    grouped = {}
    for entry in entries:
        grouped.setdefault(tuple(entry.row.at), []).append(entry)
    return grouped


def columns(entries, corners):
    """Points of a group of rows, corner by corner in the configuration's order."""
    ordered = []
    for corner in corners:
        for entry in entries:
            ordered += [point.label for point in entry.points if point.corner == corner and point.label not in ordered]
    return ordered


def heading(label):
    corner, *changes = label.split()
    return ", ".join([corner, *(change.replace("=", " ") for change in changes)])


def group_title(keys):
    if not keys:
        return "Rows at each corner"
    if keys == ("wire",):
        return "Rows at both wire loads"
    return "Rows at each corner and " + ", ".join(keys)


def margin_cell(entry, label):
    if label not in {point.label for point in entry.points}:
        return ""
    if label not in entry.values:
        return "no figure"
    value = entry.values[label]
    row = entry.row
    if row.minimum is None and row.maximum is None:
        return f"({number(value)})"
    return " / ".join(number(margin, signed=True) for margin in row.margins(value))


def figure_cell(entry, label):
    if label not in {point.label for point in entry.points}:
        return ""
    if label not in entry.values:
        return "no figure"
    return number(entry.values[label])


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header, *lines]:
        first, *rest = line
        out.append(f"   * - {first}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in rest]
    return out


def underline(text, character):
    return [text, character * len(text)]


def table_lines(entries, corners, cell, level, described=False):
    out = []
    for keys, chosen in groups(entries).items():
        labels = columns(chosen, corners)
        out += [""] + underline(group_title(keys), level) + [""]
        header = ["row", *["what it holds"] * described, "limit", "unit", "source", *map(heading, labels),
                  "status"]
        lines = [[f"``{entry.row.name}``" + " (own)" * entry.row.own, *[entry.row.about] * described,
                  entry.row.limit_text, entry.row.unit, entry.source or "not measured",
                  *(cell(entry, label) for label in labels), entry.status]
                 for entry in chosen]
        out += list_table(header, lines)
    return out


def notes_lines(entries, corners):
    out = []
    fewer = [entry for entry in entries if entry.row.corners and entry.row.corners != corners and entry.row.reason]
    if fewer:
        reasons = {}
        for entry in fewer:
            reasons.setdefault((tuple(entry.row.corners), entry.row.reason), []).append(f"``{entry.row.name}``")
        out += ["", "Rows at fewer corners:", ""]
        for (chosen, reason), names in reasons.items():
            verb = "runs" if len(names) == 1 else "run"
            out.append(f"- {', '.join(names)} {verb} at {', '.join(chosen)} alone, because {reason}.")
    missed = [entry for entry in entries if entry.status.startswith("missed")]
    if missed:
        reasons = {}
        for entry in missed:
            reason = entry.pending.rstrip(".") + "." if entry.pending else "not pending, so CI fails on this row."
            if entry.failure:
                reason += f" Every figure meets the limit, and signoff failed the row ({entry.failure.rstrip('.')})."
            reasons.setdefault(reason, []).append(f"``{entry.row.name}``")
        out += ["", "Missed rows and the reason recorded for each:", ""]
        out += [f"- {', '.join(names)}: {reason}" for reason, names in reasons.items()]
    return out


def run_sentence(commit, date, verdict):
    return (f"Every figure comes from the CI run of commit ``{commit}`` on {date} "
            f"(``signoff run signoff/slice.toml``, verdict {verdict}).")


def generated_line(commit, date, digest):
    return (f".. generated by doc/tables.py from the signoff report of the CI run of {commit} ({date}), "
            f"report sha256 {digest}; do not edit")


def margins_text(entries, corners, commit, date, verdict, digest):
    out = [generated_line(commit, date, digest), ""]
    out += underline("Margins", "=") + [""]
    out += ["The tables below give, for every row of the specification and every own row of the slice, the "
            "figure less its limit at each corner and wire load at which the row runs. For a lower limit the margin "
            "is the figure less the limit, for an upper limit it is the limit less the figure, and a window "
            "gives both (lower / upper). A negative margin misses the limit. A reported row has no limit, and "
            "its cells give the figure itself in parentheses. An empty cell is a point at which the row "
            "does not run.", "",
            run_sentence(commit, date, verdict) + " The source column says whether a figure comes from the "
            "model, the schematic, the logic bench (the logic on the real-number models) or the logic flow. "
            "The logic flow's figures are timed on the parasitics that the flow extracts from the logic's routed "
            "layout; no analog block is drawn on this kit, so no analog figure comes from an extracted layout.", ""]
    out += ["Bit counts are the bits simulated and compared in a noiseless transient, and prove no low error "
            "rate. A rate from the model is an estimate with the noise and jitter that the model states. "
            "No compliance with any standard is claimed."]
    out += table_lines(entries, corners, margin_cell, "-")
    out += notes_lines(entries, corners)
    return "\n".join(out) + "\n"


def figures_text(entries, corners, commit, date, verdict, digest, extra):
    out = [generated_line(commit, date, digest), ""]
    out += [run_sentence(commit, date, verdict) + " Each cell is the row's figure at that corner and wire "
            "load, in the row's unit, and the margins against the limits are in the margins table."]
    out += table_lines(entries, corners, figure_cell, "~", described=True)
    if extra:
        out += [""] + underline("Rail movement", "~") + [""]
        out += ["The sending rail moves against the receiving rail (model) and each die's own rail ripples "
                "(worst of either die, lane on the schematic), both peak to peak under PRBS7."]
        labels = sorted({label for _, _, label in extra}, key=lambda label: (corners.index(label.split()[0]), label))
        header = ["figure", "source", *map(heading, labels)]
        lines = []
        for bench, name, text, source in RAIL_LINES:
            if any((bench, name, label) in extra for label in labels):
                lines.append([text, source, *(number(extra[(bench, name, label)]) if (bench, name, label) in extra
                                               else "" for label in labels)])
        out += [""] + list_table(header, lines)
    return "\n".join(out) + "\n"


def generate(report_path, commit, date, config=CONFIG, values_path=None, root=ROOT, with_extra=True):
    """(margins text, figures text) of one CI run's report."""
    report_path = Path(report_path)
    report, digest = read_report(report_path)
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise TableError(f"commit {commit!r} is not 7 to 40 hexadecimal digits")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}( \d{2}:\d{2}( UTC)?)?", date or ""):
        raise TableError(f"date {date!r} is not YYYY-MM-DD (optionally HH:MM UTC)")
    values = read_values(values_path or report_path.parent / "spec" / "values.csv")
    corners, rows = load_config(root / config if not Path(config).is_absolute() else config, root)
    entries = collect(report, values, corners, rows)
    extra = extra_figures(report_path.parent, entries) if with_extra else {}
    verdict = report["verdict"]
    return (margins_text(entries, corners, commit, date, verdict, digest),
            figures_text(entries, corners, commit, date, verdict, digest, extra))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report", help="build/signoff/slice/report.json of the CI run")
    parser.add_argument("--commit", required=True, help="commit of the CI run")
    parser.add_argument("--date", required=True, help="date of the CI run, YYYY-MM-DD")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--values", help="values.csv of the run (default: spec/values.csv beside the report)")
    parser.add_argument("--margins", default=str(ROOT / MARGINS))
    parser.add_argument("--figures", default=str(ROOT / FIGURES))
    arguments = parser.parse_args(argv)
    try:
        margins, figures = generate(arguments.report, arguments.commit, arguments.date, arguments.config,
                                    arguments.values)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    Path(arguments.margins).write_text(margins)
    Path(arguments.figures).write_text(figures)
    print(f"tables: wrote {arguments.margins} and {arguments.figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
