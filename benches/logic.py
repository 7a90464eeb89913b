"""Logic bench: the controller RTL closed around the real-number model, one case a run."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import usage  # noqa: E402
from pesclk.modelfiles import load  # noqa: E402

# the model's own reader of parameter files
model_run = load("run")
parse_params = model_run.parse_params

TESTBENCH = ROOT / "benches" / "logic_tb.sv"
TOP = "logic_tb"
SETS = ("tt", "ss", "ff")
MODEL_SOURCES = ("model_params.sv", "pfd_pump.sv", "loop_filter.sv", "ring.sv", "rail.sv",
                 "divider.sv", "pesclk_analog.sv", "pesclk_model.sv")
WORKERS = 2
MAX_CYCLES = 200000          # reference cycles a case may run, the longest needs about 110000
ICARUS_CASE = "band_search"

FAILURES = re.compile(r"^failures = (.*)$", re.MULTILINE)
RESULT = re.compile(r"^band_search_result = (.*)$", re.MULTILINE)
COUNT = re.compile(r"\d+")
CHECK_LINE = re.compile(r"^(pass|FAIL): ")

# RUN-AWAY CASE (S2)
# The ring is scaled so that band 31 at vmid sits 6% above N fref, and the divider counts
# to 1.1 times that, as it did when the second design review found the run-away.
RUNAWAY_N = 18
RUNAWAY_BAND31 = 1.06
RUNAWAY_DIVIDER = 1.1

CAL_FAIL_LEAST = 1e9         # Hz/V, falling-step pushing left at the best code
CAL_ZERO_OPTIMUM = 0.4       # trim code where pushing crosses zero

# STANDBY FALLBACK CASE
# The fitted ring hardly moves with temperature at vmid, so a 60 degC move in standby
# relocks from the kept band. The derived ring is 1.47 times slower after a move up and
# 1.47 times faster after a move down. That puts N fref outside what the kept band reaches
# with vctrl anywhere between the rails, and still inside the band range of every set:
# the kept band's reach after the move ends at 3.86 and 3.93 GHz in the sets of tt and ff
# and starts at 4.32 GHz in that of ss, and band 30 at tt is then the nearest at vmid
# (1.55 left band 31 nearest at tt, at the edge of the range).
# The tables are resampled at the set's temperature and the move either side, because
# the model interpolates linearly between grid temperatures.
FALLBACK_MOVE = 60.0         # degC, up from a set below FALLBACK_TURN, else down
FALLBACK_TURN = 45.0         # degC
FALLBACK_FACTOR = 1.47       # ring period ratio over one move up


class LogicBenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr)


# PARAMETER FILES

def format_params(params, generator_line):
    lines = [f"# {generator_line}"]
    for name, values in params.items():
        lines.append(f"{name} {len(values)} " + " ".join(repr(value) for value in values))
    return "\n".join(lines) + "\n"


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"parameter set lacks {', '.join(missing)}")


def interpolate(grid, values, x):
    """Linear inside a rising grid and along its end segments outside."""
    if len(grid) != len(values) or not grid:
        raise ValueError("grid and values differ in length")
    if len(grid) == 1:
        return values[0]
    k = 0
    while k < len(grid) - 2 and x > grid[k + 1]:
        k += 1
    weight = (x - grid[k]) / (grid[k + 1] - grid[k])
    return values[k] + weight * (values[k + 1] - values[k])


def ring_frequency(params, band, vctrl):
    """Ring frequency at trim 16 and the set's temperature, linear in band and vctrl."""
    need(params, "temp", "ring_temps", "ring_bands", "ring_v", "ring_period")
    temps, bands, volts = params["ring_temps"], params["ring_bands"], params["ring_v"]
    periods = params["ring_period"]
    if len(periods) != len(temps) * len(bands) * len(volts):
        raise ValueError("ring_period does not match its grids")
    temperature = params["temp"][0]

    def at(t, b):
        start = (t * len(bands) + b) * len(volts)
        return interpolate(volts, periods[start:start + len(volts)], vctrl)

    def over_bands(t):
        return interpolate(bands, [at(t, b) for b in range(len(bands))], band)

    period = interpolate(temps, [over_bands(t) for t in range(len(temps))], temperature)
    if period <= 0.0:
        raise ValueError("ring period is not positive")
    return 1.0 / period


