"""Run ngspice decks on the ASAP7 BSIM-CMG models and read back their results."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
MODEL_FILE = {
    "tt": f"{PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm",
    "ss": f"{PDK_ROOT}/asap7/models/ngspice/7nm_SS.pm",
    "ff": f"{PDK_ROOT}/asap7/models/ngspice/7nm_FF.pm",
}

# ngspice can abort on a too-small time step and still exit 0. A singular-matrix
# warning is not listed: KLU prints it on a first operating-point iteration it recovers
# from, and a run that really fails ends in one of these.
FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|doAnalyses: .*abort|"
    r"Error: |error on line|unknown subckt|could not find|"
    r"no such vector|Too many iterations)",
    re.IGNORECASE,
)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
MEASURE_FAILED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed", re.IGNORECASE)


# The signed view doubles the 0.15 fF wire load on every ring and replica net; the
# configuration sets it, and single loads give the schematic view for the margin table.
WIRE_RR = {"doubled": "0.3f", "schematic": "0.15f"}


class SimulationError(RuntimeError):
    pass


def too_small_step(error):
    """True when a run ended on ngspice's too-small time step, the one failure a shorter step can mend."""
    return "timestep too small" in str(error).lower()


# RUN COUNTS
# rusage prints the Newton iterations of a transient as traniter and of the whole run as
# totiter, and both print accepted and rejected time points.
ITERATION_LINES = {"traniter": "Transient iterations", "totiter": "Total iterations"}


class CountError(SimulationError, ValueError):
    """A run whose log does not give its counts once each, or gives counts that cannot be."""


