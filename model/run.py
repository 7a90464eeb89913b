"""Build the real-number model, run its scenarios and reduce the traces to loop figures."""

import fcntl
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure  # noqa: E402
from pesclk.modelfiles import load  # noqa: E402

MODEL = ROOT / "model"
BLOCKS = ["model_params.sv", "pfd_pump.sv", "loop_filter.sv", "ring.sv", "rail.sv", "divider.sv", "pesclk_analog.sv"]
WORKERS = 4  # cases at once, six ramps in two rounds
# The engine's integration is kept out of line, and Verilator calls that impure because it
# reads the engine's state. Only the engine's own process calls it, so nothing is misordered.
VERILATOR_WARNINGS = ["-Wno-fatal", "-Wno-IMPURE", "-Wno-INITIALDLY", "-Wno-ZERODLY", "-Wno-lint", "-Wno-style"]
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2", "-O3", *VERILATOR_WARNINGS]
# Compiler levels for the code of each time step, the code run once at the start and
# Verilator's library. Only the whole model's time steps, where the ramps spend the bench's
# time, are worth -O3. The analog testbench runs at most a few hundred cycles and builds in
# half the time at -O0. Both tops build the library alike, so the second finds it cached.
OPTIMIZATION = {
    "model_tb": ["OPT_FAST=-O3", "OPT_SLOW=-O0", "OPT_GLOBAL=-O3"],
    "analog_tb": ["OPT_FAST=-O0", "OPT_SLOW=-O0", "OPT_GLOBAL=-O3"],
}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
TRAILER = re.compile(r"^- (\S+:\d+: Verilog \$finish|S i m u l a t i o n|Verilator: )")

# control range of the pump, and its marks
COMPLIANCE = 0.15  # V from either rail

# phase step and records
PHI0 = 5e-12
SETTLE_CYCLES = 3000
RECORD_CYCLES = 800
RAMP_ENDS = (-20.0, 110.0)
RAMP_RATE = 10.0  # degC/ms
STANDBY_CYCLES = 2500
ICARUS_CYCLES = 400
ICARUS_TOLERANCE = 0.1e-12  # s, both run the same arithmetic

# pump code aimed at the loop gain of the plan, as the loop bench picks it
ICP_NOMINAL = 70e-6
KVCO_PLAN = 4.8e9


# the logic bench's derived set whose ring the kept band cannot follow over a move in standby
FALLBACK_DERIVATION = "fallback"
FALLBACK_KEYS = {"standby_move_relock_us": "standby_fallback_relock_us",
                 "standby_move_fallback": "standby_fallback_ran"}


class ModelError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr)


# PARAMETERS

def parse_params(text):
    """Parameter file text to {name: [values]}, in file order."""
    if not isinstance(text, str):
        raise ValueError("parameter text is missing")
    tokens = []
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            tokens.extend(words)
    params = {}
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name in params:
            raise ValueError(f"parameter {name} given twice")
        if position + 1 >= len(tokens) or not re.fullmatch(r"\d+", tokens[position + 1]):
            raise ValueError(f"parameter {name} has no count")
        count = int(tokens[position + 1])
        values = tokens[position + 2:position + 2 + count]
        if count < 1 or len(values) != count:
            raise ValueError(f"parameter {name} needs {count} values, has {len(values)}")
        try:
            params[name] = [float(value) for value in values]
        except ValueError:
            raise ValueError(f"parameter {name} has a value that is not a number") from None
        position += 2 + count
    if not params:
        raise ValueError("no parameters")
    return params


def read_params(path):
    """The parameter file as {name: [values]}; a short or garbled line fails."""
    try:
        return parse_params(Path(path).read_text())
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None


