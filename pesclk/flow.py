"""Reports of the controller's stock OpenROAD flow and of its own timing and power runs."""

import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flow.py"
DESIGN = "pesclk_ctrl"
PLATFORM = "asap7"

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate -(early|late) (\S+)\s*$", re.MULTILINE)
POWER_HEADING = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# RUN FOLDERS

def results(folder):
    return Path(folder) / "results" / PLATFORM / DESIGN / "base"


def reports(folder):
    return Path(folder) / "reports" / PLATFORM / DESIGN / "base"


def logs(folder):
    return Path(folder) / "logs" / PLATFORM / DESIGN / "base"


def analysis(folder):
    return Path(folder) / "sta"


def read(path, allow_empty=False):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"report {path} cannot be read: {error.strerror}") from None
    if not allow_empty and not text.strip():
        raise FlowError(f"report {path} is empty")
    return text


# NUMBERS

def number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


def count(name, text):
    if text is None or not re.fullmatch(r"\d+", text):
        raise FlowError(f"{name} is not a count: {text!r}")
    return int(text)


def keyed(text, names, kind=number):
    """Lines of 'name value', each name exactly once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        if len(fields) != 2:
            raise FlowError(f"garbled line: {line!r}")
        if fields[0] in values:
            raise FlowError(f"{fields[0]} appears twice")
        values[fields[0]] = kind(fields[0], fields[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"report lacks {', '.join(missing)}")
    return values


def worst(values):
    """Least slack of several corners."""
    values = list(values)
    if not values:
        raise FlowError("no slack to compare")
    return min(values)


# PARSERS

def route_violations(log_text, drc_text):
    """Detailed router's last violation count, checked against its DRC report."""
    found = ROUTE_VIOLATIONS.findall(log_text or "")
    if not found:
        raise FlowError("routing log has no violation count")
    from_log = count("routing violations", found[-1])
    from_report = len(DRC_ENTRY.findall(drc_text or ""))
    if from_report and from_report != from_log:
        raise FlowError(f"routing log counts {from_log} violations, its DRC report {from_report}")
    return from_log


def slacks_ns(text):
    """Setup and hold slack of one corner in ns, from report_worst_slack after the unit line."""
    unit = keyed(text, ["time_unit_s"])["time_unit_s"]
    if unit <= 0:
        raise FlowError(f"time unit is not positive: {unit}")
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst slack {kind} appears twice")
        found[kind] = number(f"worst slack {kind}", value) * unit / 1e-9
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"report lacks worst slack {kind}")
    return found["max"], found["min"]


def electrical(text):
    names = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]
    return keyed(text, names, kind=count)


def antenna(text):
    return keyed(text, ["antenna_net_violations"], kind=count)["antenna_net_violations"]


def area(text):
    values = keyed(text, ["die_area_um2", "core_area_um2", "standard_cells"])
    if values["standard_cells"] <= 0 or values["die_area_um2"] < values["core_area_um2"]:
        raise FlowError(f"area report is not plausible: {values}")
    return values


def derate_pct(sdc_text):
    """The derate that the session applied, read back from its written SDC."""
    factors = {}
    for kind, value in DERATE.findall(sdc_text or ""):
        if kind in factors:
            raise FlowError(f"written SDC has two {kind} derates")
        factors[kind] = number(f"{kind} derate", value)
    for kind in ("early", "late"):
        if kind not in factors:
            raise FlowError(f"written SDC has no {kind} derate")
    early = (1.0 - factors["early"]) * 100.0
    late = (factors["late"] - 1.0) * 100.0
    return round(min(early, late), 6)


def power_mw(text):
    """Total of report_power, in mW."""
    if not POWER_HEADING.search(text or ""):
        raise FlowError("power report has no heading in Watts")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"power report has {len(totals)} total lines")
    watts = number("total power", totals[0][3])
    if watts <= 0:
        raise FlowError(f"total power is not positive: {watts}")
    return watts * 1e3


# BACKGROUND RUN

def start(folder, log=None):
    """The whole flow bench into folder, in the background, on the cores that flow/config.mk gives it.

    Its return code must be zero before logic_power_mw reads the folder, because a bench
    that stops after the power run leaves a report behind.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = open(log or folder / "bench.log", "w")
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        return subprocess.Popen([sys.executable, str(BENCH), str(folder)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT, env=environment,
                                start_new_session=True)
    finally:
        output.close()


def stop(process):
    """Ends a run from start() with every tool it launched."""
    if process.poll() is None:
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        process.wait()


def logic_power_mw(folder):
    """Controller power at tt from a finished run, in mW."""
    return power_mw(read(analysis(folder) / "typical_power.rpt"))