def run_counts(log_text, iterations="traniter"):
    """Newton iterations, accepted and rejected time points of one run, from its rusage lines.

    A transient counted by traniter must have accepted points. A run counted by totiter
    may hold no transient, as an operating point with .noise does.
    """
    if iterations not in ITERATION_LINES:
        raise ValueError(f"iterations is one of {sorted(ITERATION_LINES)}, got {iterations!r}")
    patterns = {
        "iterations": ITERATION_LINES[iterations],
        "points": "Accepted timepoints",
        "rejected": "Rejected timepoints",
    }
    counts = {}
    for name, label in patterns.items():
        found = re.findall(rf"^{label} = (\d+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise CountError(f"{len(found)} lines of {name} in the run's log, one is due")
        counts[name] = int(found[0])
    empty = counts["points"] == 0 and iterations == "traniter"
    if empty or not counts["iterations"] > 0 or counts["iterations"] < counts["points"]:
        raise CountError(f"{counts['points']} time points in {counts['iterations']} iterations")
    return counts


def wire_rr_farad(text):
    """Wire load of the ring and replica nets as given (0.3f, 3e-16), in farad."""
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*(f?)\s*", str(text), re.IGNORECASE)
    if not match:
        raise SimulationError(f"wire load {text!r} is not a capacitance")
    value = float(match.group(1)) * (1e-15 if match.group(2) else 1.0)
    if not 1e-17 <= value <= 1e-14:
        raise SimulationError(f"wire load {text!r} is outside 0.01 to 10 fF")
    return value


def view_name(cwire_rr):
    """doubled or schematic, from the ring and replica wire load in farad."""
    for name, text in WIRE_RR.items():
        if abs(wire_rr_farad(text) - cwire_rr) < 1e-19:
            return name
    raise SimulationError(f"wire load of {cwire_rr * 1e15:g} fF is neither view")


def printed_view(log_text):
    """View of a bench run from its printed wire_rr_ff line; a run must print exactly one."""
    values = [float(m.group(1)) for line in log_text.splitlines()
              if (m := re.match(r"^\s*wire_rr_ff\s*=\s*([-+0-9.eE]+)\s*$", line))]
    if len(values) != 1:
        raise SimulationError(f"{len(values)} wire_rr_ff lines where one is due")
    return view_name(values[0] * 1e-15)


def deck_view(deck_text):
    """View of a composed deck from its last cwire_rr parameter."""
    values = [value for line in deck_text.splitlines() if line.lower().startswith(".param")
              for value in re.findall(r"\bcwire_rr\s*=\s*([^\s]+)", line, re.IGNORECASE)]
    if not values:
        raise SimulationError("the deck sets no cwire_rr")
    return view_name(wire_rr_farad(values[-1]))


VIEW_TITLE = {"doubled": "doubled-wire view", "schematic": "schematic"}


def device_fins(lines):
    """Fins of one device in all (nfin times m) from its physical lines.

    A device without a single whole positive nfin, or with a bad m, is refused.
    """
    if isinstance(lines, str):
        lines = lines.splitlines()
    words = " ".join(line.partition("$")[0].lstrip("+") for line in lines).split()
    fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
    copies = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    if len(fins) != 1 or not fins[0].isdigit() or int(fins[0]) < 1:
        raise ValueError(f"device {words[0] if words else '?'} has no single whole nfin")
    if len(copies) > 1 or (copies and (not copies[0].isdigit() or int(copies[0]) < 1)):
        raise ValueError(f"device {words[0]} has a bad m")
    return int(fins[0]) * (int(copies[0]) if copies else 1)


def corner_from_env():
    """Corner settings as signoff passes them, with tt as the default while designing."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "0.7")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1.0")),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1.0")),
        "seed": os.environ.get("SIGNOFF_SEED") or "1",
        "header": os.environ.get("SIGNOFF_HEADER"),
        "netlist": os.environ.get("SIGNOFF_NETLIST"),
        "dir": os.environ.get("SIGNOFF_DIR"),
        "cwire_rr": wire_rr_farad(os.environ.get("PESCLK_CWIRE_RR", WIRE_RR["doubled"])),
    }


def header_lines(corner):
    """Model and corner lines: signoff's header when given, else our own copy of it."""
    if corner.get("header"):
        return [f".include {corner['header']}"]
    return [
        f".include {MODEL_FILE[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param rscale={corner['rscale']}",
        f".param cscale={corner['cscale']}",
    ]


def netlist_lines(corner, cells, root):
    """The block subcircuits: signoff's netlist when given, else the files under spice/."""
    if corner.get("netlist"):
        return [f".include {corner['netlist']}"]
    return [f".include {Path(root) / 'spice' / (cell + '.sp')}" for cell in cells]


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


def run(deck_text, folder, name="run", timeout=3600):
    """Run one deck in its folder and return its log; raise on any sign of a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=out,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if proc.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {proc.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return text


def measures(log_text, names=None):
    """Values of .meas and echo lines; a measure that failed in this run is an error."""
    failed = {m.group(1).lower() for line in log_text.splitlines() if (m := MEASURE_FAILED.match(line))}
    values = {}
    for line in log_text.splitlines():
        m = MEASURE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    for name in names or []:
        key = name.lower()
        if key in failed or key not in values:
            raise SimulationError(f"measure {name} failed or is missing")
    return values


def read_wrdata(path, columns):
    """Read a wrdata file of the given vector names into arrays keyed by name, with 'time'."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out


def compose(deck_text, corner, cells, root, folder, params=None, kit_cells=None):
    """Put models, block subcircuits, kit cells and parameter overrides around a bench deck.

    The deck is a plain ngspice deck with a title line and without models or cells.
    The corner's supply and passive spread, then the overrides, go last, so they win
    over the deck's own .param defaults.
    """
    from . import kitcells

    lines = deck_text.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    title, body = lines[0], lines[1:]
    preamble = header_lines(corner) + netlist_lines(corner, cells, root)
    if kit_cells:
        preamble.append(f".include {kitcells.write(Path(folder).resolve(), kit_cells)}")
    values = {key: corner[key] for key in ("vdd", "rscale", "cscale")}
    values["cwire_rr"] = f"{corner.get('cwire_rr', wire_rr_farad(WIRE_RR['doubled'])):.6g}"
    values.update(params or {})
    overrides = [f".param {key}={value}" for key, value in values.items()]
    return "\n".join([title] + preamble + body + overrides + [".end"]) + "\n"


def with_temperature(deck, temp):
    """Deck with a .temp line after its title, which comes after the corner's own."""
    title, body = deck.split("\n", 1)
    return f"{title}\n.temp {temp:g}\n{body}"