def icp_for(params, kvco):
    """Pump code whose current at vdd/2 times kvco lies nearest the planned loop gain."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise ModelError(f"ring gain {kvco} Hz/V is not positive")
    current = pump_current(params, params["vdd"][0] / 2, 4)
    goal = ICP_NOMINAL * KVCO_PLAN
    return min(range(8), key=lambda code: abs(current * params["pump_code_scale"][code] / params["pump_code_scale"][4] * kvco - goal))


def pump_current(params, vctrl, code):
    """Mean of source and sink current at vctrl and code, from the tables."""
    grid = params["pump_v"]
    up = np.interp(vctrl, grid, params["pump_up"])
    down = np.interp(vctrl, grid, params["pump_dn"])
    return float(0.5 * (up + down) * params["pump_code_scale"][code])


def logic_bench():
    spec = importlib.util.spec_from_file_location("bench_logic", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fallback_set(params_file, folder):
    """The fitted set with the logic bench's fallback derivation, written into folder.

    Returns the file, the description of the derivation and the start and end temperatures of the move.
    """
    logic = logic_bench()
    params_file = Path(params_file)
    try:
        params = parse_params(params_file.read_text())
        derive, about = logic.DERIVATIONS[FALLBACK_DERIVATION]
        derived = derive(params)
    except (ValueError, OSError) as error:
        raise ModelError(f"{params_file}: no fallback set, {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{params_file.stem}_{FALLBACK_DERIVATION}.params"
    path.write_text(logic.format_params(derived, f"model/run.py from {params_file.name}: {about}"))
    start = params["temp"][0]
    return path, about, start, start + logic.fallback_move(start)


def fallback_figures(standby_figures):
    """The move's figures of a standby run on the fallback set, under their own names."""
    result = {}
    for key, name in FALLBACK_KEYS.items():
        if key not in standby_figures:
            raise ModelError(f"the standby run on the fallback set gave no {key}")
        result[name] = standby_figures[key]
    return result


# FITTED SET

KEPT_ROUNDS = 5  # rounds of cold starts and kept rows; a band search that still moves fails


def kept_codes(binary, params_file, folder, temp, ndivs=(14, 16, 18), ends=RAMP_ENDS):
    """Band and trim codes that the controller keeps from a cold start at each ratio and start temperature.

    Returns {(band, trim): vctrl at lock}, the corner's temperature first, and the cold
    starts as {(ndiv, temperature): figures}.
    """
    starts = [(n, t) for t in dict.fromkeys([float(temp), *ends]) for n in ndivs]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {key: pool.submit(run, binary, params_file, Path(folder) / f"cold_n{key[0]}_{key[1]:g}c",
                                 "coldstart", name="coldstart", ndiv=key[0], icp=4, temp_start=key[1])
                for key in starts}
        colds = {key: job.result() for key, job in jobs.items()}
    codes = {}
    for key, figures in colds.items():
        if figures.get("locked") != 1:
            raise ModelError(f"no lock from a cold start at N = {key[0]} and {key[1]:g} C")
        codes.setdefault((int(figures["band"]), int(figures["trim"])), figures["vctrl_lock"])
    return codes, colds


def fitted(corner, folder, log, figures=None, binary=None):
    """The model's fitted set at the corner: block fits, then kept rows at the codes the loop keeps.

    The blocks are fitted (model/fit.py), the whole model is built unless a binary is
    given, and cold starts at N = 14, 16 and 18 from the corner's temperature and both
    ends of the range name the band and trim codes that the controller keeps. Ring runs
    at those codes become kept rows, and the cold starts run again until they keep no code
    without a row. Returns the parameter file, the parameters and the binary.
    """
    fit = load("fit")
    folder = Path(folder).resolve()
    params_file, params = fit.fit(corner, folder / "fit", log, figures)
    binary = binary or build(folder / "build")
    for round_ in range(KEPT_ROUNDS):
        codes, _ = kept_codes(binary, params_file, folder / "kept" / f"round{round_}", params["temp"][0])
        missing = {code: vctrl for code, vctrl in codes.items() if fit.kept_row(params, *code) is None}
        log(f"model: cold starts keep band and trim {sorted(codes)}; "
            + (f"ring runs for {sorted(missing)}" if missing else "every one has its kept row"))
        if not missing:
            if figures is not None:
                figures["fit_kept_rounds"] = round_
            return params_file, params, binary
        params_file, params = fit.add_kept_rows(corner, folder / "fit", params, missing, log, figures)
    raise ModelError(f"the cold starts still keep codes without a kept row after {KEPT_ROUNDS} rounds")


