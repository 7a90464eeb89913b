import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("pump_bench", Path(__file__).resolve().parent.parent / "benches" / "pump.py")
pump = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump)


# DECK AND NETLIST

def test_spice_number_scales():
    assert pump.spice_number("1020n") == pytest.approx(1.02e-6)
    assert pump.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert pump.spice_number("10m") == pytest.approx(1e-2)
    assert pump.spice_number("1meg") == pytest.approx(1e6)
    assert pump.spice_number("0.15f") == pytest.approx(1.5e-16)
    assert pump.spice_number("-3e-9") == pytest.approx(-3e-9)


@pytest.mark.parametrize("text", ["", "n10", "1..2", "abc"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        pump.spice_number(text)


def test_deck_parameters_reads_every_line():
    deck = "title\n.param a=1n b=2u\n.param c=3 d={a*2}\nR1 a b 1k\n"
    values = pump.deck_parameters(deck)
    assert values == {"a": pytest.approx(1e-9), "b": pytest.approx(2e-6), "c": pytest.approx(3.0)}


def test_deck_parameters_refuses_garbled_value():
    with pytest.raises(ValueError):
        pump.deck_parameters(".param a=fast\n")


NETLIST = """.subckt other a b
Nx a b b b nmos_lvt nfin=1
.ends other
.subckt cp a b c
Na a b c c nmos_lvt nfin=2 l=20n $ sized
Nb a b
+ c c pmos_lvt nfin=3
R1 a b 1k
.ends cp
"""


def test_mismatch_only_inside_the_cell():
    text = pump.with_mismatch(NETLIST, "cp", seed=1, sigma=0.015)
    lines = text.splitlines()
    assert "delvtrand" not in lines[1]
    assert "delvtrand" in lines[4] and lines[4].endswith("$ sized")
    assert "delvtrand" not in lines[5] and "delvtrand" in lines[6]
    assert "delvtrand" not in lines[7]


def test_mismatch_is_seeded_with_the_stated_sigma():
    first = pump.with_mismatch(NETLIST, "cp", seed=7, sigma=0.015)
    again = pump.with_mismatch(NETLIST, "cp", seed=7, sigma=0.015)
    other = pump.with_mismatch(NETLIST, "cp", seed=8, sigma=0.015)
    assert first == again and first != other
    expected = np.random.default_rng(7).normal(0.0, 1.0, 2) * 0.015 / np.sqrt([2, 3])
    assert drawn_offsets(first) == pytest.approx(expected, rel=1e-5)


def drawn_offsets(text):
    return [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]


def one_device(fins):
    return f".subckt cp a b\nNa a b b b nmos_lvt nfin={fins} l=40n\n.ends cp\n"


def test_mismatch_shrinks_with_the_root_of_the_fins():
    single = drawn_offsets(pump.with_mismatch(one_device(1), "cp", seed=3, sigma=0.015))
    four = drawn_offsets(pump.with_mismatch(one_device(4), "cp", seed=3, sigma=0.015))
    sixteen = drawn_offsets(pump.with_mismatch(one_device(16), "cp", seed=3, sigma=0.015))
    assert four[0] == pytest.approx(single[0] / 2, rel=1e-5)
    assert sixteen[0] == pytest.approx(single[0] / 4, rel=1e-5)


@pytest.mark.parametrize("fins", ["0", "two", "2.5", "-1"])
def test_mismatch_refuses_a_garbled_fin_count(fins):
    with pytest.raises(ValueError):
        pump.with_mismatch(one_device(fins), "cp", seed=1, sigma=0.015)


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(ValueError):
        pump.with_mismatch(".subckt cp a b\nNa a b b b nmos_lvt l=40n\n.ends cp\n", "cp", seed=1, sigma=0.015)


def test_mismatch_refuses_a_missing_cell():
    with pytest.raises(ValueError):
        pump.with_mismatch(NETLIST, "pfd", seed=1, sigma=0.015)


# RAMPS

def ramp(sign=1):
    time = np.linspace(0, 1e-6, 2001)
    vctrl = 0.05 + 0.6 * time / 1e-6 if sign > 0 else 0.65 - 0.6 * time / 1e-6
    current = sign * (70e-6 + 20e-6 * (vctrl - 0.35))
    return time, vctrl, current


def test_step_means_take_out_the_ringing():
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    current = 5.0 + np.array([1, -1, 1, -1, 1])
    vctrl = 2.0 * time
    middle, volts, amps = pump.step_means(time, vctrl, current)
    assert np.allclose(middle, [0.5, 2.0, 3.5, 5.0])
    assert np.allclose(volts, 2.0 * middle)
    assert np.allclose(amps, 5.0)


def test_step_means_refuse_a_short_uneven_or_backward_record():
    with pytest.raises(ValueError):
        pump.step_means(np.array([0.0]), np.array([1.0]))
    with pytest.raises(ValueError):
        pump.step_means(np.arange(4.0), np.arange(3.0))
    with pytest.raises(ValueError):
        pump.step_means(np.array([0.0, 2.0, 1.0]), np.zeros(3))


def test_ramp_curve_sorts_and_signs():
    volts, amps = pump.ramp_curve(*ramp(-1), 0.0, 1e-6, -1)
    assert np.all(np.diff(volts) >= 0)
    assert pump.current_at(volts, amps, 0.35) == pytest.approx(70e-6)
    assert pump.current_at(volts, amps, 0.55) == pytest.approx(74e-6)


def test_ramp_curve_refuses_short_or_broken_records():
    time, vctrl, current = ramp()
    with pytest.raises(ValueError):
        pump.ramp_curve(time, vctrl, current, 0.99e-6, 1e-6, 1)
    current = current.copy()
    current[100] = np.nan
    with pytest.raises(ValueError):
        pump.ramp_curve(time, vctrl, current, 0.0, 1e-6, 1)


def test_current_at_needs_the_level_inside_the_ramp():
    with pytest.raises(ValueError):
        pump.current_at([0.1, 0.2], [1.0, 2.0], 0.3)


# COMPLIANCE AND MATCH

def shaped(volts, low_knee, high_knee, low_slope, high_slope):
    """70 uA flat between the knees, falling by the given fraction per volt outside."""
    below = np.clip(low_knee - volts, 0, None) * low_slope
    above = np.clip(volts - high_knee, 0, None) * high_slope
    return 70e-6 * (1 - below - above)


def test_compliance_finds_both_ends():
    volts = np.linspace(0.0, 0.7, 1401)
    amps = shaped(volts, 0.2, 0.5, 1.0, 0.5)
    low, high = pump.compliance(volts, amps, 0.35, 0.10)
    assert low == pytest.approx(0.1, abs=1e-3)
    assert high == pytest.approx(0.7, abs=1e-3) or high > 0.69
    amps = shaped(volts, 0.2, 0.5, 2.0, 1.0)
    low, high = pump.compliance(volts, amps, 0.35, 0.10)
    assert low == pytest.approx(0.15, abs=1e-3)
    assert high == pytest.approx(0.6, abs=1e-3)


def test_compliance_counts_a_rise_as_well_as_a_fall():
    volts = np.linspace(0.0, 0.7, 1401)
    amps = 70e-6 * (1 + 0.5 * np.clip(volts - 0.4, 0, None))
    low, high = pump.compliance(volts, amps, 0.35, 0.10)
    assert high == pytest.approx(0.6, abs=1e-3)
    assert low == pytest.approx(0.0)


def test_compliance_refuses_no_current():
    volts = np.linspace(0.0, 0.7, 11)
    with pytest.raises(ValueError):
        pump.compliance(volts, np.zeros(11), 0.35, 0.10)


def test_common_range_takes_the_narrower_end_in_either_order():
    assert pump.common_range([(0.10, 0.60), (0.14, 0.58)]) == (0.14, 0.58)
    assert pump.common_range([(0.14, 0.58), (0.10, 0.60)]) == (0.14, 0.58)
    assert pump.common_range([(0.14, 0.60), (0.10, 0.58)]) == (0.14, 0.58)
    with pytest.raises(ValueError):
        pump.common_range([])


def test_match_percent_of_a_known_slope():
    volts = np.linspace(0.0, 0.7, 701)
    up = (volts, np.full_like(volts, 70e-6))
    down = (volts, 70e-6 * (1 + 0.2 * (volts - 0.35)))
    difference = (volts, up[1] - down[1])
    # equal gaps at both ends, the larger ratio at the lower end: 2.8 uA over 68.6 uA
    expected = 100 * 2.8 / 68.6
    assert pump.match_percent(difference, up, down, 0.15, 0.55) == pytest.approx((expected, 100.0), rel=1e-3)
    assert pump.match_percent(difference, down, up, 0.15, 0.55) == pytest.approx((expected, 100.0), rel=1e-3)
    flipped = (volts, -difference[1])
    assert pump.match_percent(flipped, up, down, 0.15, 0.55) == pytest.approx((expected, 100.0), rel=1e-3)


def test_match_percent_reports_a_partial_range():
    volts = np.linspace(0.0, 0.45, 451)
    full = np.linspace(0.0, 0.7, 701)
    whole = (full, np.full_like(full, 70e-6))
    difference = (volts, 7e-6 * volts / 0.45)
    match, share = pump.match_percent(difference, whole, whole, 0.15, 0.55)
    assert match == pytest.approx(10.0, rel=1e-2)
    assert share == pytest.approx(75.0, abs=0.6)


def test_match_percent_refuses_no_overlap_or_empty_range():
    volts = np.linspace(0.6, 0.7, 11)
    curve = (volts, np.full_like(volts, 70e-6))
    full = np.linspace(0.0, 0.7, 11)
    whole = (full, np.full_like(full, 70e-6))
    with pytest.raises(ValueError):
        pump.match_percent(curve, whole, whole, 0.15, 0.55)
    with pytest.raises(ValueError):
        pump.match_percent(whole, whole, whole, 0.55, 0.15)


# STAIRCASE

def staircase(count=8, period=40e-9):
    """vctrl steps by 50 mV a period; the meter reads a known gap on the second half."""
    time = np.linspace(0, count * period, count * 400 + 1)
    step = np.floor(time / period)
    vctrl = 0.1 + 0.05 * step
    second_half = (time - step * period) >= period / 2
    gap = 2e-6 * (vctrl - 0.3)  # source weaker below 0.3 V, stronger above
    current = np.where(second_half, gap, 70e-6)
    return time, vctrl, current


def test_plateaus_read_the_both_on_half():
    time, vctrl, current = staircase()
    volts, amps = pump.plateaus(time, vctrl, current, 0.0, 40e-9, 8, 8e-9)
    assert volts == pytest.approx(0.1 + 0.05 * np.arange(8))
    assert amps == pytest.approx(2e-6 * (volts - 0.3), abs=1e-12)


def test_plateaus_refuse_a_short_record_or_bad_window():
    time, vctrl, current = staircase()
    with pytest.raises(ValueError):
        pump.plateaus(time, vctrl, current, 0.0, 40e-9, 9, 8e-9)
    with pytest.raises(ValueError):
        pump.plateaus(time, vctrl, current, 0.0, 40e-9, 8, 45e-9)
    with pytest.raises(ValueError):
        pump.plateaus(time, vctrl, current, 0.0, 40e-9, 1, 8e-9)


def test_extend_carries_each_ramp_past_its_end():
    up_volts = np.linspace(0.2, 0.7, 51)
    down_volts = np.linspace(0.0, 0.5, 51)
    step_volts = np.linspace(0.0, 0.7, 15)
    up_true = lambda v: 70e-6 + 10e-6 * (v - 0.35)
    down_true = lambda v: 70e-6 - 10e-6 * (v - 0.35)
    difference = (step_volts, up_true(step_volts) - down_true(step_volts))
    up = pump.extend((up_volts, up_true(up_volts)), (down_volts, down_true(down_volts)), difference, 1)
    down = pump.extend((down_volts, down_true(down_volts)), (up_volts, up_true(up_volts)), difference, -1)
    assert up[0][0] == pytest.approx(0.0) and down[0][-1] == pytest.approx(0.7)
    assert np.interp(0.05, *up) == pytest.approx(up_true(0.05))
    assert np.interp(0.65, *down) == pytest.approx(down_true(0.65))
    # the wrong sign would put the source below the sink at the bottom
    wrong = pump.extend((up_volts, up_true(up_volts)), (down_volts, down_true(down_volts)), difference, -1)
    assert np.interp(0.05, *wrong) != pytest.approx(up_true(0.05))


def test_covers_needs_every_curve_past_both_ends():
    curve = (np.linspace(0.0, 0.6, 61), np.full(61, 70e-6))
    short = (np.linspace(0.0, 0.5, 51), np.full(51, 70e-6))
    assert pump.covers([curve], 0.1, 0.55)
    for low, high in ((0.1, 0.6), (0.0, 0.55), (0.1, 0.65)):
        assert not pump.covers([curve], low, high)
    assert not pump.covers([curve, short], 0.1, 0.55)
    assert not pump.covers([curve, (np.array([]), np.array([]))], 0.1, 0.55)


def test_a_short_staircase_is_caught_where_it_would_cut_the_high_edge():
    volts = np.linspace(0.0, 0.7, 71)
    up_true = 70e-6 * np.clip((0.65 - volts) / 0.05, 0, 1)  # source fades from 0.60 V
    down_true = 70e-6 * np.clip((0.63 - volts) / 0.05, 0, 1)  # sink from 0.58 V
    up = (volts, up_true)
    hidden = volts <= 0.45  # the filter resistor hides the top of the sink's ramp
    down_ramp = (volts[hidden], down_true[hidden])
    for top, edge, covered in ((0.6, 0.585, True), (0.56, 0.56, False)):
        steps = volts[volts <= top + 1e-9]
        difference = (steps, np.interp(steps, volts, up_true - down_true))
        down = pump.extend(down_ramp, up, difference, -1)
        low, high = pump.common_range(pump.compliance(*curve, 0.35, 0.1) for curve in (up, down))
        assert high == pytest.approx(edge)
        assert pump.covers([difference, up, down], 0.1, high) == covered


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert pump.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        pump.window_mean(time, 2 * time, 0.5, 1.5)


# HOLD

def test_hold_moves_separates_drift_from_step():
    time = np.linspace(0, 40e-6, 40001)
    drift = -20.0  # V/s, 0.5 mV over 25 us
    vctrl = 0.35 + drift * time + np.where(time > 30e-6, -1e-3 * (1 - np.exp(-(time - 30e-6) / 1e-6)), 0)
    droop, step = pump.hold_moves(time, vctrl, 5e-6, 30e-6, 8e-6)
    assert droop == pytest.approx(-0.5e-3, rel=1e-3)
    assert step == pytest.approx(-1e-3, rel=1e-2)


def test_hold_moves_refuses_short_or_outside_windows():
    time = np.linspace(0, 40e-6, 401)
    vctrl = np.full_like(time, 0.35)
    with pytest.raises(ValueError):
        pump.hold_moves(time, vctrl, 25e-6, 30e-6, 8e-6)
    with pytest.raises(ValueError):
        pump.hold_moves(time, vctrl, 5e-6, 35e-6, 8e-6)


HOLD_SCHEDULE = {"t_release": 4e-6, "t_step": 30e-6, "t_stop": 39e-6}


def hold_record(stop=39e-6):
    time = np.linspace(0, stop, 3901)
    vctrl = 0.352 + 20.0 * np.clip(time - 4.2e-6, 0, None) + np.where(time > 30e-6, -0.2e-3, 0)
    return {"time": time, "vctrl": vctrl, "current": np.zeros_like(time), "vddo": np.full_like(time, 0.7)}


def test_analyse_hold_reads_preset_droop_and_step():
    figures = pump.analyse_hold(hold_record(), HOLD_SCHEDULE, 0.7)
    assert figures["preset"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["droop"] == pytest.approx(20.0 * 25.8e-6, rel=1e-3)
    assert figures["step"] == pytest.approx(-0.2e-3, rel=1e-2)


def test_held_level_is_the_last_sample():
    record = hold_record()
    assert pump.held_level(record, HOLD_SCHEDULE) == pytest.approx(record["vctrl"][-1])


def test_held_level_refuses_a_short_or_broken_hold():
    with pytest.raises(ValueError):
        pump.held_level(hold_record(stop=38e-6), HOLD_SCHEDULE)
    record = hold_record()
    record["vctrl"][-1] = np.nan
    with pytest.raises(ValueError):
        pump.held_level(record, HOLD_SCHEDULE)


def test_hold_deck_covers_its_windows_and_the_ramps_start_held():
    hold = pump.deck_parameters(pump.HOLD_DECK.read_text())
    ramps = pump.deck_parameters(pump.DECK.read_text())
    assert hold["t_stop"] >= hold["t_step"] + pump.STEP_WINDOW
    assert hold["t_release"] + pump.PRESET_SETTLE < hold["t_step"] - pump.STEP_WINDOW
    assert "t_release" not in ramps and "t_step" not in ramps
    assert ramps["t_start"] < ramps["t_up4"] < ramps["t_sweep"] < ramps["t_stop"]


def test_ramps_deck_runs_its_staircase_and_code_ramps_in_order():
    s = pump.deck_parameters(pump.DECK.read_text())
    assert s["t_sweep"] + s["sweep_steps"] * s["sweep_period"] == pytest.approx(s["t_sweep_end"])
    assert s["t_sweep_end"] < s["t_reset"] < s["t_up7"] < s["t_down7"] < s["t_idle7"] < s["t_up0"] < s["t_stop"]
    # a stop on the 2 ns step grid can abort the run
    assert (s["t_stop"] / 2e-9) % 1 == pytest.approx(0.75)


def test_seed_schedule_ends_after_its_own_staircase():
    deck = pump.deck_parameters(pump.DECK.read_text())
    cut = pump.seed_schedule(deck, 30)
    assert cut["sweep_steps"] == 30
    assert cut["t_sweep_end"] == pytest.approx(2.7e-6 + 30 * 40e-9)
    assert cut["t_stop"] == pytest.approx(cut["t_sweep_end"] + 5.5e-9)
    assert cut["t_up4"] == deck["t_up4"] and deck["sweep_steps"] == 40
    assert 2 <= pump.SEED_STEPS <= deck["sweep_steps"]
    for steps in (1, 41):
        with pytest.raises(ValueError):
            pump.seed_schedule(deck, steps)


def fake_runs(monkeypatch, covered):
    """simulate with ngspice and the readings replaced: each ramps run reports the next coverage."""
    decks, answers = [], list(covered)
    monkeypatch.setattr(pump.spice, "compose", lambda text, corner, *args, params=None, **kw: dict(params or {}))
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: decks.append((name, deck)))
    monkeypatch.setattr(pump.spice, "read_wrdata", lambda path, columns: {})
    monkeypatch.setattr(pump, "analyse_hold", lambda data, schedule, vdd: {"preset": 0.0})
    monkeypatch.setattr(pump, "held_level", lambda data, schedule: 0.35)
    monkeypatch.setattr(pump, "analyse", lambda data, schedule, vdd, ratio: {"covered": answers.pop(0), "steps": schedule["sweep_steps"]})
    return decks


def simulate(tmp_path, ratio):
    schedules = pump.deck_parameters(pump.HOLD_DECK.read_text()), pump.deck_parameters(pump.DECK.read_text())
    return pump.simulate({"vdd": 0.7}, schedules, tmp_path / "run", "netlist", ratio)


def test_a_covered_seed_runs_its_short_staircase_once(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [True])
    result = simulate(tmp_path, ratio=False)
    ramps = [deck for name, deck in decks if name == "pump"]
    assert len(ramps) == 1 and ramps[0]["sweep_steps"] == str(pump.SEED_STEPS)
    assert result["steps"] == pump.SEED_STEPS and "covered" not in result


def test_a_seed_that_stops_short_runs_again_on_the_whole_staircase(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [False, False])
    result = simulate(tmp_path, ratio=False)
    ramps = [deck for name, deck in decks if name == "pump"]
    assert [deck["sweep_steps"] for deck in ramps] == [str(pump.SEED_STEPS), "40"]
    assert ramps[1]["t_stop"] == "4.3055e-06"
    assert result["steps"] == 40


def test_the_nominal_run_keeps_the_deck_schedule(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [False])
    simulate(tmp_path, ratio=True)
    ramps = [deck for name, deck in decks if name == "pump"]
    assert ramps == [{"v_held": "0.35"}]


# FIGURES

def result(**changes):
    base = {"up": 70e-6, "down": 69e-6, "ratio": 2.7, "low": 0.12, "high": 0.58,
            "match": 2.0, "share": 100.0, "preset": 1e-3, "droop": -0.2e-3, "step": 0.05e-3}
    base.update(changes)
    return base


def test_summary_takes_the_worst_run_in_either_order():
    good = result()
    bad = result(low=0.14, high=0.55, match=4.0, share=80.0, preset=-3e-3, droop=0.4e-3, step=-0.1e-3)
    for runs in ({"nominal": good, "seed1": bad}, {"seed1": bad, "nominal": good}):
        figures = pump.summarise(runs, 0.7)
        assert figures["icp_up_ua"] == pytest.approx(70.0)
        assert figures["icp_dn_ua"] == pytest.approx(69.0)
        assert figures["match_pct"] == pytest.approx(4.0)
        assert figures["match_range_pct"] == pytest.approx(80.0)
        assert figures["compliance_low_v"] == pytest.approx(0.14)
        assert figures["compliance_high_v"] == pytest.approx(0.55)
        assert figures["compliance_headroom_v"] == pytest.approx(0.15)
        assert figures["preset_error_mv"] == pytest.approx(3.0)
        assert figures["hold_droop_mv"] == pytest.approx(0.4)
        assert figures["hold_step_mv"] == pytest.approx(0.1)


def test_summary_needs_the_nominal_run_and_finite_figures():
    with pytest.raises(ValueError):
        pump.summarise({"seed1": result()}, 0.7)
    with pytest.raises(ValueError):
        pump.summarise({"nominal": result(match=float("nan"))}, 0.7)