def vmid(params):
    """Preset level with the loop running and the injector off."""
    need(params, "ring_vddo", "r_rail", "i_core")
    return (params["ring_vddo"][0] - params["r_rail"][0] * params["i_core"][0]) / 2.0


# The kept rows of a fitted set are ring runs at the codes that its own controller keeps,
# so a derived set, whose ring, pushing or codes differ, runs on its table alone.
KEPT = load("fit").KEPT


def table_only(params):
    """Copy without the kept rows."""
    return {name: list(values) for name, values in params.items() if name not in KEPT}


def with_push_fall(params, new_fall):
    """Copy with push_fall replaced, and push_rise moved by the same amount at each code."""
    need(params, "trim_codes", "push_fall", "push_rise")
    old_fall = params["push_fall"]
    if len(new_fall) != len(old_fall) or len(params["push_rise"]) != len(old_fall):
        raise ValueError("push tables differ in length")
    derived = table_only(params)
    derived["push_fall"] = list(new_fall)
    derived["push_rise"] = [rise + new - old for rise, new, old in
                            zip(params["push_rise"], new_fall, old_fall)]
    return derived


def derive_cal_fail(params):
    """Pushing raised so that G is too small at every code, by CAL_FAIL_LEAST at the best one."""
    need(params, "push_fall")
    offset = CAL_FAIL_LEAST - min(params["push_fall"])
    return with_push_fall(params, [fall + offset for fall in params["push_fall"]])


def derive_cal_zero(params):
    """Pushing on the set's own mean slope, crossing zero at CAL_ZERO_OPTIMUM."""
    need(params, "trim_codes", "push_fall")
    codes, fall = params["trim_codes"], params["push_fall"]
    if len(codes) < 2 or codes[-1] <= codes[0]:
        raise ValueError("trim_codes needs two rising codes")
    slope = (fall[-1] - fall[0]) / (codes[-1] - codes[0])
    if slope >= 0.0:
        raise ValueError("push_fall does not fall with the trim code")
    return with_push_fall(params, [slope * (code - CAL_ZERO_OPTIMUM) for code in codes])


def derive_runaway(params):
    """Ring scaled so band 31 at vmid sits RUNAWAY_BAND31 above N fref, divider top 1.1 times that."""
    need(params, "fref", "div_fmax")
    target = RUNAWAY_BAND31 * RUNAWAY_N * params["fref"][0]
    scale = ring_frequency(params, 31, vmid(params)) / target
    derived = table_only(params)
    derived["ring_period"] = [period * scale for period in params["ring_period"]]
    derived["div_fmax"] = [RUNAWAY_DIVIDER * target]
    return derived


def fallback_move(temperature):
    """Temperature step of the standby cases, away from the nearer end of the range."""
    return FALLBACK_MOVE if temperature < FALLBACK_TURN else -FALLBACK_MOVE


def derive_fallback(params):
    """Ring tables at temp and temp -/+ FALLBACK_MOVE, the period times FALLBACK_FACTOR per move up."""
    need(params, "temp", "ring_temps", "ring_bands", "ring_v", "ring_period")
    temps, periods = params["ring_temps"], params["ring_period"]
    per_temperature = len(params["ring_bands"]) * len(params["ring_v"])
    if len(periods) != len(temps) * per_temperature:
        raise ValueError("ring_period does not match its grids")
    temperature = params["temp"][0]
    grid = [temperature - FALLBACK_MOVE, temperature, temperature + FALLBACK_MOVE]
    resampled = []
    for new_temperature in grid:
        scale = FALLBACK_FACTOR ** ((new_temperature - temperature) / FALLBACK_MOVE)
        for k in range(per_temperature):
            column = periods[k::per_temperature]
            resampled.append(scale * interpolate(temps, column, new_temperature))
    if min(resampled) <= 0.0:
        raise ValueError("ring period is not positive")
    derived = table_only(params)
    derived["ring_temps"] = grid
    derived["ring_period"] = resampled
    return derived


