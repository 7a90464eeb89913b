import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pesclk import usage
from pesclk.modelfiles import load

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)
# The side jobs' functions are pickled by module name, which the bench has as __main__.
sys.modules["loop_bench"] = loop


# BAND CHOICE

def test_band_bits_msb_first():
    assert loop.band_bits(22) == {"band_bit4": 1, "band_bit3": 0, "band_bit2": 1, "band_bit1": 1, "band_bit0": 0}
    with pytest.raises(ValueError):
        loop.band_bits(32)


def test_icp_bits_msb_first():
    assert loop.icp_bits(6) == {"icp_bit2": 1, "icp_bit1": 1, "icp_bit0": 0}
    assert loop.icp_bits(1) == {"icp_bit2": 0, "icp_bit1": 0, "icp_bit0": 1}
    with pytest.raises(ValueError):
        loop.icp_bits(8)


# COUNT AND CORRECTION

def test_counts_per_period():
    clock = np.arange(0, 100) * 0.25e-9 + 0.1e-9
    fb = np.array([0.0, 16, 32, 47]) * 0.25e-9 + 0.05e-9
    assert loop.counts_per_period(fb, clock).tolist() == [16, 16, 15]


def test_counts_per_period_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.counts_per_period([1e-9], [0.5e-9, 1.5e-9])
    with pytest.raises(ValueError):
        loop.counts_per_period([1e-9, 2e-9], [])
    with pytest.raises(ValueError):
        loop.counts_per_period([2e-9, 1e-9], [0.5e-9, 1.5e-9])


def test_correction_sign():
    edges = np.arange(30)
    settling = -40e-12 * np.exp(-edges / 4)
    falling = 0.35 - 1e-3 * (1 - np.exp(-edges / 4))
    rising = 0.35 + 1e-3 * (1 - np.exp(-edges / 4))
    # fb leading must lower vctrl, fb lagging raise it
    assert loop.correction_is_right(settling, falling, 0.0, 5, 10e-12)
    assert not loop.correction_is_right(settling, rising, 0.0, 5, 10e-12)
    assert loop.correction_is_right(-settling, rising, 0.0, 5, 10e-12)
    assert not loop.correction_is_right(-settling, falling, 0.0, 5, 10e-12)
    # the error is taken from the settled offset
    assert loop.correction_is_right(settling + 60e-12, rising, 0.0, 5, 10e-12)
    assert loop.correction_is_right(settling + 60e-12, falling, 60e-12, 5, 10e-12)


def test_correction_refuses_short_mismatched_or_errorless_input():
    with pytest.raises(ValueError):
        loop.correction_is_right(np.ones(5), np.ones(5), 0.0, 5, 10e-12)
    with pytest.raises(ValueError):
        loop.correction_is_right(np.ones(20), np.ones(19), 0.0, 5, 10e-12)
    with pytest.raises(ValueError):
        loop.correction_is_right(np.full(20, 3e-12), np.ones(20), 0.0, 5, 10e-12)


def test_control_shift_sign_and_size():
    # a held fb period 0.3 percent long: the ring is 12 MHz slow at 4 GHz
    slow = loop.control_shift(4.012e-9, 250e6, 16, 6e9)
    assert slow == pytest.approx(16 * (250e6 - 1 / 4.012e-9) / 6e9)
    assert slow == pytest.approx(2.0e-3, rel=0.01)
    assert loop.control_shift(3.988e-9, 250e6, 16, 6e9) == pytest.approx(-2.0e-3, rel=0.01)
    assert loop.control_shift(4.0e-9, 250e6, 16, 6e9) == pytest.approx(0.0, abs=1e-12)


def test_control_shift_refuses_bad_input():
    with pytest.raises(ValueError):
        loop.control_shift(4.0e-9, 250e6, 16, 0.0)
    with pytest.raises(ValueError):
        loop.control_shift(float("nan"), 250e6, 16, 6e9)
    with pytest.raises(ValueError):
        loop.control_shift(8.0e-9, 250e6, 16, 6e9)