def unkept(params, runs):
    """Names of runs whose band and trim codes have no kept row."""
    fit = load("fit")
    return [name for name, figures in runs
            if fit.kept_row(params, int(figures["band"]), int(figures["trim"])) is None]


# BUILD AND RUN

def _cache_dir(env):
    """ccache's folder for this build, failing plainly when ccache is missing."""
    if shutil.which("ccache") is None:
        raise ModelError("ccache is not installed, and the model is built through it (apt-get install ccache)")
    result = subprocess.run(["ccache", "--get-config", "cache_dir"], capture_output=True, text=True, env=env)
    folder = result.stdout.strip()
    if result.returncode != 0 or not folder:
        raise ModelError(f"ccache gave no cache folder: {result.stderr.strip()}")
    return Path(folder)


def _verilate(folder, top, sources):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / f"V{top}"
    env = dict(os.environ, TMPDIR="/tmp", CCACHE_BASEDIR=str(folder))
    cache = _cache_dir(env)
    cache.mkdir(parents=True, exist_ok=True)

    # Sources are named from the top of the tree, because Verilator writes their names into
    # the C++ and a copy of the tree elsewhere must compile to the same text to hit the cache.
    names = [str(Path(source).resolve().relative_to(ROOT)) for source in sources]
    make = [word for setting in ["OBJCACHE=ccache", *OPTIMIZATION[top]] for word in ("-MAKEFLAGS", setting)]
    command = ["verilator", *VERILATOR_FLAGS, *make, "--top-module", top,
               "--Mdir", str(folder / "obj"), "-o", binary.name, *names]

    # Benches building the same top wait for each other, so that the later ones find the
    # objects of the first in the cache.
    with open(cache / f"pesclk-{top}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator failed for {top}, see {folder / 'verilator.log'}")
    return binary


def build(folder):
    """Verilate the whole model (analog side, controller RTL, scenarios) into folder."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pesclk_ctrl.sv" for path in rtl):
        raise ModelError("rtl/pesclk_ctrl.sv is missing")
    sources = [MODEL / BLOCKS[0], *rtl, *(MODEL / name for name in BLOCKS[1:]),
               MODEL / "pesclk_model.sv", MODEL / "model_tb.sv"]
    return _verilate(folder, "model_tb", sources)


def build_analog(folder):
    """Verilate the analog side alone with its fixed-code testbench."""
    return _verilate(folder, "analog_tb", [*(MODEL / name for name in BLOCKS), MODEL / "analog_tb.sv"])


def parse_output(text, name):
    """The `name = value` figures of a run; any other line, or a failed check, fails."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or TRAILER.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"{name}: unexpected output line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{name}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    if "assert_failures" not in figures:
        raise ModelError(f"{name}: the run printed no assert_failures")
    if figures["assert_failures"] != 0:
        raise ModelError(f"{name}: {figures['assert_failures']:.0f} invariant checks failed")
    return figures


def _execute(command, folder, name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name} exited with {result.returncode}, see {folder / (name + '.log')}")
    return parse_output(result.stdout, name)


def plusargs(**values):
    return [f"+{key}={value}" for key, value in values.items()]


def run(binary, params_file, folder, scenario, **options):
    """Run one scenario of the whole model and return the figures it prints."""
    params_file = Path(params_file).resolve()
    if not params_file.exists():
        raise ModelError(f"parameter file {params_file} is missing")
    folder = Path(folder).resolve()
    name = options.pop("name", scenario)
    command = [str(binary), f"+params={params_file}", f"+scenario={scenario}", *plusargs(**options)]
    return _execute(command, folder, name)


# TRACES

