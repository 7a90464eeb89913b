"""Margin table of the doubled-wire and schematic views, and the crossings, as doc/margins.rst."""

import argparse
import csv
import fnmatch
import importlib.util
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import spice  # noqa: E402

GROUPS = {  # figure prefix: heading
    "osc": "Oscillator",
    "push": "Pushing",
    "loop": "Loop",
    "pump": "Pump",
    "pfd": "Phase detector",
    "divider": "Divider and output buffer",
    "outbuf": "Divider and output buffer",
    "model": "Model",
    "logic": "Logic",
    "flow": "Flow",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SUMMARY_HEADER = ["case", "bench", "row", "value", "unit", "limit", "status", "note"]
SUMMARY_STATUS = ["met", "missed", "stretch met", "stretch missed", "stretch", "typical only",
                  "no value", "crashed", "not run"]
FAILED = {"missed", "no value", "crashed"}
DASH = "\\-"  # a bare dash in a cell reads as a transition

INTRODUCTION = """\
The schematic view loads every local net of the blocks with 0.15 fF of wire. The
doubled-wire view, which is the view that signs, puts 0.3 fF on every ring and replica
net and on the core's vr, vb0, outp and outn, and leaves the rest at 0.15 fF. The margin
is read in the doubled-wire view, as the distance of its figure from the nearer limit,
negative where the limit is missed."""


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: tuple | None = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def applies(self, corner):
        return self.corners is None or corner in self.corners


# CONFIGURATION

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path} can't be read: {error}") from error


def _number(table, key, where):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MarginError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def read_config(config, root=ROOT):
    """Corner names and rows of a configuration and the files it includes, in their order."""
    root = Path(root)
    settings = load_toml(root / config)
    include = settings.get("include", [])
    include = [include] if isinstance(include, str) else list(include)
    tables = [(name, load_toml(root / name)) for name in include] + [(str(config), settings)]
    corners, rows = [], []
    for name, table in tables:
        corners += [corner["name"] for corner in table.get("corner", [])]
        for entry in table.get("spec", []):
            where = f"{name}, row {entry.get('name', '?')}"
            if not entry.get("name") or "." not in str(entry.get("figure", "")):
                raise MarginError(f"{where}: a row needs a name and a figure BENCH.NAME")
            if entry.get("at") or entry.get("samples"):
                raise MarginError(f"{where}: rows with at or samples give other places than corners")
            listed = entry.get("corners")
            rows.append(Row(
                name=entry["name"],
                figure=entry["figure"],
                minimum=_number(entry, "min", where),
                maximum=_number(entry, "max", where),
                unit=entry.get("unit", ""),
                stretch=bool(entry.get("stretch", False)),
                corners=tuple(listed) if listed is not None else None,
            ))
    if not corners:
        raise MarginError(f"{config} and its includes name no corner")
    names = [row.name for row in rows]
    if doubled := sorted({name for name in names if names.count(name) > 1}):
        raise MarginError(f"rows defined twice: {', '.join(doubled)}")
    return corners, rows


def config_name(config, root=ROOT):
    return load_toml(Path(root) / config).get("name", Path(config).stem)


def configured_view(config, root=ROOT):
    """View that a run without -D takes from the configuration's [vars]."""
    text = load_toml(Path(root) / config).get("vars", {}).get("cwire_rr", spice.WIRE_RR["doubled"])
    try:
        return spice.VIEW_TITLE[spice.view_name(spice.wire_rr_farad(text))]
    except spice.SimulationError as error:
        raise MarginError(f"{config}: {error}") from error