DERIVATIONS = {
    "cal_fail": (derive_cal_fail, "push_fall raised so that no code nulls it"),
    "cal_zero": (derive_cal_zero, f"push_fall crossing zero at code {CAL_ZERO_OPTIMUM}"),
    "runaway": (derive_runaway, f"ring scaled to put band 31 at vmid {RUNAWAY_BAND31} x {RUNAWAY_N} fref, "
                                f"div_fmax {RUNAWAY_DIVIDER} times that"),
    "fallback": (derive_fallback, f"ring period {FALLBACK_FACTOR} times longer {FALLBACK_MOVE:.0f} degC up, "
                                  f"so that the kept band misses N fref after a move in standby"),
}


# CASES

@dataclass
class Case:
    name: str
    corner: str
    derivation: str | None
    plusargs: dict = field(default_factory=dict)


def case_list(corners=SETS):
    cases = []
    for corner in corners:
        def add(name, derivation=None, **plusargs):
            cases.append(Case(f"{name}_{corner}", corner, derivation, plusargs))

        for ndiv in (14, 16, 18):
            add(f"cold_n{ndiv}", case="cold", ndiv=ndiv)
        add("cal_fail", "cal_fail", case="cal_fail")
        add("cal_zero", "cal_zero", case="cal_zero")
        for kind in ("lock", "standby"):
            for ndiv_to in (16, 18):
                add(f"div_{kind}_14_{ndiv_to}", case=f"div_{kind}", ndiv=14, ndiv_to=ndiv_to)
        add("false_lock", case="false_lock")
        add("runaway", "runaway", case="runaway", ndiv=RUNAWAY_N)
        add("standby_temp", case="standby_temp")
        add("standby_fallback", "fallback", case="standby_fallback")
        add("reset_cal", case="reset_cal")
        add("bad_div", case="bad_div")
        add(ICARUS_CASE, case=ICARUS_CASE)
    return cases


# RESULTS

def parse_failures(text):
    """Failed checks from a case's one count line."""
    if not isinstance(text, str):
        raise ValueError("case output is missing")
    values = FAILURES.findall(text)
    if len(values) != 1:
        raise ValueError(f"expected one failures line, found {len(values)}")
    value = values[0].strip()
    if not COUNT.fullmatch(value):
        raise ValueError(f"failures is not a count: {value!r}")
    return int(value)


def case_failures(returncode, text):
    """Failures of one run and a note; a crash, an overrun or a missing count is one failure."""
    try:
        count = parse_failures(text)
    except ValueError as error:
        return 1, f"no count ({error}), taken as one failure"
    if returncode != 0:
        return max(count, 1), f"exit code {returncode}, taken as a failure"
    return count, ""


def parse_result(text):
    values = RESULT.findall(text) if isinstance(text, str) else []
    if len(values) != 1:
        raise ValueError(f"expected one band_search_result line, found {len(values)}")
    return values[0].strip()


def total_failures(counts):
    """Sum over cases; a missing or malformed count is an error."""
    counts = list(counts)
    if not counts:
        raise ValueError("no cases")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"bad count {count!r}")
    return sum(counts)


def summary(text):
    """Check and figure lines of a case log, with the model's assertion messages counted.

    Count lines are reworded, because signoff reads every "name = value" line of the log
    as a figure.
    """
    lines = []
    assertions = 0
    for line in text.splitlines():
        if line.startswith("assertion failed"):
            assertions += 1
            if assertions <= 3:
                lines.append(line)
        elif CHECK_LINE.match(line) or "(model)" in line or line.startswith("case "):
            lines.append(line)
        elif FAILURES.match(line):
            lines.append(f"failed checks: {line.split('=', 1)[1].strip()}")
        elif RESULT.match(line):
            lines.append(f"first band search: {line.split('=', 1)[1].strip()}")
    if assertions > 3:
        lines.append(f"... {assertions} assertion messages in all")
    return lines


# BUILD AND RUN

def checked(command, folder, log_name):
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    (folder / log_name).write_text(output)
    if proc.returncode != 0:
        raise LogicBenchError(f"{' '.join(map(str, command))}: exit code {proc.returncode}\n{output[-4000:]}")
    return output


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicBenchError("no RTL under rtl/")
    model = [ROOT / "model" / name for name in MODEL_SOURCES]
    missing = [str(path) for path in model + [TESTBENCH] if not path.is_file()]
    if missing:
        raise LogicBenchError(f"missing sources: {', '.join(missing)}")
    return [model[0], *rtl, *model[1:], TESTBENCH]