def test_release_time_follows_fb():
    fb = np.array([0.26e-9, 3.96e-9, 7.96e-9])
    assert loop.release_time(fb, 40e-12, 250e6) == pytest.approx(4.0e-9)
    with pytest.raises(ValueError):
        loop.release_time(fb, -10e-12, 250e6)
    with pytest.raises(ValueError):
        loop.release_time(np.array([3.96e-9, 5.96e-9]), 40e-12, 250e6)
    with pytest.raises(ValueError):
        loop.release_time(np.array([3.96e-9]), 40e-12, 250e6)


def test_held_run_stop_covers_the_correction_check():
    fb = np.array([0.26e-9, 4.80e-9, 8.82e-9])
    tref = loop.release_time(fb, 48e-12, 250e6)
    stop = loop.held_run_stop(fb, 48e-12, 250e6, 1)
    assert stop == pytest.approx(tref + 7e-9)
    # the check reads vctrl half a period before the first two reference edges after the release
    release = tref + 2e-9
    reference = tref + np.arange(1, 30) * 4e-9
    moments = reference[reference > release][:2] - 2e-9
    assert stop - moments.max() == pytest.approx(1e-9)
    assert loop.held_run_stop(fb, 48e-12, 250e6, 3) == pytest.approx(stop + 8e-9)
    with pytest.raises(ValueError):
        loop.held_run_stop(fb[:1], 48e-12, 250e6, 1)


# RUN COUNTS

RUSAGE_LINES = """No. of Data Rows : 31186

Transient iterations = 70412

Accepted timepoints = 31186

Rejected timepoints = 12
Note: Simulation executed from .control section
"""


def test_run_counts_of_a_transient_log():
    assert loop.spice.run_counts("Circuit: whole\n" + RUSAGE_LINES) == {
        "iterations": 70412, "points": 31186, "rejected": 12}


def test_run_counts_refuse_missing_repeated_or_garbled_lines():
    with pytest.raises(ValueError):
        loop.spice.run_counts(RUSAGE_LINES.replace("Accepted timepoints", "Accepted points"))
    with pytest.raises(ValueError):
        loop.spice.run_counts(RUSAGE_LINES + RUSAGE_LINES)
    with pytest.raises(ValueError):
        loop.spice.run_counts(RUSAGE_LINES.replace("= 70412", "= 7.0e4"))
    with pytest.raises(ValueError):
        loop.spice.run_counts(RUSAGE_LINES.replace("= 70412", "= 3000"))
    with pytest.raises(ValueError):
        loop.spice.run_counts("")


def test_every_loop_deck_prints_its_run_counts():
    for deck in ("loop_ring.sp", "loop_behavioural.sp", "loop_transistor.sp"):
        text = (BENCH.parent / deck).read_text()
        assert "\nrusage traniter accept rejected\n" in text, deck


# STEPS AND SIDE JOBS

def test_ring_runs_take_the_fit_ring_step():
    fit = load("fit")
    for process, steps in loop.STEPS.items():
        assert float(steps["ring"].rstrip("p")) * 1e-12 == pytest.approx(fit.RING_STEPS[process]), process


def test_side_job_error_reaches_the_bench(tmp_path):
    with loop.side_pool() as side:
        job = side.submit(loop.model_binary, "no_such_build", tmp_path)
        with pytest.raises(RuntimeError, match="no_such_build"):
            job.result()


def test_side_job_cpu_joins_the_bench_when_the_pool_is_shut_down():
    side = loop.side_pool()
    before = usage.children_seconds()
    assert side.submit(sum, range(20_000_000)).result() == 20_000_000 * 19_999_999 // 2
    during = usage.children_seconds() - before
    side.shutdown()
    after = usage.children_seconds() - before
    assert during < 0.05
    assert 0.1 < after < 60


def test_children_seconds_count_a_finished_child():
    before = usage.children_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = usage.children_seconds() - before
    assert 0.05 < spent < 60


# POWER

def test_mean_power_of_square_current():
    t = np.linspace(0, 8e-9, 8001)
    current = -np.where((t % 4e-9) < 1e-9, 8e-3, 4e-3)
    # 5 mA average from 0.7 V
    assert loop.mean_power(t, current, 0.7, 0, 8e-9) == pytest.approx(3.5e-3, rel=1e-3)
    assert loop.mean_power(t, -current, 0.7, 0, 8e-9) == pytest.approx(-3.5e-3, rel=1e-3)