def read_pending(path, name):
    """Reasons of the pending rows NAME:spec:ROW, as (row pattern, reason) pairs."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    reasons = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *rest = text.split(None, 1)
        reason = rest[0] if rest else ""
        parts = key.split(":")
        owner = parts[0]
        if len(parts) == 3 and parts[1] == "spec" and (fnmatch.fnmatchcase(name, owner)
                                                      or fnmatch.fnmatchcase(owner, f"{name}-*")):
            reasons.append((parts[2], reason.strip()))
    return reasons


def pending_reason(reasons, row):
    for pattern, reason in reasons:
        if fnmatch.fnmatchcase(row, pattern):
            return reason or "listed without a reason"
    return None


# RUN RESULTS

def read_values(path, rows):
    """Figures of a values.csv by (row, where); any line that can't be read is an error."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    known = {row.name: row for row in rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MarginError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise MarginError(f"{place}: {len(fields)} fields where {len(VALUES_HEADER)} are due: {fields!r}")
        name, where, text, unit, _ = fields
        if name not in known:
            raise MarginError(f"{place}: no configuration defines row {name!r}")
        if not where.strip():
            raise MarginError(f"{place}: row {name} has no corner")
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{place}: value {text!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{place}: value {text!r} of row {name} is not finite")
        if unit != known[name].unit:
            raise MarginError(f"{place}: unit {unit!r} of row {name} where {known[name].unit!r} is due")
        if (name, where) in values:
            raise MarginError(f"{place}: row {name} at {where} was given before")
        values[name, where] = value
    return values


def printed_views(logs):
    """Views named by the wire_rr_ff lines of the given bench logs."""
    views = set()
    for log in sorted(logs):
        for match in re.finditer(r"^\s*wire_rr_ff\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M):
            try:
                views.add(spice.view_name(float(match.group(1)) * 1e-15))
            except spice.SimulationError as error:
                raise MarginError(f"{log}: {error}") from error
    return views


def run_facts(folder):
    """Date, verdict and printed wire-load view of a signoff run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"run folder {folder} is missing")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise MarginError(f"{values} is missing")
    report = folder / "report.json"
    if not report.is_file():
        raise MarginError(f"{report} is missing, so {folder} is not a whole signoff run")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MarginError(f"{report} gives no verdict: {error}") from error
    views = printed_views(folder.glob("spec/*/*/command.log"))
    return {"folder": folder, "date": file_date(values), "verdict": verdict, "views": views}


def rerun_facts(bench, folder, rows):
    """Figures and date of one bench run again alone (signoff sim), whose rows stand in for that bench's."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    figures = read_values(values, rows)
    benches = {row.name: row.bench for row in rows}
    strays = sorted({name for name, _ in figures if benches[name] != bench})
    if strays:
        raise MarginError(f"{values} holds rows of other benches than {bench}: {', '.join(strays)}")
    if not figures:
        raise MarginError(f"{values} holds no figure of bench {bench}")
    views = printed_views(folder.glob(f"spec/{bench}/*/command.log"))
    return {"bench": bench, "folder": folder, "date": file_date(values), "views": views, "figures": figures}


def with_reruns(schematic, reruns, rows):
    """The schematic figures with each rerun bench's rows taken from its rerun alone."""
    benches = {row.name: row.bench for row in rows}
    merged = dict(schematic)
    for rerun in reruns:
        merged = {key: value for key, value in merged.items() if benches[key[0]] != rerun["bench"]}
        merged.update(rerun["figures"])
    return merged


def file_date(path):
    return time.strftime("%Y-%m-%d %H:%M", time.localtime(Path(path).stat().st_mtime))


def signoff_texts(folder):
    """What signoff said of each row that failed, from the run's report."""
    try:
        report = json.loads((Path(folder) / "report.json").read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError):
        return {}
    return {item["name"]: item.get("text", "") for item in items
            if isinstance(item, dict) and item.get("status") != "pass" and "name" in item}


# MARGIN ARITHMETIC

def margin(row, value):
    """Distance of value from the nearer limit, negative when missed, and that as percent of the limit."""
    distances = []
    if row.minimum is not None:
        distances.append((value - row.minimum, row.minimum))
    if row.maximum is not None:
        distances.append((row.maximum - value, row.maximum))
    if not distances:
        return None, None
    distance, limit = min(distances, key=lambda pair: pair[0])
    return distance, (100 * distance / abs(limit) if limit != 0 else None)


def status(row, value):
    distance, _ = margin(row, value)
    if distance is None:
        return "stretch" if row.stretch else "no limit"
    word = "met" if distance >= 0 else "missed"
    return f"stretch {word}" if row.stretch else word


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}{unit}"
    if row.maximum is not None:
        return f"at most {number(row.maximum)}{unit}"
    return "no limit"


def number(value, signed=False):
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def group_of(row):
    return GROUPS.get(row.bench, row.bench.capitalize())


# MARGIN TABLE

@dataclass
class Line:
    row: Row
    corner: str
    doubled: float | None = None
    schematic: float | None = None
    applies: bool = True

    @property
    def margin(self):
        return margin(self.row, self.doubled) if self.doubled is not None else (None, None)

    @property
    def status(self):
        if not self.applies:
            return DASH
        if self.doubled is None:
            return "pending"
        return status(self.row, self.doubled)


def unmeasured_rows(texts, rows):
    """Rows that a run could not measure, with signoff's words: those it says gave no value,
    and every other row of a bench whose command it says exited."""
    found = {name: text for name, text in texts.items() if "gave no value" in text}
    stopped = {}
    for text in found.values():
        match = re.search(r"the command of bench (\w+) exited", text)
        if match:
            stopped.setdefault(match.group(1), text)
    for row in rows:
        if row.bench in stopped and row.name not in found:
            found[row.name] = stopped[row.bench]
    return found


def margin_lines(corners, rows, doubled, schematic, reasons, unmeasured=None):
    """One line per row and corner; a figure missing where one is due, and not pending, is an error.

    unmeasured gives, for each view, what signoff's report of that run says of the rows
    that it could not measure; such a row stands without its figure and with those words.
    """
    unmeasured = unmeasured or {}
    lines, absent = [], []
    for values, view in ((doubled, "doubled-wire"), (schematic, "schematic")):
        wanted = {(row.name, corner) for row in rows for corner in corners if row.applies(corner)}
        if extra := sorted(set(values) - wanted):
            raise MarginError(f"the {view} run has figures at no corner of the rows: "
                              + ", ".join(f"{name} at {where}" for name, where in extra))
    for row in rows:
        for corner in corners:
            line = Line(row, corner, applies=row.applies(corner))
            if line.applies:
                line.doubled = doubled.get((row.name, corner))
                line.schematic = schematic.get((row.name, corner))
                for value, view in ((line.doubled, "doubled-wire"), (line.schematic, "schematic")):
                    if value is not None:
                        continue
                    reason = pending_reason(reasons, row.name)
                    if reason is None and row.name in unmeasured.get(view, {}):
                        reason = f"not measured in the {view} run: {unmeasured[view][row.name]}"
                    if reason is None:
                        raise MarginError(f"row {row.name} has no figure at {corner} in the {view} run, "
                                          "and the pending list does not give it")
                    absent.append((row.name, view, corner, reason))
            lines.append(line)
    return lines, absent


def cell(value):
    return "no figure" if value is None else number(value)


def with_unit(value, unit, signed=False):
    return number(value, signed) + (f" {unit}" if unit else "")


def simple_table(title, header, body):
    """An rst simple table under its own heading, or with no heading when title is empty."""
    widths = [max(len(str(fields[column])) for fields in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def joined(fields):
        return "  ".join(str(field).ljust(width) for field, width in zip(fields, widths)).rstrip()

    text = [title, "~" * len(title), ""] if title else []
    return text + [rule, joined(header), rule, *map(joined, body), rule, ""]


def escape(text):
    """Text for a table cell; a trailing underscore would read as a link."""
    return re.sub(r"_(?!\w)", r"\\_", re.sub(r"([*`|\\])", r"\\\1", str(text)))


def margin_section(lines, absent, signoff_words):
    text = ["Margin table", "------------", ""]
    header = ["Row", "Corner", "Limit", "Doubled", "Schematic", "Margin", "Margin %", "Status"]
    groups = {title: [] for title in GROUPS.values()}
    for line in lines:
        groups.setdefault(group_of(line.row), []).append(line)
    groups = {title: members for title, members in groups.items() if members}
    for title, members in groups.items():
        body = []
        for line in members:
            name = escape(line.row.name)
            if not line.applies:
                body.append([name, line.corner, DASH, DASH, DASH, DASH, DASH, DASH])
                continue
            distance, percent = line.margin
            body.append([
                name, line.corner, escape(limit_text(line.row)),
                escape(cell(line.doubled)), escape(cell(line.schematic)),
                DASH if distance is None else escape(with_unit(distance, line.row.unit, signed=True)),
                DASH if percent is None else f"{percent:+.1f}%",
                line.status,
            ])
        text += simple_table(title, header, body)
    if absent:
        text += ["Rows without a figure, with their reason on the pending list:", ""]
        merged = {}
        for name, view, corner, reason in absent:
            views, corners = merged.setdefault((name, reason), ({}, {}))
            views[view] = corners[corner] = True
        for (name, reason), (views, corners) in merged.items():
            said = {re.split(r" \(only:|; see ", signoff_words.get(view, {}).get(name, ""))[0] for view in views}
            said = "; ".join(sorted(word for word in said if word))
            where = "both views" if len(views) == 2 else f"the {next(iter(views))} view"
            text.append(f"- {escape(name)}, {where} at {', '.join(corners)}: {escape(reason)}"
                        + (f" (signoff: {escape(said)})" if said else ""))
        text.append("")
    return text


# CROSSINGS

def load_crossings():
    spec = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parent / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_summary(path):
    """Lines of the crossings summary as dicts; a line that can't be read is an error."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing; make crossings writes it")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != SUMMARY_HEADER:
        raise MarginError(f"{path}: the first line must be {','.join(SUMMARY_HEADER)}")
    entries = []
    for number_, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number_}"
        if len(fields) != len(SUMMARY_HEADER):
            raise MarginError(f"{place}: {len(fields)} fields where {len(SUMMARY_HEADER)} are due")
        entry = dict(zip(SUMMARY_HEADER, fields))
        if entry["status"] not in SUMMARY_STATUS:
            raise MarginError(f"{place}: unknown status {entry['status']!r}")
        if not entry["case"] or not entry["bench"]:
            raise MarginError(f"{place}: no case or bench")
        if entry["value"]:
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise MarginError(f"{place}: value {entry['value']!r} is not a number") from None
        else:
            entry["value"] = None
            if entry["status"] not in ("no value", "crashed", "not run"):
                raise MarginError(f"{place}: status {entry['status']} without a value")
        entries.append(entry)
    if not entries:
        raise MarginError(f"{path} holds no line")
    return entries


def crossings_section(entries, cases, date, view):
    text = ["Crossings", "---------", ""]
    text += [f"Each block's shortest bench is run by signoff sim at the crossings below, with the "
             f"configuration's wire load ({view}). The summary is of {date}.", ""]
    settings_text = {name: ", ".join(f"{key} = {value:g}" for key, value in settings.items())
                     for name, (_, settings) in cases.items()}
    text += simple_table("", ["Case", "Corner", "Settings"],
                         [[escape(name), corner, settings_text[name]] for name, (corner, _) in cases.items()])
    body = []
    for entry in [entry for entry in entries if entry["status"] != "not run"]:
        figure = DASH if entry["value"] is None else escape(with_unit(entry["value"], entry["unit"]))
        body.append([escape(entry["case"]), escape(entry["bench"]), escape(entry["row"]) if entry["row"] else DASH,
                     figure, escape(entry["limit"]) if entry["limit"] else DASH, entry["status"]])
    if body:
        text += simple_table("", ["Case", "Bench", "Row", "Figure", "Limit", "Status"], body)
    failures = [entry for entry in entries if entry["status"] in FAILED]
    idle = list(dict.fromkeys((entry["case"], entry["bench"])
                              for entry in entries if entry["status"] == "not run"))
    if failures:
        text += ["Failures at the crossings:", ""]
        for entry in failures:
            what = f"{entry['case']}, {entry['bench']}, {entry['row'] or 'bench'}"
            if entry["status"] == "missed":
                detail = f"{number(entry['value'])} {entry['unit']} against {entry['limit']}".replace("  ", " ")
            else:
                detail = entry["note"] or "no reason recorded"
            text.append(f"- {escape(what)}: {entry['status']}, {escape(detail)}")
        text.append("")
    else:
        text += ["No row was missed and no bench crashed at the crossings that ran.", ""]
    if idle:
        text += ["Not run yet: " + ", ".join(f"{case} {bench}" for case, bench in idle) + ".", ""]
    return text


# DOCUMENT

def document(doubled_run, schematic_run, lines, absent, signoff_words, crossings, cases, reruns=()):
    runs = []
    for facts, view in ((doubled_run, "doubled-wire view"), (schematic_run, "schematic view")):
        printed = ", ".join(sorted(facts["views"])) or "none"
        runs.append(f"{facts['folder']} ({view}, {facts['date']}, SIGNOFF {facts['verdict']}, "
                    f"views printed by its benches: {printed})")
    for rerun in reruns:
        runs.append(f"{rerun['folder']} (schematic view, {rerun['date']}, the {rerun['bench']} bench run again "
                    f"alone after the bench was mended, in place of its rows of the run above)")
    text = [f".. Generated by benches/margins.py from {', '.join(runs[:-1])} and {runs[-1]}, "
            f"and {crossings['path']} of {crossings['date']}. Do not edit.", ""]
    text += ["Margins of the doubled-wire view", "================================", "", INTRODUCTION, ""]
    text += margin_section(lines, absent, signoff_words)
    text += crossings_section(crossings["entries"], cases, crossings["date"], crossings["view"])
    text += ["Runs", "----", ""]
    text += [f"- {escape(run)}" for run in runs]
    text.append(f"- {crossings['path']} ({crossings['date']}, {crossings['view']}, "
                "one bench a case through signoff sim)")
    return "\n".join(text) + "\n"


def check_view(facts, wanted):
    if facts["views"] - {wanted}:
        raise MarginError(f"{facts['folder']} was given as the {wanted} run, but its benches printed the "
                          f"{', '.join(sorted(facts['views']))} wire load")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the margin table of both views and the crossings.")
    parser.add_argument("--doubled", default="build/signoff/pesclk", help="signoff run of the signed view")
    parser.add_argument("--schematic", default="build/margins/schematic", help="signoff run with cwire_rr = 0.15f")
    parser.add_argument("--crossings", default="build/crossings/summary.csv")
    parser.add_argument("--config", default="signoff/pesclk.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--output", default="doc/margins.rst")
    parser.add_argument("--rerun", action="append", default=[], metavar="BENCH=FOLDER",
                        help="signoff sim of one bench in the schematic view, in place of that bench's rows")
    args = parser.parse_args(argv)
    root = Path(args.root)

    def place(path):
        return Path(path) if Path(path).is_absolute() else root / path

    try:
        corners, rows = read_config(args.config, root)
        reasons = read_pending(place(args.pending), config_name(args.config, root))
        doubled_run, schematic_run = run_facts(place(args.doubled)), run_facts(place(args.schematic))
        check_view(doubled_run, "doubled")
        check_view(schematic_run, "schematic")
        doubled = read_values(place(args.doubled) / "spec" / "values.csv", rows)
        schematic = read_values(place(args.schematic) / "spec" / "values.csv", rows)
        reruns = []
        for entry in args.rerun:
            bench, sign, folder = entry.partition("=")
            if not sign or not bench or not folder:
                raise MarginError(f"--rerun {entry!r} is not BENCH=FOLDER")
            reruns.append(rerun_facts(bench, place(folder), rows))
            check_view(reruns[-1], "schematic")
            reruns[-1]["folder"] = folder
        schematic = with_reruns(schematic, reruns, rows)
        unmeasured = {view: unmeasured_rows(signoff_texts(place(folder)), rows)
                      for view, folder in (("doubled-wire", args.doubled), ("schematic", args.schematic))}
        lines, absent = margin_lines(corners, rows, doubled, schematic, reasons, unmeasured)
        crossings = {"path": args.crossings, "entries": read_summary(place(args.crossings)),
                     "date": file_date(place(args.crossings)), "view": configured_view(args.config, root)}
        words = {"doubled-wire": signoff_texts(place(args.doubled)),
                 "schematic": signoff_texts(place(args.schematic))}
        doubled_run["folder"], schematic_run["folder"] = args.doubled, args.schematic
        text = document(doubled_run, schematic_run, lines, absent, words, crossings, load_crossings().CASES, reruns)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    place(args.output).parent.mkdir(parents=True, exist_ok=True)
    place(args.output).write_text(text)
    missed = [line for line in lines if line.status == "missed"]
    print(f"margins: wrote {args.output}, {len(lines)} row and corner lines, {len(missed)} missed "
          f"in the doubled-wire view, {len(absent)} figures pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