def build_verilator(folder):
    binary = folder / "obj" / "Vlogic_tb"
    binary.unlink(missing_ok=True)
    checked(["verilator", "--binary", "--timing", "-j", "2", *model_run.VERILATOR_WARNINGS, "--top-module", TOP,
             *map(str, sources()), "--Mdir", "obj", "-o", binary.name], folder, "verilator.log")
    if not binary.is_file():
        raise LogicBenchError("Verilator wrote no binary")
    return binary


def build_icarus(folder):
    image = folder / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    checked(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources())],
            folder, "iverilog.log")
    if not image.is_file():
        raise LogicBenchError("iverilog wrote no image")
    return image


def parameter_files(folder, corners=SETS):
    """The fitted sets and the overrides derived from them, written into the run folder."""
    files = {}
    for corner in corners:
        source = ROOT / "tests" / "cases" / f"model_{corner}.params"
        if not source.is_file():
            raise LogicBenchError(f"missing parameter set {source}")
        files[(corner, None)] = source
        params = parse_params(source.read_text())
        for name, (derive, about) in DERIVATIONS.items():
            path = folder / f"{corner}_{name}.params"
            path.write_text(format_params(derive(params),
                                          f"benches/logic.py from {source.name}: {about}"))
            files[(corner, name)] = path
    return files


def run_case(command, case, params_file, folder):
    case_folder = folder / case.name
    case_folder.mkdir(exist_ok=True)
    arguments = [f"+params={params_file}", f"+max_cycles={MAX_CYCLES}"]
    arguments += [f"+{key}={value}" for key, value in case.plusargs.items()]
    proc = subprocess.run([*command, *arguments], cwd=case_folder, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    (case_folder / "run.log").write_text(output)
    count, note = case_failures(proc.returncode, output)
    return count, note, output


def reset_test(folder):
    spec = importlib.util.spec_from_file_location("bench_logic_reset", ROOT / "benches" / "logic_reset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = module.compile_bench(folder)
        counts = []
        for name, plusargs in module.RUNS.items():
            output = module.checked(["vvp", "-n", str(image), *plusargs], folder,
                                    name.replace(" ", "_") + ".log")
            count = module.parse_unknown(output)
            log(f"reset test, {name}: {count} output bits unknown (RTL in Icarus)")
            counts.append(count)
    except module.ResetTestError as error:
        raise LogicBenchError(f"reset test: {error}") from None
    return module.total_unknown(counts)


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = "/tmp"

    files = parameter_files(folder)
    binary = build_verilator(folder)
    icarus_folder = folder / "icarus"
    icarus_folder.mkdir(exist_ok=True)
    image = build_icarus(icarus_folder)

    cases = case_list()
    runs = [([str(binary)], case, folder) for case in cases]
    icarus_case = next(case for case in cases if case.name == f"{ICARUS_CASE}_tt")
    icarus_case = Case(f"{ICARUS_CASE}_icarus_tt", "tt", None, icarus_case.plusargs)
    runs.append((["vvp", "-n", str(image)], icarus_case, icarus_folder))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, command, case, files[(case.corner, case.derivation)], where)
                   for command, case, where in runs]
        results = [future.result() for future in futures]

    counts = {}
    outputs = {}
    for (command, case, _), (count, note, output) in zip(runs, results):
        simulator = "Icarus" if command[0] == "vvp" else "Verilator"
        log(f"--- case {case.name} ({simulator}, parameter set {case.corner}"
            + (f", {DERIVATIONS[case.derivation][1]}" if case.derivation else "") + ")")
        for line in summary(output):
            log(line)
        if note:
            log(note)
        counts[case.name] = count
        outputs[case.name] = output

    # Both simulators must find the same band, count and timing.
    try:
        agree = (parse_result(outputs[icarus_case.name])
                 == parse_result(outputs[f"{ICARUS_CASE}_tt"]))
    except ValueError as error:
        log(f"simulator comparison: {error}")
        agree = False
    log(f"simulator comparison: Icarus and Verilator {'agree' if agree else 'DIFFER'} on the first band search")
    counts[f"{ICARUS_CASE}_compare_tt"] = 0 if agree else 1

    for name, count in counts.items():
        print(f"case_{name} = {count}")
    print(f"failures = {total_failures(counts.values())}")
    print(f"reset_unknown = {reset_test(folder / 'reset')}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (LogicBenchError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
    sys.exit(code)