def test_mean_power_refuses_bad_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        loop.mean_power(t, np.ones(11), 0.7, 0, 2e-9)
    with pytest.raises(ValueError):
        loop.mean_power(t, np.ones(10), 0.7, 0, 1e-9)


def test_held_dip_of_a_recovering_control():
    t = np.linspace(0, 10e-9, 1001)
    vctrl = 0.35 - 8e-3 * np.exp(-t / 2.6e-9)
    mean = np.mean(-8e-3 * np.exp(-t[(t >= 4e-9) & (t <= 8e-9)] / 2.6e-9))
    assert loop.held_dip(t, vctrl, 4e-9, 8e-9, 0.35) == pytest.approx(mean, rel=1e-3)
    assert loop.held_dip(t, vctrl, 4e-9, 8e-9, 0.35) < 0
    assert loop.held_dip(t, 0.36 + 0 * t, 4e-9, 8e-9, 0.35) == pytest.approx(0.01)


def test_held_dip_refuses_bad_window():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        loop.held_dip(t, np.ones(10), 1e-9, 2e-9, 0.35)
    with pytest.raises(ValueError):
        loop.held_dip(t, np.ones(11), 8e-9, 12e-9, 0.35)


def test_step_error_of_a_scaled_response():
    cycles = np.arange(24)
    transistor = -40e-12 * np.exp(-cycles / 3) - 19e-12
    assert loop.step_error_pct(transistor, transistor + 7e-12, 10) == pytest.approx(0, abs=1e-9)
    model = -40e-12 * 0.8 * np.exp(-cycles / 3) - 5e-12
    error = loop.step_error_pct(transistor, model, 10)
    assert error == pytest.approx(20, rel=0.01)
    assert loop.step_error_pct(model, transistor, 10) == pytest.approx(25, rel=0.01)


def test_step_error_refuses_garbled_input():
    good = -40e-12 * np.exp(-np.arange(24) / 3)
    with pytest.raises(ValueError):
        loop.step_error_pct(good, good[:-1], 10)
    with pytest.raises(ValueError):
        loop.step_error_pct(good, good, 24)
    with pytest.raises(ValueError):
        loop.step_error_pct(np.zeros(24), good, 10)
    bad = good.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        loop.step_error_pct(good, bad, 10)



def test_pump_share_takes_off_the_held_recovery():
    t = np.linspace(0.0, 10e-9, 101)
    recovery = 0.35 - 2e-3 * np.exp(-t / 3e-9)
    pumped = recovery - 1e-4 * (t > 5e-9)
    share = loop.pump_share([4e-9, 6e-9], t, pumped, t, recovery)
    assert share == pytest.approx([0.0, -1e-4], abs=1e-9)
    assert loop.correction_is_right([-40e-12, -30e-12], share, 0.0, 1, 10e-12)
    assert not loop.correction_is_right([40e-12, 30e-12], share, 0.0, 1, 10e-12)


def test_pump_share_refuses_times_outside_either_run():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        loop.pump_share([11e-9], t, t, t, t)
    with pytest.raises(ValueError):
        loop.pump_share([5e-9], t, t, t[:5], t[:5])
    with pytest.raises(ValueError):
        loop.pump_share([], t, t, t, t)


# TUNING ERROR

def straight_period(vctrl):
    return 250e-12 - 500e-12 * (vctrl - 0.35)


def tuning_case(lock_frequency, gain):
    fit = loop.load("fit")
    volts = [0.15, 0.20, 0.30, 0.35, 0.40, 0.50, 0.55]
    params = {
        "temp": [25.0], "ring_temps": [25.0], "ring_bands": [0, 31], "ring_v": volts,
        "ring_period": [straight_period(v) for _ in (0, 31) for v in volts],
        "trim_codes": [0, 16, 31], "trim_ratio": [1.08, 1.0, 0.91],
    }
    points = {0.30: 4e9 - 0.05 * gain, 0.34: lock_frequency, 0.35: 4e9, 0.40: 4e9 + 0.05 * gain}
    return fit, params, points


