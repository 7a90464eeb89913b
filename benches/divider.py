"""Divider count at 4 GHz, its top frequency behind the output buffer, and its margin over the ring."""

import math
import re
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

RATIOS = (8, 14, 15, 16, 17, 18)
BASE_FREQUENCY = 4e9
SWING = 0.45
COUNTED_PERIODS = 8  # at the base frequency
SWEEP_PERIODS = 4  # at each sweep point
# The first output period runs up to two inputs long (N = 17) and the output lags its
# input by up to 0.7 of a cycle at 16 GHz, so a run holds one settling period and four
# input cycles more, which ends it at least 1.3 cycles after the last counted edge.
SETTLE_PERIODS = 1
START_CYCLES = 4
SWEEP_TOP = 16e9  # twice the ring's top at tt; passing there ends the sweep
REFINEMENTS = 4  # 9 % resolution from 4 to 16 GHz
EDGE = 20e-12
WORKERS = 2
STEPS_PER_CYCLE = 50
MAX_STEP = 2e-12  # the ring run's divider aborts on longer steps
# Longest step of a count run by process. Newton can fail where the divider's output
# rises, in about 4 ps, and the run then ends on a too-small step. That happened at 3 ps
# on ratios 8 and 17 at ff, where 2.5 ps held, and at 4 ps on ratio 16 at tt.
COUNT_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 2.5e-12}
FALLBACK_STEP = 2e-12  # held by every ratio at every corner, so an aborted count runs again there
# Ratio 16 at tt stops on a too-small step about 9 ns into its 4 ps run, at the cost of a
# third of its whole run at 2 ps, so that count starts at the fallback step.
FALLBACK_FIRST = {("tt", 16)}
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
DIVIDER_CELLS = ["divider", "outbuf"]
RING_CELLS = ["ring", "replica", "bias", "outbuf", "divider"]
RING_RATIO = 15  # the first stage swallows, as in the loop's fastest count
RING_SETTLE = 2e-9
RING_CYCLES = 20  # measured cycles of the slowest ring
RING_SLOWEST = 5e9  # sets the run length, so the window still holds its cycles at ss
RING_FASTEST = {"tt": 9e9, "ss": 7e9, "ff": 12e9}  # sets the step; 11.2 GHz at ff
RING_DRIFT = 1e-3  # largest change of frequency from the window's first half to its second
POINTS = re.compile(r"^\s*(Accepted timepoints|Rejected timepoints|Transient iterations)\s*=\s*(\S+)\s*$",
                    re.MULTILINE)
POINT_KINDS = ("Accepted timepoints", "Rejected timepoints", "Transient iterations")
RUN_KINDS = ("base", "sweep", "ring")


# RATIO SETTINGS

def ratio_bits(ratio):
    """ext and p3..p0 for one ratio: 16 + p with ext low, 8 + p2..p0 with ext high."""
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise ValueError(f"ratio must be a whole number, got {ratio!r}")
    if 8 <= ratio <= 15:
        code, ext = ratio - 8, 1
    elif 16 <= ratio <= 31:
        code, ext = ratio - 16, 0
    else:
        raise ValueError(f"ratio {ratio} is outside 8 to 31")
    return {"ext": ext, "p3": code >> 3 & 1, "p2": code >> 2 & 1, "p1": code >> 1 & 1, "p0": code & 1}


def run_cycles(ratio, periods):
    """Input cycles of one count run: a settling period, the counted periods and the start."""
    ratio = measure._count("ratio", ratio)
    periods = measure._count("periods", periods)
    return ratio * (SETTLE_PERIODS + periods) + START_CYCLES


# RUN COST

def time_points(log_text):
    """Accepted and rejected time points and Newton iterations of one transient, as ngspice's rusage prints them."""
    if not isinstance(log_text, str):
        raise ValueError("the run's log is missing")
    found = {}
    for kind, value in POINTS.findall(log_text):
        if kind in found:
            raise ValueError(f"{kind.lower()} are printed twice")
        if not value.isdigit():
            raise ValueError(f"{kind.lower()} read {value!r}")
        found[kind] = int(value)
    missing = [kind.lower() for kind in POINT_KINDS if kind not in found]
    if missing:
        raise ValueError(f"the run's log holds no {' or '.join(missing)}")
    return tuple(found[kind] for kind in POINT_KINDS)


