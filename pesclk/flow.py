"""The controller's stock OpenROAD flow, its own timing and power sessions, and their reports."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import usage

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
DESIGN = "pesclk_ctrl"
PLATFORM = "asap7"
RUN_FOLDERS = ("results", "logs", "reports", "objects", "sta")

# OWN SESSIONS
POWER_LIBRARIES = "TC_NLDM_LIB_FILES"
DERATE_PCT = 5
ACTIVITY = 0.1               # toggles a clock cycle on every data input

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


def fresh(folder):
    """A run folder without the results of an earlier run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in RUN_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    analysis(folder).mkdir()
    return folder


# TOOLS

def environment(extra=None):
    return dict(os.environ, TMPDIR="/tmp", PESCLK_ROOT=str(ROOT), **(extra or {}))


def note(text):
    print(text, file=sys.stderr)


def require_tools():
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")


def checked(command, folder, name, extra=None):
    """A tool run with its output in folder/name; a failure names the log's last lines."""
    with open(folder / name, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment(extra))
    if result.returncode != 0:
        tail = (folder / name).read_text().splitlines()[-15:]
        raise FlowError(f"{Path(str(command[0])).name} exited {result.returncode} "
                        f"(see {folder / name}):\n" + "\n".join(tail))


def stock_flow(folder, target, name):
    """One target of the kit's flow on flow/config.mk, logged in folder/name."""
    checked(["bash", RUN_SCRIPT, folder, target], folder, name)


def library_files(folder, variable):
    """The platform's Liberty list of one corner, as the flow's own makefiles expand it."""
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"print-{variable}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment())
    prefix = f"{variable}:"
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"cannot expand {variable}: {result.stderr.strip()}")
    files = lines[0][len(prefix):].split()
    missing = [name for name in files if not Path(name).is_file()]
    if not files or missing:
        raise FlowError(f"{variable} names no file or a missing one: {missing}")
    return files


def analyse(folder, corner, libraries, mode, stage="6_final", parasitics=True):
    """One OpenSTA session of benches/flow_sta.tcl on a stage of the flow's results."""
    stage_files = [f"{stage}.odb", f"{stage}.sdc"] + ([f"{stage}.spef"] if parasitics else [])
    for name in stage_files:
        if not (results(folder) / name).is_file():
            raise FlowError(f"the flow left no {name}")
    variables = {
        "FLOW_CORNER": corner,
        "FLOW_MODE": mode,
        "FLOW_LIBS": " ".join(libraries),
        "FLOW_DB": str(results(folder) / f"{stage}.odb"),
        "FLOW_SDC": str(results(folder) / f"{stage}.sdc"),
        "FLOW_SPEF": str(results(folder) / f"{stage}.spef") if parasitics else "",
        "FLOW_REPORTS": str(analysis(folder)),
        "FLOW_DERATE_PCT": str(DERATE_PCT),
        "FLOW_ACTIVITY": str(ACTIVITY),
    }
    checked(["openroad", "-no_init", "-exit", STA_SCRIPT], folder, f"sta_{corner}.log", variables)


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


# SYNTHESISED ESTIMATE

def synthesised_power_mw(folder, log=None):
    """Controller power at tt in mW from the flow's own synthesis alone, timed like the routed run.

    The netlist has ideal clocks and no wires, so the figure lacks the clock tree's buffers
    and every net's wire capacitance.
    """
    require_tools()
    folder = fresh(folder)
    started, cpu = time.monotonic(), usage.children_seconds()
    stock_flow(folder, "synth", "synth.log")
    analyse(folder, "typical", library_files(folder, POWER_LIBRARIES), "power",
            stage="1_synth", parasitics=False)
    power = power_mw(read(analysis(folder) / "typical_power.rpt"))
    (log or note)(
        f"controller power at tt: {power:.4f} mW, a synthesised estimate without clock tree "
        f"and wires (the flow's synthesis, report_power at TT Liberty, clk and fb at 250 MHz, "
        f"data inputs at {ACTIVITY} toggles a clock cycle), "
        f"{time.monotonic() - started:.0f} s wall, {usage.children_seconds() - cpu:.0f} s CPU")
    return power
