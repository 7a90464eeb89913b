import importlib.util
import math
import threading
from pathlib import Path

import numpy as np
import pytest

from pesclk import measure

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


divider = load("divider")
outbuf = load("outbuf")

PERIOD = 250e-12


def clock(cycles, period=PERIOD, start=0.1e-12):
    return start + period * np.arange(cycles)


def divided(inputs, ratios, delay=30e-12):
    """Output rises a fixed delay after every ratio-th input rise, ratios taken in turn."""
    rises, index, turn = [], 0, 0
    while index < inputs.size:
        rises.append(inputs[index] + delay)
        index += ratios[turn % len(ratios)]
        turn += 1
    return np.array(rises)


# RATIO SETTINGS

@pytest.mark.parametrize(
    "ratio, bits",
    [
        (8, (1, 0, 0, 0, 0)),
        (14, (1, 0, 1, 1, 0)),
        (15, (1, 0, 1, 1, 1)),
        (16, (0, 0, 0, 0, 0)),
        (17, (0, 0, 0, 0, 1)),
        (18, (0, 0, 0, 1, 0)),
        (31, (0, 1, 1, 1, 1)),
    ],
)
def test_ratio_bits(ratio, bits):
    settings = divider.ratio_bits(ratio)
    assert tuple(settings[key] for key in ("ext", "p3", "p2", "p1", "p0")) == bits


@pytest.mark.parametrize("ratio", [7, 32, 14.0, True, "16", None])
def test_ratio_bits_refuses(ratio):
    with pytest.raises(ValueError):
        divider.ratio_bits(ratio)


# INPUT COUNTS

def test_input_counts_steady():
    inputs = clock(200)
    counts = divider.input_counts(inputs, divided(inputs, [16]))
    assert counts.size >= 8
    assert np.all(counts == 16)


def test_input_counts_keeps_order():
    inputs = clock(300)
    assert list(divider.input_counts(inputs, divided(inputs, [15, 17]))[:4]) == [15, 17, 15, 17]
    assert list(divider.input_counts(inputs, divided(inputs, [17, 15]))[:4]) == [17, 15, 17, 15]


@pytest.mark.parametrize(
    "inputs, outputs",
    [
        (None, [1e-9, 2e-9]),
        ([0.0, 1e-10, 2e-10], None),
        ([0.0, 1e-10, 2e-10], [1e-9]),
        ([0.0, 2e-10, 1e-10], [1e-9, 2e-9]),
        ([0.0, float("nan"), 2e-10], [1e-9, 2e-9]),
        ([0.0, 1e-10, 2e-10], "garbled"),
    ],
)
def test_input_counts_refuses(inputs, outputs):
    with pytest.raises(ValueError):
        divider.input_counts(inputs, outputs)


# COUNT CHECK

def test_counts_right_exact():
    inputs = clock(200)
    assert divider.counts_right(inputs, divided(inputs, [16]), 16, PERIOD, 8)


def test_counts_right_wrong_ratio():
    inputs = clock(200)
    outputs = divided(inputs, [16])
    assert not divider.counts_right(inputs, outputs, 17, PERIOD, 8)
    assert not divider.counts_right(inputs, outputs, 8, PERIOD, 8)


def test_counts_right_one_short_period():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 9 + [15])
    assert not divider.counts_right(inputs, outputs, 16, PERIOD, 10)


def test_counts_right_buffer_drops_an_edge():
    # the divider counts the buffer's edges right, but one ring cycle was lost on the way
    inputs = clock(200)
    outputs = divided(inputs, [16])
    kept = np.delete(inputs, 150)
    shifted = np.where(outputs > inputs[150], outputs + PERIOD, outputs)
    assert not divider.counts_right(kept, shifted, 16, PERIOD, 8)


def test_counts_right_wrong_source_period():
    inputs = clock(200)
    outputs = divided(inputs, [16])
    assert not divider.counts_right(inputs, outputs, 16, 2 * PERIOD, 8)