def read_trace(path):
    """Reference and fb edges (s), vctrl at each reference edge and the marks of a trace file."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"trace {path} is missing")
    ref, vctrl, fb, marks = [], [], [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "ref" and len(words) == 3:
                ref.append(float(words[1]) * 1e-12)
                vctrl.append(float(words[2]))
            elif words[0] == "fb" and len(words) == 2:
                fb.append(float(words[1]) * 1e-12)
            elif words[0] in ("step", "start", "release"):
                marks[words[0]] = [float(word) for word in words[1:]]
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: unreadable trace line {line!r}") from None
    if len(ref) < 2 or len(fb) < 2:
        raise ModelError(f"{path}: {len(ref)} reference and {len(fb)} fb edges, too few")
    return {"ref": np.array(ref), "vctrl": np.array(vctrl), "fb": np.array(fb), "marks": marks}


def step_phases(trace, period):
    """fb phase per reference cycle after a reference step, against the unstepped reference (s).

    Returns (theta, phi0): theta starts at the first reference edge after the step and is
    zero before it, so that it rises towards phi0.
    """
    if "step" not in trace["marks"]:
        raise ModelError("the trace has no step mark")
    at, phi0 = trace["marks"]["step"]
    at *= 1e-12
    if not (math.isfinite(phi0) and phi0 != 0):
        raise ModelError(f"phase step {phi0} is not usable")
    # the first and last reference edges of the record may miss their fb edge
    ref = trace["ref"][1:-1]
    offsets = measure.edge_offsets(ref, trace["fb"], period)
    before = ref < at
    if before.sum() < 10 or (~before).sum() < 50:
        raise ModelError("too few cycles around the step")
    rest = offsets[before][-min(50, int(before.sum())):]
    theta = offsets[~before] + phi0 - float(np.mean(rest))
    return theta, phi0


def closed_loop(theta, phi0, fref, frequencies):
    """|H| at the given frequencies from the step response: DTFT of the differenced phase over phi0."""
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size < 8 or not np.all(np.isfinite(theta)):
        raise ModelError("step response is empty or not finite")
    impulse = np.diff(np.concatenate([[0.0], theta])) / phi0
    n = np.arange(impulse.size)
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies) / fref, n))
    return np.abs(phase @ impulse)


def bandwidth_and_peaking(frequencies, magnitude):
    """First frequency where |H| falls to -3 dB (interpolated in dB) and the peak of |H| in dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = 20 * np.log10(np.maximum(np.asarray(magnitude, dtype=float), 1e-30))
    if frequencies.size != gain_db.size or frequencies.size < 2:
        raise ModelError("frequency and gain grids differ")
    below = np.flatnonzero(gain_db <= -3.0103)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the response never crosses -3 dB inside the grid")
    k = below[0]
    f0, f1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
    g0, g1 = gain_db[k - 1], gain_db[k]
    crossing = math.exp(f0 + (f1 - f0) * (-3.0103 - g0) / (g1 - g0))
    return crossing, float(np.max(gain_db))


def response_grid(fref):
    return np.logspace(5, math.log10(fref / 2), 1500)


# LINEAR LOOP

def linear_loop(params, icp, kvco, ndiv):
    """Bandwidth and peaking of the s-domain loop with the same blocks, for the log."""
    r, c1, c2 = params["r_filter"][0], params["c1"][0], params["c2"][0]
    fref = params["fref"][0]
    frequencies = response_grid(fref)
    s = 2j * np.pi * frequencies
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    poles = 1 / (1 + s / (2 * np.pi * params["vr_pole"][0]))
    delay = np.exp(-s * params["div_latency"][0])
    gain = icp * kvco * impedance * poles * delay / (ndiv * s)
    return bandwidth_and_peaking(frequencies, np.abs(gain / (1 + gain)))


# SCENARIOS

def _step_case(binary, params_file, folder, ndiv, icp):
    folder = Path(folder) / f"step_n{ndiv}"
    trace = folder / "step.trace"
    figures = run(binary, params_file, folder, "step", ndiv=ndiv, icp=icp, phi0=f"{PHI0:.3e}",
                  settle_cycles=SETTLE_CYCLES, record_cycles=RECORD_CYCLES, trace=trace)
    if figures.get("locked") != 1:
        raise ModelError(f"N = {ndiv}: no lock before the phase step")
    if figures.get("ndiv_lock") != ndiv or figures.get("icp_lock") != icp:
        raise ModelError(f"N = {ndiv}: the loop ran at N = {figures.get('ndiv_lock')}, pump code {figures.get('icp_lock')}")
    return figures, read_trace(trace)