def test_tuning_errors_known_answers_of_either_sign():
    # the table's period is a straight line, 3.9216 GHz at 0.34 V and 8.08 GHz/V over 0.30..0.40 V
    at_lock = 1 / straight_period(0.34)
    secant = (1 / straight_period(0.40) - 1 / straight_period(0.30)) / 0.1
    assert secant == pytest.approx(8.08e9, rel=1e-3)
    fit, params, points = tuning_case(3.90e9, 10e9)
    frequency, gain = loop.tuning_errors(fit, params, 25.0, 9, 16, points, 0.34)
    assert frequency == pytest.approx(100 * (at_lock / 3.90e9 - 1), rel=1e-6)
    assert gain == pytest.approx(100 * (secant / 10e9 - 1), rel=1e-6)
    fit, params, points = tuning_case(3.94e9, 6.4e9)
    frequency, gain = loop.tuning_errors(fit, params, 25.0, 9, 16, points, 0.34)
    assert frequency == pytest.approx(100 * (at_lock / 3.94e9 - 1), rel=1e-6)
    assert frequency < 0
    assert gain == pytest.approx(100 * (secant / 6.4e9 - 1), rel=1e-6)
    assert gain > 0


def test_tuning_errors_refuse_missing_or_misplaced_runs():
    fit, params, points = tuning_case(3.90e9, 8e9)
    with pytest.raises(ValueError):
        loop.tuning_errors(fit, params, 25.0, 9, 16, points, 0.345)
    with pytest.raises(ValueError):
        loop.tuning_errors(fit, params, 25.0, 9, 16, {0.34: 3.9e9, 0.35: 4e9}, 0.34)
    with pytest.raises(ValueError):
        loop.tuning_errors(fit, params, 25.0, 9, 16, {0.30: 3.6e9, 0.34: 3.9e9, 0.35: 4e9}, 0.30)
    with pytest.raises(ValueError):
        loop.tuning_errors(fit, params, 25.0, 9, 16, {**points, 0.34: 0.0}, 0.34)


def test_lock_error_is_the_model_frequency_error_over_the_runs_gain():
    fit, params, points = tuning_case(3.90e9, 10e9)
    model = 1 / straight_period(0.34)
    # the model runs faster than the runs at their lock point, so it locks lower
    assert loop.lock_error_mv(fit, params, 25.0, 9, 16, points, 0.34) == pytest.approx(
        1e3 * (3.90e9 - model) / 10e9, rel=1e-9)
    fit, params, points = tuning_case(3.94e9, 6.4e9)
    assert loop.lock_error_mv(fit, params, 25.0, 9, 16, points, 0.34) > 0


def test_ring_ends_run_at_the_other_ends_and_move_the_span_to_the_lock(monkeypatch):
    fit, params, _ = tuning_case(3.90e9, 10e9)
    params = dict(params, vdd=[0.7])
    runs = []

    def ring(corner, folder, band, trim, vtune, temperature=None):
        runs.append((vtune, temperature))
        # the transistors reach 4 GHz at 0.25 V, far below the model's lock point
        return 4e9 + 8e9 * (vtune - 0.25)

    monkeypatch.setattr(loop, "ring_frequency", ring)
    corner = {"vdd": 0.7, "temp": -20.0}
    ends = loop.oscillator_ends(corner, "folder", 9, 16, fit, params)
    assert list(ends) == [110.0] and all(temperature == 110.0 for _, temperature in runs)
    points, lock = ends[110.0]
    assert lock == pytest.approx(0.25) and min(points) < lock < max(points)
    assert len(runs) == 5  # a first span, a second at the secant's lock point, then the lock run


def test_ring_ends_fail_outside_the_control_range(monkeypatch):
    fit, params, _ = tuning_case(3.90e9, 10e9)
    params = dict(params, vdd=[0.7])
    monkeypatch.setattr(loop, "ring_frequency", lambda *args, **kwargs: 4e9 + 8e9 * (args[4] - 0.05))
    with pytest.raises(ValueError):
        loop.oscillator_ends({"vdd": 0.7, "temp": 25.0}, "folder", 9, 16, fit, params)
