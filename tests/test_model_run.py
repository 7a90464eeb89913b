import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

FREF = 250e6
PERIOD = 1 / FREF
EXAMPLE = ROOT / "tests" / "cases" / "model_example.params"


# SAMPLED SECOND-ORDER LOOP
# theta[n] = b0 e[n-1] + c1 theta[n-1] + c2 theta[n-2] driven by a unit step, so that
# H(z) = b0 z^-1 / (1 - c1 z^-1 - c2 z^-2) is known exactly.

def second_order(poles_radius, poles_angle, cycles=2000):
    c1 = 2 * poles_radius * math.cos(poles_angle)
    c2 = -poles_radius**2
    b0 = 1 - c1 - c2
    theta = np.zeros(cycles)
    for n in range(cycles):
        theta[n] = b0 * (1.0 if n >= 1 else 0.0) + c1 * (theta[n - 1] if n >= 1 else 0.0) \
            + c2 * (theta[n - 2] if n >= 2 else 0.0)
    return theta, (b0, c1, c2)


def exact_response(coefficients, frequencies):
    b0, c1, c2 = coefficients
    z = np.exp(-2j * np.pi * np.asarray(frequencies) / FREF)
    return np.abs(b0 * z / (1 - c1 * z - c2 * z * z))


def test_bandwidth_and_peaking_of_a_known_sampled_loop():
    theta, coefficients = second_order(0.9, 0.18)
    grid = run.response_grid(FREF)
    measured = run.closed_loop(theta * 3e-12, 3e-12, FREF, grid)
    bandwidth, peaking = run.bandwidth_and_peaking(grid, measured)

    dense = np.logspace(5, math.log10(FREF / 2), 200000)
    exact = 20 * np.log10(exact_response(coefficients, dense))
    true_bandwidth = dense[np.argmax(exact <= -3.0103)]
    assert bandwidth == pytest.approx(true_bandwidth, rel=0.01)
    assert peaking == pytest.approx(exact.max(), abs=0.02)
    assert 1.0 < peaking < 4.0


def test_bandwidth_scales_with_the_reference():
    theta, _ = second_order(0.95, 0.05)
    grid = run.response_grid(FREF)
    slow, _ = run.bandwidth_and_peaking(grid, run.closed_loop(theta, 1.0, FREF, grid))
    fast_grid = run.response_grid(2 * FREF)
    fast, _ = run.bandwidth_and_peaking(fast_grid, run.closed_loop(theta, 1.0, 2 * FREF, fast_grid))
    assert fast == pytest.approx(2 * slow, rel=0.01)


def test_first_order_loop_has_no_peaking():
    a = 0.8
    theta = 1 - a ** np.arange(1, 400)
    grid = run.response_grid(FREF)
    bandwidth, peaking = run.bandwidth_and_peaking(grid, run.closed_loop(theta, 1.0, FREF, grid))
    # |H| = (1 - a) / |1 - a z^-1| falls to 1/sqrt(2) where cos(wT) = 1 - (1 - a)^2 / (2 a)
    expected = FREF / (2 * math.pi) * math.acos(1 - (1 - a) ** 2 / (2 * a))
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_response_that_never_falls_fails():
    grid = run.response_grid(FREF)
    with pytest.raises(run.ModelError):
        run.bandwidth_and_peaking(grid, np.ones_like(grid))
    with pytest.raises(run.ModelError):
        run.closed_loop([0.0, 1.0], 1.0, FREF, grid)
    with pytest.raises(run.ModelError):
        run.closed_loop([0.0, float("nan")] * 10, 1.0, FREF, grid)


# STEP TRACE