def _ramp_case(binary, params_file, folder, ndiv, icp, start, stop):
    name = f"ramp_n{ndiv}_{'up' if stop > start else 'down'}"
    figures = run(binary, params_file, Path(folder) / name, "ramp", name=name, ndiv=ndiv, icp=icp,
                  temp_start=start, temp_stop=stop, rate=RAMP_RATE)
    if figures.get("locked") is None or "ramp_vctrl_min" not in figures:
        raise ModelError(f"{name}: no lock at the start of the ramp")
    return name, figures


def _icarus_case(params_file, folder, analog_binary, icp, step16):
    """Phase errors of Icarus and of Verilator from the lock point at N = 16."""
    lock16 = step16.result()[0]
    start = dict(band=int(lock16["band"]), icp=icp, trim=int(lock16["trim"]), ndiv=16,
                 vctrl=lock16["vctrl_lock"], nz=lock16["vctrl_lock"], lead_s=40e-12)
    icarus = icarus_step(params_file, Path(folder) / "icarus", cycles=ICARUS_CYCLES, **start)
    verilator = step_response(params_file, Path(folder) / "analog", cycles=ICARUS_CYCLES, binary=analog_binary, **start)
    return icarus, verilator


def ramp_margin(runs, vdd):
    """Least distance (mV) of vctrl from the control range over every ramp, and the run that set it."""
    if not runs:
        raise ModelError("no ramp ran")
    low, high = COMPLIANCE, vdd - COMPLIANCE
    worst = None
    for name, figures in runs:
        try:
            margin = min(figures["ramp_vctrl_min"] - low, high - figures["ramp_vctrl_max"]) * 1e3
        except KeyError as missing:
            raise ModelError(f"{name} gave no {missing}") from None
        if not math.isfinite(margin):
            raise ModelError(f"{name} gave a margin of {margin}")
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    return worst


def ramp_flags(runs):
    """Most loss-of-lock flags of any ramp, counting a dropped lock flag as one too."""
    if not runs:
        raise ModelError("no ramp ran")
    worst = None
    for name, figures in runs:
        if "ramp_lol" not in figures or "ramp_lock_lost" not in figures:
            raise ModelError(f"{name} gave no loss-of-lock count")
        flags = max(figures["ramp_lol"], figures["ramp_lock_lost"])
        if worst is None or flags > worst[0]:
            worst = (flags, name)
    return worst


BW_RANGE_MHZ = (5.0, 20.0)  # the loop bandwidth row