def count_steps(process, ratio, frequency):
    """Longest steps of a count run: the first, then each to run again at after a too-small step.

    The first is the process's own, cut to a fiftieth of an input cycle but never below the
    fallback step. The fallback step and a fiftieth of a cycle follow where they are shorter.
    """
    ratio = measure._count("ratio", ratio)
    frequency = measure._scalar("frequency", frequency, positive=True)
    cycle_step = 1 / (STEPS_PER_CYCLE * frequency)
    longest = COUNT_STEP.get(process, min(COUNT_STEP.values()))

    # Above 10 GHz a count steps at the fallback step in place of fifty steps a cycle. The
    # input edge, 18.75 ps at 16 GHz, still takes nine steps. Against runs at 1.25 ps the
    # counted output rises moved by at most 0.5 ps, though at ss four ratios left their
    # start a whole input cycle earlier.
    first = min(longest, max(FALLBACK_STEP, cycle_step))
    if (process, ratio) in FALLBACK_FIRST:
        first = min(first, FALLBACK_STEP)
    return tuple(sorted({step for step in (first, FALLBACK_STEP, cycle_step) if step <= first}, reverse=True))


# COUNT CHECKS

def input_counts(input_rises, output_rises):
    """Input rises within each output period, an output rise closing the period it ends."""
    inputs = measure._edges("input_rises", input_rises)
    outputs = measure._edges("output_rises", output_rises)
    if outputs.size < 2:
        raise ValueError(f"{outputs.size} output rises, needs 2 for one period")
    closed = np.searchsorted(inputs, outputs, side="right")
    return np.diff(closed)


def counts_right(input_rises, output_rises, ratio, source_period, periods):
    """True when the last periods output periods each span ratio input rises and ratio source periods."""
    ratio = measure._count("ratio", ratio)
    periods = measure._count("periods", periods)
    source_period = measure._scalar("source_period", source_period, positive=True)
    outputs = measure._edges("output_rises", output_rises)
    inputs = measure._edges("input_rises", input_rises)

    # a divider that stalls or races leaves too few or too many output edges
    if outputs.size < periods + 1:
        return False
    last = outputs[-(periods + 1):]
    counts = input_counts(inputs, last)
    spans = np.diff(last) / source_period
    return bool(np.all(counts == ratio) and np.all(np.abs(spans - ratio) < 0.25))


# FREQUENCY SEARCH

def time_step(stop, step):
    """The longest step up to step that ends the run half way between two steps.

    A run that ends on a whole number of maximum steps aborts on its last, rounding-sized step.
    """
    stop = measure._scalar("stop", stop, positive=True)
    step = measure._scalar("step", step, positive=True)
    return stop / (math.ceil(stop / step - 0.5) + 0.5)


def settled_frequency(time_points, difference, start, stop):
    """Mean frequency of a differential wave over start..stop, and its change from the first half to the second."""
    middle = 0.5 * (start + stop)
    early = measure.frequency(time_points, difference, 0.0, start, middle)
    late = measure.frequency(time_points, difference, 0.0, middle, stop)
    return measure.frequency(time_points, difference, 0.0, start, stop), late / early - 1


def ring_built(corner):
    """True when the ring, replica and bias subcircuits are there to simulate."""
    names = [".subckt " + cell + " " for cell in ("ring", "replica", "bias")]
    if corner.get("netlist"):
        text = Path(corner["netlist"]).read_text().lower()
        return all(name in text for name in names)
    return all((ROOT / "spice" / f"{cell}.sp").exists() for cell in ("ring", "replica", "bias"))