def write_step_trace(path, theta, phi0, lag=2e-12, lead=0):
    """Reference edges with a phi0 step after edge 20; fb follows the unstepped grid by lag + theta."""
    lines = []
    for n in range(20 + len(theta)):
        grid = 1e-6 + n * PERIOD
        stepped = n >= 20
        ref = grid + (phi0 if stepped else 0.0)
        fb = grid + lag + (theta[n - 20] if stepped else 0.0) - lead
        lines.append(f"ref {ref * 1e12:.6f} 0.35")
        lines.append(f"fb {fb * 1e12:.6f}")
        if n == 19:
            lines.append(f"step {(grid + 1e-12) * 1e12:.6f} {phi0:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_step_phases_follow_the_fb_edges(tmp_path):
    phi0 = 4e-12
    theta = phi0 * (1 - 0.7 ** np.arange(60))
    write_step_trace(tmp_path / "t", theta, phi0)
    measured, step = run.step_phases(run.read_trace(tmp_path / "t"), PERIOD)
    assert step == phi0
    assert np.allclose(measured[:58], theta[:58], atol=1e-15)


def test_step_phases_see_a_wrong_way_response(tmp_path):
    phi0 = 4e-12
    theta = -phi0 * (1 - 0.7 ** np.arange(60))
    write_step_trace(tmp_path / "t", theta, phi0)
    measured, _ = run.step_phases(run.read_trace(tmp_path / "t"), PERIOD)
    assert measured[-5] == pytest.approx(-phi0, rel=1e-3)


def test_garbled_or_missing_trace_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.read_trace(tmp_path / "none")
    (tmp_path / "bad").write_text("ref 1000.0 0.35\nfb 1000.0\nref 5000.0\n")
    with pytest.raises(run.ModelError):
        run.read_trace(tmp_path / "bad")
    (tmp_path / "short").write_text("ref 1000.0 0.35\nfb 1001.0\n")
    with pytest.raises(run.ModelError):
        run.read_trace(tmp_path / "short")
    write_step_trace(tmp_path / "nostep", np.zeros(60), 4e-12)
    text = "\n".join(line for line in (tmp_path / "nostep").read_text().splitlines() if not line.startswith("step"))
    (tmp_path / "nostep").write_text(text + "\n")
    with pytest.raises(run.ModelError):
        run.step_phases(run.read_trace(tmp_path / "nostep"), PERIOD)


# WORST OF THE RAMPS

def ramp(low, high, lol=0, lost=0):
    return {"ramp_vctrl_min": low, "ramp_vctrl_max": high, "ramp_lol": lol, "ramp_lock_lost": lost}


def test_ramp_margin_picks_the_worst_in_either_order():
    near_bottom = ("a", ramp(0.21, 0.40))   # 60 mV above 0.15 V
    near_top = ("b", ramp(0.30, 0.52))      # 30 mV below 0.55 V
    for runs in ([near_bottom, near_top], [near_top, near_bottom]):
        margin, name = run.ramp_margin(runs, 0.7)
        assert margin == pytest.approx(30.0)
        assert name == "b"


def test_ramp_flags_pick_the_most_in_either_order():
    quiet = ("a", ramp(0.3, 0.4, lol=0, lost=0))
    noisy = ("b", ramp(0.3, 0.4, lol=2, lost=1))
    for runs in ([quiet, noisy], [noisy, quiet]):
        assert run.ramp_flags(runs) == (2, "b")


def test_ramp_without_figures_fails():
    with pytest.raises(run.ModelError):
        run.ramp_margin([], 0.7)
    with pytest.raises(run.ModelError):
        run.ramp_margin([("a", {"ramp_vctrl_min": 0.3})], 0.7)
    with pytest.raises(run.ModelError):
        run.ramp_flags([("a", {"ramp_lol": 0})])


# OUTPUT AND PARAMETERS

def test_output_parsing():
    text = "locked = 1\ncold_start_us = 157.2\nassert_failures = 0\n- x.sv:60: Verilog $finish\n"
    assert run.parse_output(text, "t") == {"locked": 1.0, "cold_start_us": 157.2, "assert_failures": 0.0}
    with pytest.raises(run.ModelError):
        run.parse_output("locked = 1\n", "t")
    with pytest.raises(run.ModelError):
        run.parse_output("locked = 1\nassert_failures = 2\n", "t")
    with pytest.raises(run.ModelError):
        run.parse_output("locked = 1\nsomething odd\nassert_failures = 0\n", "t")
    with pytest.raises(run.ModelError):
        run.parse_output("locked = yes\nassert_failures = 0\n", "t")


def test_example_parameters_load_and_garbled_ones_fail(tmp_path):
    params = run.read_params(EXAMPLE)
    assert params["fref"] == [250e6]
    assert len(params["ring_period"]) == 45
    (tmp_path / "short").write_text("# test\nvdd 1 0.7\npump_v 3 0.1 0.2\n")
    with pytest.raises(run.ModelError):
        run.read_params(tmp_path / "short")
    (tmp_path / "word").write_text("vdd one 0.7\n")
    with pytest.raises(run.ModelError):
        run.read_params(tmp_path / "word")


def test_linear_loop_of_the_example_is_near_the_plan():
    params = run.read_params(EXAMPLE)
    bandwidth, peaking = run.linear_loop(params, 70e-6, 4.8e9, 16)
    assert 8e6 < bandwidth < 13e6
    assert 0.5 < peaking < 2.0


# STANDBY FALLBACK SET

def test_fallback_set_is_written_with_its_generator(tmp_path):
    path, about, start, stop = run.fallback_set(EXAMPLE, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# model/run.py from model_example.params: ")
    assert about in lines[0]
    derived = run.read_params(path)
    original = run.read_params(EXAMPLE)
    assert derived["ring_temps"] == [-35.0, 25.0, 85.0]
    assert (start, stop) == (25.0, 85.0)
    # the rows at 25 degC are kept, and the ring is slower 60 degC up
    rows = len(original["ring_bands"]) * len(original["ring_v"])
    assert derived["ring_period"][rows:2 * rows] == pytest.approx(original["ring_period"][rows:2 * rows])
    hot = np.array(derived["ring_period"][2 * rows:])
    at_25 = np.array(original["ring_period"][rows:2 * rows])
    assert np.all(hot > 1.4 * at_25)
    assert derived["push_fall"] == original["push_fall"]


def test_fallback_set_moves_down_from_a_hot_set(tmp_path):
    hot = tmp_path / "hot.params"
    hot.write_text(EXAMPLE.read_text().replace("\ntemp 1 25\n", "\ntemp 1 110\n"))
    _, _, start, stop = run.fallback_set(hot, tmp_path / "out")
    assert (start, stop) == (110.0, 50.0)
    assert run.read_params(tmp_path / "out" / "hot_fallback.params")["ring_temps"] == [50.0, 110.0, 170.0]


def test_fallback_set_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(run.ModelError):
        run.fallback_set(tmp_path / "none.params", tmp_path)
    (tmp_path / "bad.params").write_text("temp 1 25\nring_temps 2 25\n")
    with pytest.raises(run.ModelError):
        run.fallback_set(tmp_path / "bad.params", tmp_path)


def test_fallback_figures_are_renamed_and_required():
    figures = {"standby_move_relock_us": 40.96, "standby_move_fallback": 1.0, "standby_relock_us": 8.2}
    assert run.fallback_figures(figures) == {"standby_fallback_relock_us": 40.96, "standby_fallback_ran": 1.0}
    assert run.fallback_figures(dict(figures, standby_move_fallback=0.0))["standby_fallback_ran"] == 0.0
    for missing in ("standby_move_relock_us", "standby_move_fallback"):
        with pytest.raises(run.ModelError):
            run.fallback_figures({key: value for key, value in figures.items() if key != missing})


# BUILD THROUGH THE CACHE

class FakeVerilator:
    """Stands in for Verilator: records the call and leaves a binary, or fails."""

    def __init__(self, returncode=0):
        self.returncode = returncode
        self.calls = []
        self.real = run.subprocess.run

    def __call__(self, command, **options):
        if command[0] != "verilator":
            return self.real(command, **options)
        self.calls.append((command, options))
        if self.returncode == 0:
            mdir = Path(command[command.index("--Mdir") + 1])
            mdir.mkdir(parents=True)
            (mdir / command[command.index("-o") + 1]).write_text("")
        return run.subprocess.CompletedProcess(command, self.returncode, "", "")


def test_build_goes_through_ccache_with_tree_relative_sources(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    monkeypatch.setenv("CCACHE_DIR", str(cache))
    fake = FakeVerilator()
    monkeypatch.setattr(run.subprocess, "run", fake)
    binary = run.build_analog(tmp_path / "build")
    assert binary == (tmp_path / "build" / "obj" / "Vanalog_tb").resolve()
    command, options = fake.calls[0]
    assert command[command.index("-MAKEFLAGS") + 1] == "OBJCACHE=ccache"
    sources = [word for word in command if word.endswith(".sv")]
    assert sources[-1] == "model/analog_tb.sv" and "model/pesclk_analog.sv" in sources
    assert not any(Path(source).is_absolute() for source in sources)
    assert options["cwd"] == run.ROOT
    assert options["env"]["CCACHE_DIR"] == str(cache)
    assert options["env"]["CCACHE_BASEDIR"] == str((tmp_path / "build").resolve())
    assert (cache / "pesclk-analog_tb.lock").exists()


def test_build_without_ccache_fails_plainly(tmp_path, monkeypatch):
    monkeypatch.setattr(run.shutil, "which", lambda name: None if name == "ccache" else "/usr/bin/" + name)
    fake = FakeVerilator()
    monkeypatch.setattr(run.subprocess, "run", fake)
    with pytest.raises(run.ModelError, match="ccache is not installed"):
        run.build(tmp_path / "build")
    assert fake.calls == []


def test_failed_verilation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CCACHE_DIR", str(tmp_path / "cache"))
    monkeypatch.setattr(run.subprocess, "run", FakeVerilator(returncode=1))
    with pytest.raises(run.ModelError, match="verilator failed for model_tb"):
        run.build(tmp_path / "build")


def make_settings(command):
    return [command[k + 1] for k, word in enumerate(command) if word == "-MAKEFLAGS"]


def test_only_the_time_step_code_of_the_whole_model_is_built_at_o3(tmp_path, monkeypatch):
    monkeypatch.setenv("CCACHE_DIR", str(tmp_path / "cache"))
    fake = FakeVerilator()
    monkeypatch.setattr(run.subprocess, "run", fake)
    run.build(tmp_path / "model")
    run.build_analog(tmp_path / "analog")
    model, analog = (make_settings(command) for command, _ in fake.calls)
    assert model == ["OBJCACHE=ccache", "OPT_FAST=-O3", "OPT_SLOW=-O0", "OPT_GLOBAL=-O3"]
    assert analog == ["OBJCACHE=ccache", "OPT_FAST=-O0", "OPT_SLOW=-O0", "OPT_GLOBAL=-O3"]
    # a -CFLAGS level would stand after these and set every file alike
    assert not any("-CFLAGS" in command for command, _ in fake.calls)


# KEPT ROWS

def cold_starts(codes):
    """A stand-in for run() whose cold starts keep codes[(ndiv, temp_start)] as (band, trim, vctrl)."""
    calls = []

    def fake(binary, params_file, folder, scenario, **options):
        calls.append((scenario, options))
        band, trim, vctrl = codes[(options["ndiv"], options["temp_start"])]
        return {"locked": 1.0, "band": band, "trim": trim, "vctrl_lock": vctrl, "assert_failures": 0.0}
    return fake, calls


def test_kept_codes_from_cold_starts_at_each_ratio_and_start_temperature(tmp_path, monkeypatch):
    codes = {(n, t): (n, 9, 0.34 + 0.001 * n + 0.0001 * t) for n in (14, 16, 18) for t in (25.0, -20.0, 110.0)}
    codes[(16, -20.0)] = (16, 9, 0.30)  # the same codes as at 25 C, another lock point
    fake, calls = cold_starts(codes)
    monkeypatch.setattr(run, "run", fake)
    kept, colds = run.kept_codes("binary", "set.params", tmp_path, 25.0)
    assert sorted(kept) == [(14, 9), (16, 9), (18, 9)]
    # the corner's own cold start gives the lock point
    assert kept[(16, 9)] == pytest.approx(0.34 + 0.016 + 0.0025)
    assert len(colds) == 9 and all(scenario == "coldstart" and options["icp"] == 4 for scenario, options in calls)


def test_kept_codes_at_an_end_of_the_range_start_there_once(tmp_path, monkeypatch):
    codes = {(n, t): (n, 5, 0.35) for n in (14, 16, 18) for t in (-20.0, 110.0)}
    fake, calls = cold_starts(codes)
    monkeypatch.setattr(run, "run", fake)
    run.kept_codes("binary", "set.params", tmp_path, -20.0)
    assert len(calls) == 6


def test_kept_codes_without_lock_fail(tmp_path, monkeypatch):
    def fake(binary, params_file, folder, scenario, **options):
        return {"locked": 0.0, "band": 3, "trim": 9, "vctrl_lock": 0.3, "assert_failures": 0.0}
    monkeypatch.setattr(run, "run", fake)
    with pytest.raises(run.ModelError):
        run.kept_codes("binary", "set.params", tmp_path, 25.0)


class FakeFit:
    """fit.fit and fit.add_kept_rows on a set that only records its kept codes."""

    def __init__(self):
        self.added = []

    def fit(self, corner, folder, log, figures):
        return Path("set.params"), {"temp": [25.0], "kept": []}

    def kept_row(self, params, band, trim):
        return params["kept"].index((band, trim)) if (band, trim) in params["kept"] else None

    def add_kept_rows(self, corner, folder, params, locks, log, figures):
        self.added.append(sorted(locks))
        return Path("set.params"), dict(params, kept=params["kept"] + sorted(locks))


def test_fitted_runs_cold_starts_until_every_kept_code_has_its_row(tmp_path, monkeypatch):
    fake_fit = FakeFit()
    rounds = iter([{(19, 9): 0.34}, {(19, 9): 0.34, (20, 9): 0.33}, {(19, 9): 0.34, (20, 9): 0.33}])
    monkeypatch.setattr(run, "load", lambda name: fake_fit)
    monkeypatch.setattr(run, "kept_codes", lambda *args, **kwargs: (next(rounds), {}))
    figures = {}
    _, params, binary = run.fitted({"name": "tt"}, tmp_path, lambda text: None, figures, binary="binary")
    assert fake_fit.added == [[(19, 9)], [(20, 9)]]
    assert params["kept"] == [(19, 9), (20, 9)] and binary == "binary" and figures["fit_kept_rounds"] == 2


def test_fitted_fails_when_the_cold_starts_keep_moving(tmp_path, monkeypatch):
    fake_fit = FakeFit()
    band = iter(range(100))
    monkeypatch.setattr(run, "load", lambda name: fake_fit)
    monkeypatch.setattr(run, "kept_codes", lambda *args, **kwargs: ({(next(band), 9): 0.34}, {}))
    with pytest.raises(run.ModelError):
        run.fitted({"name": "tt"}, tmp_path, lambda text: None, binary="binary")


def test_unkept_names_the_runs_off_the_kept_rows(monkeypatch):
    monkeypatch.setattr(run, "load", lambda name: FakeFit())
    params = {"kept": [(19, 9)]}
    runs = [("step_n16", {"band": 19.0, "trim": 9.0}), ("ramp_n16_up", {"band": 20.0, "trim": 9.0})]
    assert run.unkept(params, runs) == ["ramp_n16_up"]