def figures(params_file, folder, ndivs=(14, 16, 18), icp=None, binary=None):
    """Loop, cold-start, ramp and standby figures of the model at every ratio, worst kept.

    The whole model is built into folder unless its binary is given.
    """
    folder = Path(folder).resolve()
    params = read_params(params_file)
    with ThreadPoolExecutor(max_workers=2) as pool:
        analog = pool.submit(build_analog, folder / "analog" / "build")
        binary = binary or build(folder / "build")
        analog_binary = analog.result()
    fref = params["fref"][0]
    period = 1 / fref

    if icp is None:
        start = run(binary, params_file, folder / "icp", "coldstart", ndiv=16, icp=4)
        if start.get("locked") != 1 or "kvco_hz_v" not in start:
            raise ModelError("no lock at the reset pump code, so no pump code can be chosen")
        kvco = start["kvco_hz_v"]
        icp = icp_for(params, kvco)
        log(f"model: pump code {icp} for Kvco {kvco / 1e9:.3f} GHz/V at the lock point")
    result = {"icp_code": icp}
    fallback_file, fallback_about, fallback_start, fallback_stop = fallback_set(params_file, folder / "standby_fallback")

    # The ramps take most of the time, so they go first and the short cases fill the
    # workers behind them. The Icarus comparison waits in the queue for the lock at N = 16,
    # which a worker has taken up before it.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ramps = [pool.submit(_ramp_case, binary, params_file, folder, n, icp, a, b)
                 for n in ndivs for a, b in (RAMP_ENDS, RAMP_ENDS[::-1])]
        steps = {n: pool.submit(_step_case, binary, params_file, folder, n, icp)
                 for n in sorted(ndivs, key=lambda n: n != 16)}
        standby = pool.submit(run, binary, params_file, folder / "standby", "standby", ndiv=16, icp=icp,
                              temp_start=RAMP_ENDS[0], temp_stop=RAMP_ENDS[1], standby_cycles=STANDBY_CYCLES)
        fallback = pool.submit(run, binary, fallback_file, folder / "standby_fallback", "standby",
                               name="standby_fallback", ndiv=16, icp=icp, temp_start=fallback_start,
                               temp_stop=fallback_stop, standby_cycles=STANDBY_CYCLES)
        agreement = pool.submit(_icarus_case, params_file, folder, analog_binary, icp, steps[16])
        step_results = {n: steps[n].result() for n in ndivs}
        ramp_runs = [future.result() for future in ramps]
        standby_figures = standby.result()
        fallback_run = fallback.result()
        icarus, verilator = agreement.result()

    # every loop figure must come from a band and trim with its kept row
    off_rows = unkept(params, [(f"step_n{n}", step_results[n][0]) for n in ndivs] + ramp_runs)
    if off_rows:
        raise ModelError(f"{', '.join(off_rows)} ran at band and trim codes without a kept row")
    result["kept_rows"] = len(params.get("kept_band", []))

    # loop response
    grid = response_grid(fref)
    cold = []
    for n, (run_figures, trace) in step_results.items():
        theta, phi0 = step_phases(trace, period)
        bandwidth, peaking = bandwidth_and_peaking(grid, closed_loop(theta, phi0, fref, grid))
        kvco = run_figures["kvco_hz_v"]
        current = pump_current(params, run_figures["vctrl_lock"], icp)
        linear_bw, linear_peak = linear_loop(params, current, kvco, n)
        log(f"model N = {n}: bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB from the step "
            f"response; s-domain loop {linear_bw / 1e6:.2f} MHz, {linear_peak:.2f} dB "
            f"(Icp {current * 1e6:.1f} uA, Kvco {kvco / 1e9:.3f} GHz/V, band {run_figures['band']:.0f}, "
            f"trim {run_figures['trim']:.0f}, vctrl {run_figures['vctrl_lock']:.4f} V)")
        result[f"bw_mhz_n{n}"] = bandwidth / 1e6
        result[f"peaking_db_n{n}"] = peaking
        result[f"linear_bw_mhz_n{n}"] = linear_bw / 1e6
        result[f"linear_peaking_db_n{n}"] = linear_peak
        cold.append((run_figures["cold_start_us"], n))

    # The loop gain does not depend on N in the plan, but the lock point does, so the
    # ratio whose bandwidth lies nearest an end of its range and the highest peaking stand.
    result["bw_mhz"], bw_n = min(((result[f"bw_mhz_n{n}"], n) for n in step_results),
                                 key=lambda item: min(item[0] / BW_RANGE_MHZ[0], BW_RANGE_MHZ[1] / item[0]))
    result["peaking_db"], peak_n = max((result[f"peaking_db_n{n}"], n) for n in step_results)
    log(f"model: bandwidth taken at N = {bw_n}, peaking at N = {peak_n}")

    # the same start in Icarus and in Verilator
    if icarus.size != verilator.size:
        raise ModelError(f"Icarus gave {icarus.size} phase errors, Verilator {verilator.size}")
    result["icarus_difference_ps"] = float(np.max(np.abs(icarus - verilator))) * 1e12
    if result["icarus_difference_ps"] > ICARUS_TOLERANCE * 1e12:
        raise ModelError(f"Icarus and Verilator differ by {result['icarus_difference_ps']:.3f} ps")

    # cold start
    if any(took < 0 for took, _ in cold):
        raise ModelError(f"no lock within the cycle limit at N = {[n for took, n in cold if took < 0]}")
    result["cold_start_us"], worst_n = max(cold)
    log(f"model: cold start worst at N = {worst_n}")

    # ramps
    margin, margin_run = ramp_margin(ramp_runs, params["vdd"][0])
    flags, flags_run = ramp_flags(ramp_runs)
    for name, values in ramp_runs:
        log(f"model {name}: vctrl {values['ramp_vctrl_min']:.4f} to {values['ramp_vctrl_max']:.4f} V, "
            f"band {values['band']:.0f}, loss of lock {values['ramp_lol']:.0f}, lock dropped {values['ramp_lock_lost']:.0f}")
    result["ramp_margin_mv"] = margin
    result["ramp_lol"] = flags
    log(f"model: ramp margin worst in {margin_run}, loss-of-lock count worst in {flags_run}")

    # standby
    for key in ("standby_relock_us", "standby_codes_kept", "standby_move_relock_us", "standby_move_fallback",
                "standby_move_band_before", "standby_move_band_after"):
        if key not in standby_figures:
            raise ModelError(f"the standby run gave no {key}")
        result[key] = standby_figures[key]
    log(f"model standby on the fitted set, {RAMP_ENDS[0]:.0f} to {RAMP_ENDS[1]:.0f} degC in the second standby: "
        f"relock {result['standby_move_relock_us']:.2f} us, fallback search ran {result['standby_move_fallback']:.0f}, "
        f"band {result['standby_move_band_before']:.0f} to {result['standby_move_band_after']:.0f}")
    result.update(fallback_figures(fallback_run))
    log(f"model standby_fallback on the fitted set derived as in the logic bench ({fallback_about}), {fallback_start:.0f} to "
        f"{fallback_stop:.0f} degC in the second standby: relock {result['standby_fallback_relock_us']:.2f} us, "
        f"fallback search ran {result['standby_fallback_ran']:.0f}")
    return result