def test_counts_right_too_few_periods():
    inputs = clock(100)
    outputs = divided(inputs, [16])
    assert outputs.size < 9
    assert not divider.counts_right(inputs, outputs, 16, PERIOD, 8)


@pytest.mark.parametrize(
    "ratio, period, periods",
    [(0, PERIOD, 8), (16, 0.0, 8), (16, -PERIOD, 8), (16, PERIOD, 0), (16, float("nan"), 8), (16.5, PERIOD, 8)],
)
def test_counts_right_refuses(ratio, period, periods):
    inputs = clock(200)
    with pytest.raises(ValueError):
        divider.counts_right(inputs, divided(inputs, [16]), ratio, period, periods)


def test_counts_right_refuses_garbled_edges():
    inputs = clock(200)
    outputs = divided(inputs, [16])
    outputs[3] = outputs[2]
    with pytest.raises(ValueError):
        divider.counts_right(inputs, outputs, 16, PERIOD, 8)


# RUN LENGTH

def test_run_cycles():
    assert divider.run_cycles(17, 8) == 157
    assert divider.run_cycles(8, 4) == 44


@pytest.mark.parametrize("ratio, periods", [(0, 8), (16, 0), (16.5, 8), (True, 8), (16, None)])
def test_run_cycles_refuses(ratio, periods):
    with pytest.raises(ValueError):
        divider.run_cycles(ratio, periods)


@pytest.mark.parametrize("ratio, periods", [(17, 8), (17, 4), (8, 8), (18, 4)])
def test_run_holds_a_slow_first_period(ratio, periods):
    # as at N = 17 and 16 GHz at ss: a first period two inputs long, the output 0.7 of a cycle late
    cycles = divider.run_cycles(ratio, periods)
    inputs = clock(cycles)
    outputs = divided(inputs, [ratio + 2] + [ratio] * periods, delay=0.7 * PERIOD)
    outputs = outputs[outputs < cycles * PERIOD]
    assert divider.counts_right(inputs, outputs, ratio, PERIOD, periods)

    shorter = cycles - ratio
    kept = outputs[outputs < shorter * PERIOD]
    assert not divider.counts_right(inputs[:shorter], kept, ratio, PERIOD, periods)


@pytest.mark.parametrize("stop, step", [(20.5e-9, 2e-12), (43e-9, 2e-12), (6.875e-9, 1.25e-12), (32.4e-9, 2e-12)])
def test_time_step_ends_between_steps(stop, step):
    shorter = divider.time_step(stop, step)
    assert step * (1 - 1e-4) < shorter <= step
    assert (stop / shorter) % 1 == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("stop, step", [(0.0, 2e-12), (20e-9, -2e-12), (float("nan"), 2e-12), (20e-9, None)])
def test_time_step_refuses(stop, step):
    with pytest.raises(ValueError):
        divider.time_step(stop, step)


# RUN COST

def test_time_points():
    log = ("No. of Data Rows : 13080\nAccepted timepoints = 13081\n\nRejected timepoints = 14\n\n"
           "Transient iterations = 45310\nngspice-45 done\n")
    assert divider.time_points(log) == (13081, 14, 45310)


@pytest.mark.parametrize(
    "log",
    [
        None,
        "",
        "Accepted timepoints = 13081\n",
        "Rejected timepoints = 14\n",
        "Accepted timepoints = 13081\nRejected timepoints = 14\n",
        "Accepted timepoints = many\nRejected timepoints = 14\nTransient iterations = 45310\n",
        "Accepted timepoints = 13081\nRejected timepoints = -14\nTransient iterations = 45310\n",
        "Accepted timepoints = 13081\nRejected timepoints = 14\nTransient iterations = 4.5e4\n",
        "Accepted timepoints = 13081\nRejected timepoints = 14\nTransient iterations = 45310\n"
        "Accepted timepoints = 200\n",
    ],
)
def test_time_points_refuses(log):
    with pytest.raises(ValueError):
        divider.time_points(log)