class Bench:
    def __init__(self):
        self.corner = spice.corner_from_env()
        print(f"wire_rr_ff = {self.corner['cwire_rr'] * 1e15:.3g}")
        self.folder = Path(self.corner["dir"] or ROOT / "build" / "divider" / self.corner["name"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = (ROOT / "benches" / "divider.sp").read_text()
        self.runs = 0
        self.retries = 0
        self.points = {kind: [0, 0, 0] for kind in RUN_KINDS}
        self.tally = threading.Lock()

    def add(self, kind, log):
        counts = time_points(log)
        with self.tally:
            self.runs += 1
            for index, value in enumerate(counts):
                self.points[kind][index] += value

    def simulate(self, kind, text, folder, name="run"):
        try:
            log = spice.run(text, folder, name)
        except spice.SimulationError as error:
            # an aborted run still prints its cost, and that cost stays in the tally
            if spice.too_small_step(error):
                self.add(kind, (Path(folder) / f"{name}.log").read_text(errors="replace"))
            raise
        self.add(kind, log)
        return log

    def count(self, kind, ratio, frequency, periods):
        """Simulate one ratio at one input frequency; return whether it counts right and its current."""
        cycles = run_cycles(ratio, periods)
        limits = count_steps(self.corner["process"], ratio, frequency)
        folder = self.folder / f"n{ratio}_{frequency / 1e9:.4f}ghz"
        folder.mkdir(parents=True, exist_ok=True)
        for attempt, limit in enumerate(limits):
            step = time_step(cycles / frequency, limit)
            params = {
                "freq": f"{frequency:.6g}",
                "swing": SWING,
                "edge": f"{min(EDGE, 0.3 / frequency):.4g}",
                "cycles": cycles,
                "window": ratio * periods,
                "step": f"{step:.4g}",
            }
            params.update(ratio_bits(ratio))
            text = spice.compose(self.deck, self.corner, DIVIDER_CELLS, ROOT, folder, params, KIT_CELLS)
            try:
                log = self.simulate(kind, text, folder, "run" if attempt == 0 else "retry")
                break
            except spice.SimulationError as error:
                if attempt == len(limits) - 1 or not spice.too_small_step(error):
                    raise
                with self.tally:
                    self.retries += 1
                print(f"note: n{ratio} at {frequency / 1e9:g} GHz stopped on a too-small step at "
                      f"{step * 1e12:.3g} ps, again at {limits[attempt + 1] * 1e12:.3g} ps", file=sys.stderr)
        current = spice.measures(log, ["idiv"])["idiv"]

        waves = spice.read_wrdata(folder / "waves", ["clk_div", "out"])
        level = 0.5 * self.corner["vdd"]
        input_rises = measure.crossings(waves["time"], waves["clk_div"], level, "rise")
        output_rises = measure.crossings(waves["time"], waves["out"], level, "rise")
        if input_rises.size < 2:
            return False, current
        return counts_right(input_rises, output_rises, ratio, 1 / frequency, periods), current

    def all_ratios(self, kind, frequency, periods):
        """Every ratio at one frequency, two runs at a time and longest first; stops starting runs after a miss."""
        results = {}
        process = self.corner["process"]
        points = {ratio: run_cycles(ratio, periods) / count_steps(process, ratio, frequency)[0] for ratio in RATIOS}
        queue = sorted(RATIOS, key=points.get, reverse=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            pending = {}
            while queue or pending:
                missed = any(not ok for ok, _ in results.values())
                while queue and len(pending) < WORKERS and not missed:
                    ratio = queue.pop(0)
                    pending[pool.submit(self.count, kind, ratio, frequency, periods)] = ratio
                if not pending:
                    break
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    results[pending.pop(future)] = future.result()
        return results

    def ring_top(self):
        """Ring frequency at band 31 and the top of the control range, its drift over the window and its swing."""
        folder = self.folder / "ring_top"
        folder.mkdir(parents=True, exist_ok=True)
        stop = RING_SETTLE + RING_CYCLES / RING_SLOWEST
        fastest = RING_FASTEST.get(self.corner["process"], max(RING_FASTEST.values()))
        step = time_step(stop, min(MAX_STEP, 1 / (STEPS_PER_CYCLE * fastest)))
        params = {"stop": f"{stop:.6g}", "step": f"{step:.4g}"}
        params.update(ratio_bits(RING_RATIO))
        text = spice.compose(RING_DECK, self.corner, RING_CELLS, ROOT, folder, params, KIT_CELLS)
        self.simulate("ring", text, folder)

        waves = spice.read_wrdata(folder / "waves", ["outp", "outn"])
        time_points = waves["time"]
        difference = waves["outp"] - waves["outn"]
        frequency, drift = settled_frequency(time_points, difference, RING_SETTLE, stop)
        if frequency * step * STEPS_PER_CYCLE > 1:
            raise ValueError(f"the ring ran at {frequency / 1e9:.2f} GHz, under {STEPS_PER_CYCLE} steps "
                             f"of {step * 1e12:.2f} ps a cycle")
        if abs(drift) > RING_DRIFT:
            raise ValueError(f"the ring's frequency moved {drift * 100:+.3f} % from the first half of the window "
                             f"to the second, more than {RING_DRIFT * 100:g} %")
        kept = time_points >= RING_SETTLE
        swing = float(np.max(waves["outp"][kept]) - np.min(waves["outp"][kept]))
        return frequency, drift, swing


# The ring's outputs feed the buffer, and the buffer the divider, as in the loop.
# Diodes stand in for the pump's and the injector's bias inputs, and the kick on
# the first stage starts the ring from rest.
RING_DECK = """ring top frequency
.param vdd=0.7 rscale=1 cscale=1
.param cwire=0.15f cwire_rr=0.15f
.param stop=20n step=2.5p
.param ext=0 p3=0 p2=0 p1=0 p0=0
.option method=trap klu rshunt=1e12
vsupply supply 0 {vdd}
rsupply supply vddo {2*rscale}
cdecap vddo 0 {100p*cscale}
vload load 0 {vdd}
vctrl vctrl 0 {vdd-0.15}
vext ext 0 {ext*vdd}
vp3 p3 0 {p3*vdd}
vp2 p2 0 {p2*vdd}
vp1 p1 0 {p1*vdd}
vp0 p0 0 {p0*vdd}
xbias vddo ibias_cp ibias_rep ibias_inj ibias_buf vddo 0 bias
xreplica vctrl """ + " ".join(["0"] * 31) + """ ibias_rep vb0 vr vddo 0 replica
xring vr vddo vddo vddo vddo vddo vddo outp outn vddo 0 ring
cwp outp 0 {cwire_rr}
cwn outn 0 {cwire_rr}
xbuf outp outn vddo ibias_buf clkp clkn clk_div vddo 0 outbuf
xloadp 0 load clkp loadp INVx4_ASAP7_75t_R
xloadn 0 load clkn loadn INVx4_ASAP7_75t_R
cloadp clkp 0 10f
cloadn clkn 0 10f
xdiv clk_div vddo p3 p2 p1 p0 ext out vddo 0 divider
Nfbp fbload out vddo vddo pmos_rvt nfin=2 l=20n
Nfbn fbload out 0 0 nmos_rvt nfin=3 l=20n
cfb fbload 0 {cwire}
Ncp ibias_cp ibias_cp vddo vddo pmos_lvt nfin=1 l=40n
Ninj ibias_inj ibias_inj 0 0 nmos_lvt nfin=1 l=40n
.ic v(vddo)={vdd} v(xring.a1)=0 v(xring.b1)=0.4
.tran {step} {stop} 0 {step} uic
.control
save v(outp) v(outn)
run
wrdata waves v(outp) v(outn)
rusage accept rejected traniter
quit
.endc
.end
"""


def main():
    bench = Bench()
    figures = {}
    cpu = {}

    # RATIOS AT THE BASE FREQUENCY
    cpu_start = usage.children_seconds()
    base = bench.all_ratios("base", BASE_FREQUENCY, COUNTED_PERIODS)
    cpu["base"] = usage.children_seconds() - cpu_start
    missing = [ratio for ratio in RATIOS if ratio not in base]
    errors = sum(not ok for ok, _ in base.values()) + len(missing)
    figures["ratio_errors"] = errors
    if errors == 0:
        loop_currents = [abs(base[ratio][1]) for ratio in RATIOS if ratio >= 14]
        figures["div_current_ua"] = max(loop_currents) * 1e6
        figures["div_power_mw"] = max(loop_currents) * bench.corner["vdd"] * 1e3

    # TOP FREQUENCY
    def passes(frequency):
        if frequency == BASE_FREQUENCY:
            return errors == 0
        results = bench.all_ratios("sweep", frequency, SWEEP_PERIODS)
        return len(results) == len(RATIOS) and all(ok for ok, _ in results.values())

    cpu_start = usage.children_seconds()
    if errors == 0:
        fmax, bounded = measure.search_top(passes, BASE_FREQUENCY, SWEEP_TOP, REFINEMENTS)
        if not bounded:
            print(f"note: still counting at the top of the sweep, {SWEEP_TOP / 1e9:g} GHz", file=sys.stderr)
        figures["div_fmax_ghz"] = fmax / 1e9
        figures["div_fmax_bounded"] = int(bounded)
    cpu["sweep"] = usage.children_seconds() - cpu_start

    # RING TOP AND MARGIN
    # No count runs behind the ring itself. Where div_margin is met, the sweep has every ratio
    # counting at and above the ring's top, and ring_top_swing_v shows the ring's swing there
    # beside the stand-in's.
    cpu_start = usage.children_seconds()
    if ring_built(bench.corner):
        ring, drift, swing = bench.ring_top()
        figures["ring_top_ghz"] = ring / 1e9
        figures["ring_top_drift_pct"] = drift * 100
        figures["ring_top_swing_v"] = swing
        if "div_fmax_ghz" in figures:
            figures["div_margin"] = figures["div_fmax_ghz"] * 1e9 / ring
    else:
        print("note: ring, replica or bias not built, so div_margin is not measured", file=sys.stderr)
    cpu["ring"] = usage.children_seconds() - cpu_start

    # COST
    for kind in RUN_KINDS:
        figures[f"{kind}_cpu_s"] = cpu[kind]
        figures[f"{kind}_points"], figures[f"{kind}_rejected"], figures[f"{kind}_iterations"] = bench.points[kind]
    figures["runs"] = bench.runs
    figures["retries"] = bench.retries
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if errors == 0 and "div_fmax_ghz" in figures else 1


if __name__ == "__main__":
    code = main()
    usage.report()
    sys.exit(code)