def step_response(params_file, folder, band, icp, trim, ndiv, vctrl, nz, lead_s, cycles, binary=None):
    """Phase error per reference cycle (fb minus reference, s) of the analog model, fixed codes.

    The model starts in the given state, the reference follows the first fb edge by
    lead_s and the pump is held over that first reference edge, as the transistor loop
    is started. The errors are those of the reference edges after the release. A binary
    from build_analog can be passed in, otherwise one is built in folder.
    """
    folder = Path(folder).resolve()
    binary = binary or build_analog(folder / "build")
    trace = folder / "step_response.trace"
    command = [str(binary), f"+params={Path(params_file).resolve()}", *plusargs(
        band=band, icp=icp, trim=trim, ndiv=ndiv, vctrl0=f"{vctrl:.6f}", nz0=f"{nz:.6f}",
        lead=f"{lead_s:.6e}", cycles=cycles, trace=trace)]
    _execute_analog(command, folder, "step_response")
    return offsets_after_release(read_trace(trace), 1 / read_params(params_file)["fref"][0])


def _execute_analog(command, folder, name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name} exited with {result.returncode}, see {folder / (name + '.log')}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.strip() and not TRAILER.match(line.strip()):
            raise ModelError(f"{name}: unexpected output line {line!r}")
    if "cycles" not in figures:
        raise ModelError(f"{name}: the run did not finish its cycles")
    return figures


def offsets_after_release(trace, period):
    if "release" not in trace["marks"]:
        raise ModelError("the trace has no release mark")
    release = trace["marks"]["release"][0] * 1e-12
    ref, fb = trace["ref"], trace["fb"]
    return measure.edge_offsets(ref[ref > release], fb[fb > release - 0.5 * period], period)


def icarus_step(params_file, folder, band, icp, trim, ndiv, vctrl, nz, lead_s, cycles=ICARUS_CYCLES):
    """The same short start as step_response, compiled and run in Icarus Verilog."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "analog_tb.vvp"
    sources = [str(MODEL / name) for name in BLOCKS] + [str(MODEL / "analog_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "analog_tb", "-o", str(image), *sources],
                            cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed, see {folder / 'iverilog.log'}")
    trace = folder / "icarus.trace"
    command = ["vvp", "-n", str(image), f"+params={Path(params_file).resolve()}", *plusargs(
        band=band, icp=icp, trim=trim, ndiv=ndiv, vctrl0=f"{vctrl:.6f}", nz0=f"{nz:.6f}",
        lead=f"{lead_s:.6e}", cycles=cycles, trace=trace)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "cycles = " not in result.stdout:
        raise ModelError(f"the Icarus run failed, see {folder / 'icarus.log'}")
    return offsets_after_release(read_trace(trace), 1 / read_params(params_file)["fref"][0])