# COUNT STEP

@pytest.mark.parametrize(
    "process, ratio, frequency, steps",
    [("tt", 17, 4e9, (4e-12, 2e-12)), ("ss", 16, 4e9, (4e-12, 2e-12)), ("ff", 8, 4e9, (2.5e-12, 2e-12)),
     ("tt", 16, 4e9, (2e-12,)), ("ff", 17, 6e9, (2.5e-12, 2e-12)), ("tt", 8, 8e9, (2.5e-12, 2e-12)),
     ("tt", 8, 10e9, (2e-12,)), ("tt", 18, 16e9, (2e-12, 1.25e-12)), ("ff", 16, 16e9, (2e-12, 1.25e-12)),
     ("tt", 16, 16e9, (2e-12, 1.25e-12)), ("sf", 14, 4e9, (2.5e-12, 2e-12))],
)
def test_count_steps(process, ratio, frequency, steps):
    assert divider.count_steps(process, ratio, frequency) == pytest.approx(steps, rel=1e-9)


@pytest.mark.parametrize("ratio, frequency", [(16, 0.0), (16, -4e9), (16, float("nan")), (16, None),
                                              (0, 4e9), (16.5, 4e9), (None, 4e9)])
def test_count_steps_refuses(ratio, frequency):
    with pytest.raises(ValueError):
        divider.count_steps("tt", ratio, frequency)


def test_too_small():
    assert divider.spice.too_small_step(divider.spice.SimulationError("run.sp: Timestep too small"))
    assert not divider.spice.too_small_step(divider.spice.SimulationError("run.sp: exit code 1"))


def count_log(accepted, aborted=False):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1.8e-09\n" if aborted else "idiv = 2.15e-05\n"
    return f"{stop}Accepted timepoints = {accepted}\nRejected timepoints = 3\nTransient iterations = {4 * accepted}\n"


def count_waves(folder, ratio, frequency, cycles, vdd=0.7):
    period = 1 / frequency
    time_points = np.arange(0.0, cycles * period, period / 50)
    phase = time_points / period
    clk_div = np.where(phase % 1 < 0.5, vdd, 0.0)
    out = np.where((phase - 0.3) % ratio < 1, vdd, 0.0) * (phase > 1)
    rows = np.column_stack([time_points, clk_div, time_points, out])
    np.savetxt(Path(folder) / "waves", rows)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    return divider.Bench()


def fake_run(results, decks):
    """ngspice in place: each call takes the next result, aborted or not, and writes its log and waves."""
    def run(text, folder, name="run", timeout=3600):
        decks.append(text)
        aborted, ratio, frequency = results.pop(0)
        cycles = divider.run_cycles(ratio, 8)
        count_waves(folder, ratio, frequency, cycles)
        log = count_log(1000, aborted)
        Path(folder, f"{name}.log").write_text(log)
        if aborted:
            raise divider.spice.SimulationError(f"{folder}/{name}.sp: Timestep too small")
        return log
    return run


def deck_step(text):
    return float([line for line in text.splitlines() if line.startswith(".param step=")][-1].split("=")[1])


def test_count_runs_again_at_the_fallback_step(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(divider.spice, "run", fake_run([(True, 17, 4e9), (False, 17, 4e9)], decks))
    right, current = bench.count("base", 17, 4e9, 8)
    assert right and current == pytest.approx(2.15e-5)
    assert [deck_step(text) for text in decks] == pytest.approx([4e-12, 2e-12], rel=1e-3)
    assert bench.retries == 1 and bench.runs == 2
    assert bench.points["base"] == [2000, 6, 8000]


def test_count_aborts_twice(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(divider.spice, "run", fake_run([(True, 17, 4e9), (True, 17, 4e9)], decks))
    with pytest.raises(divider.spice.SimulationError):
        bench.count("base", 17, 4e9, 8)
    assert len(decks) == 2


def test_count_known_to_abort_starts_at_the_fallback_step(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(divider.spice, "run", fake_run([(False, 16, 4e9)], decks))
    assert bench.count("base", 16, 4e9, 8)[0]
    assert [deck_step(text) for text in decks] == pytest.approx([2e-12], rel=1e-3)
    assert bench.retries == 0 and bench.runs == 1

    monkeypatch.setattr(divider.spice, "run", fake_run([(True, 16, 4e9)], decks))
    with pytest.raises(divider.spice.SimulationError):
        bench.count("base", 16, 4e9, 8)
    assert len(decks) == 2


def test_count_at_the_top_runs_again_at_fifty_steps_a_cycle(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(divider.spice, "run", fake_run([(True, 16, 16e9), (False, 16, 16e9)], decks))
    assert bench.count("sweep", 16, 16e9, 4)[0]
    assert [deck_step(text) for text in decks] == pytest.approx([2e-12, 1.25e-12], rel=1e-3)
    assert bench.retries == 1 and bench.points["sweep"] == [2000, 6, 8000]


def test_count_other_failure_is_not_retried(bench, monkeypatch):
    def run(text, folder, name="run", timeout=3600):
        raise divider.spice.SimulationError(f"{folder}/{name}.sp: unknown subckt")
    monkeypatch.setattr(divider.spice, "run", run)
    with pytest.raises(divider.spice.SimulationError):
        bench.count("base", 16, 4e9, 8)
    assert bench.retries == 0 and bench.runs == 0


# RUN ORDER

def test_all_ratios_longest_first(bench, monkeypatch):
    started = []

    def count(kind, ratio, frequency, periods):
        started.append(ratio)
        return True, 1e-5
    monkeypatch.setattr(divider, "WORKERS", 1)
    monkeypatch.setattr(bench, "count", count)
    assert sorted(bench.all_ratios("base", 4e9, 8)) == sorted(divider.RATIOS)
    assert started == [16, 18, 17, 15, 14, 8]
    started.clear()
    bench.all_ratios("sweep", 16e9, 4)
    assert started == [18, 17, 16, 15, 14, 8]


def test_all_ratios_stops_after_a_miss(bench, monkeypatch):
    started = []

    def count(kind, ratio, frequency, periods):
        started.append(ratio)
        return ratio != 18, 1e-5
    monkeypatch.setattr(divider, "WORKERS", 1)
    monkeypatch.setattr(bench, "count", count)
    results = bench.all_ratios("base", 4e9, 8)
    assert started == [16, 18] and results == {16: (True, 1e-5), 18: (False, 1e-5)}


def test_all_ratios_keeps_both_workers_busy(bench, monkeypatch):
    # the first run only ends once the last has started beside it
    started = []
    last = threading.Event()

    def count(kind, ratio, frequency, periods):
        started.append(ratio)
        if len(started) == len(divider.RATIOS):
            last.set()
        if len(started) == 1:
            return last.wait(timeout=10), 1e-5
        return True, 1e-5
    monkeypatch.setattr(bench, "count", count)
    results = bench.all_ratios("base", 4e9, 8)
    assert len(results) == len(divider.RATIOS) and all(ok for ok, _ in results.values())


def test_all_ratios_raises_a_failed_run(bench, monkeypatch):
    def count(kind, ratio, frequency, periods):
        if ratio == 15:
            raise divider.spice.SimulationError("run.sp: exit code 1")
        return True, 1e-5
    monkeypatch.setattr(bench, "count", count)
    with pytest.raises(divider.spice.SimulationError):
        bench.all_ratios("base", 4e9, 8)


# RING FREQUENCY

def ring_wave(first, second, stop=6e-9, switch=4e-9, step=0.5e-12):
    """Differential sine at first Hz up to switch and at second Hz after it."""
    time_points = np.arange(0.0, stop + step / 2, step)
    rate = np.where(time_points < switch, first, second)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    return time_points, 0.4 * np.sin(phase + 0.3)


def test_settled_frequency_steady():
    time_points, wave = ring_wave(8.17e9, 8.17e9)
    frequency, drift = divider.settled_frequency(time_points, wave, 2e-9, 6e-9)
    assert frequency == pytest.approx(8.17e9, rel=1e-4)
    assert abs(drift) < 1e-4


@pytest.mark.parametrize("second, sign", [(8.25e9, 1), (8.09e9, -1)])
def test_settled_frequency_drift(second, sign):
    time_points, wave = ring_wave(8.17e9, second)
    frequency, drift = divider.settled_frequency(time_points, wave, 2e-9, 6e-9)
    assert drift == pytest.approx(second / 8.17e9 - 1, rel=0.05)
    assert sign * drift > 0
    assert 8.17e9 < frequency < second or second < frequency < 8.17e9


@pytest.mark.parametrize("start, stop", [(2e-9, 7e-9), (5.9e-9, 6e-9), (4e-9, 2e-9)])
def test_settled_frequency_refuses(start, stop):
    time_points, wave = ring_wave(8.17e9, 8.17e9)
    with pytest.raises(ValueError):
        divider.settled_frequency(time_points, wave, start, stop)


# FREQUENCY SEARCH

def test_search_top_finds_edge():
    edge = 7.3e9
    top, bounded = measure.search_top(lambda f: f < edge, 4e9, 24e9, 5)
    assert bounded
    assert edge / 6 ** (1 / 32) <= top < edge


def test_search_top_edge_near_low_end():
    edge = 4.2e9
    top, bounded = measure.search_top(lambda f: f < edge, 4e9, 24e9, 5)
    assert bounded
    assert 4e9 <= top < edge


def test_search_top_unbounded():
    top, bounded = measure.search_top(lambda f: True, 4e9, 24e9, 5)
    assert not bounded
    assert top == 24e9


def test_search_top_tries_few_points():
    tried = []
    measure.search_top(lambda f: tried.append(f) or f < 9e9, 4e9, 24e9, 5)
    assert len(tried) == 7


@pytest.mark.parametrize(
    "low, high, refinements",
    [(4e9, 4e9, 5), (24e9, 4e9, 5), (0.0, 24e9, 5), (float("nan"), 24e9, 5), (4e9, 24e9, 0), (4e9, 24e9, 2.5)],
)
def test_search_top_refuses(low, high, refinements):
    with pytest.raises(ValueError):
        measure.search_top(lambda f: True, low, high, refinements)


def test_search_top_fails_at_low_end():
    with pytest.raises(ValueError):
        measure.search_top(lambda f: f < 3e9, 4e9, 24e9, 5)


# OUTPUT BUFFER FIGURES

def test_duty_error_both_orders():
    assert math.isclose(outbuf.duty_error_pct([0.47, 0.52]), 3.0)
    assert math.isclose(outbuf.duty_error_pct([0.52, 0.47]), 3.0)
    assert math.isclose(outbuf.duty_error_pct([0.55, 0.49]), 5.0)
    assert math.isclose(outbuf.duty_error_pct([0.49, 0.55]), 5.0)
    assert outbuf.duty_error_pct([0.5, 0.5]) == 0.0


@pytest.mark.parametrize("duties", [None, [], [0.5, 1.2], [0.0, 0.5], [0.5, float("nan")], ["half"]])
def test_duty_error_refuses(duties):
    with pytest.raises(ValueError):
        outbuf.duty_error_pct(duties)


def test_swing():
    time_points = np.linspace(0, 1e-9, 401)
    wave = 0.05 + 0.3 * (1 + np.sin(2 * np.pi * 4e9 * time_points))
    assert math.isclose(outbuf.swing(wave), 0.6, rel_tol=1e-3)


@pytest.mark.parametrize("values", [None, [0.3], [0.1, float("nan")], "garbled"])
def test_swing_refuses(values):
    with pytest.raises(ValueError):
        outbuf.swing(values)
