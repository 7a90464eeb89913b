import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("bench_logic", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

SMALL_SET = """# written by hand for these tests
vdd 1 0.7
temp 1 25
fref 1 250e6
r_rail 1 2
i_core 1 1e-3
ring_vddo 1 0.702
div_fmax 1 20e9
ring_temps 2 25 125
ring_bands 2 0 31
ring_v 2 0.2 0.5
# period falls with band and vctrl, rises with temperature
ring_period 8
 400e-12 300e-12
 200e-12 100e-12
 800e-12 600e-12
 400e-12 200e-12
trim_codes 3 0 16 31
trim_ratio 3 0.95 1.0 1.05
push_fall 3 4e9 -2e9 -8e9
push_rise 3 3e9 -3e9 -9e9
"""


def crossing(codes, values):
    for k in range(len(codes) - 1):
        a, b = values[k], values[k + 1]
        if (a < 0) != (b < 0):
            return codes[k] + a / (a - b) * (codes[k + 1] - codes[k])
    return None


# COUNT LINE

@pytest.mark.parametrize(
    "text, count",
    [
        ("failures = 0\n", 0),
        ("pass: lock\nFAIL: trim\nfailures = 1\n- $finish\n", 1),
        ("case cold\nfailures = 12", 12),
    ],
)
def test_parse_failures(text, count):
    assert logic.parse_failures(text) == count


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        "pass: lock\n",
        "failures = 0\nfailures = 0\n",
        "failures = \n",
        "failures = x\n",
        "failures = -1\n",
        "failures = 1.5\n",
        "failures = 2 checks\n",
        "failures: 0\n",
    ],
)
def test_parse_failures_refuses(text):
    with pytest.raises(ValueError):
        logic.parse_failures(text)


@pytest.mark.parametrize(
    "returncode, text, count, clean",
    [
        (0, "failures = 0\n", 0, True),
        (0, "failures = 3\n", 3, True),
        (1, "failures = 0\n", 1, False),
        (1, "failures = 4\n", 4, False),
        (0, "case runaway stopped at its limit of 200000 reference cycles\n", 1, False),
        (-11, "", 1, False),
        (0, "failures = zero\n", 1, False),
    ],
)
def test_case_failures(returncode, text, count, clean):
    found, note = logic.case_failures(returncode, text)
    assert found == count
    assert (note == "") == clean


@pytest.mark.parametrize("counts", [[0, 3, 1], [1, 3, 0], [3, 0, 1]])
def test_total_failures_any_order(counts):
    assert logic.total_failures(counts) == 4


@pytest.mark.parametrize("counts", [[], [0, None], [0, -1], [True, 0], [0, 1.0]])
def test_total_failures_refuses(counts):
    with pytest.raises(ValueError):
        logic.total_failures(counts)


def test_parse_result():
    text = "pass: x\nband_search_result = band 17 bandcnt -6 cycles 3835\nfailures = 0\n"
    assert logic.parse_result(text) == "band 17 bandcnt -6 cycles 3835"
    with pytest.raises(ValueError):
        logic.parse_result("failures = 0\n")
    with pytest.raises(ValueError):
        logic.parse_result(text + text)


def test_summary_counts_assertions():
    text = "case cold\n" + "assertion failed at 1 ns: vctrl\n" * 5 + "pass: lock\nnoise\nfailures = 1\n"
    lines = logic.summary(text)
    assert lines[0] == "case cold"
    assert sum(line.startswith("assertion failed") for line in lines) == 3
    assert "... 5 assertion messages in all" in lines
    assert "pass: lock" in lines and "noise" not in lines
    assert "failed checks: 1" in lines


def test_summary_leaves_no_figure_lines():
    text = "failures = 0\nband_search_result = band 17 bandcnt -6 cycles 3835\nassert_failures = 0\n"
    lines = logic.summary(text)
    assert lines == ["failed checks: 0", "first band search: band 17 bandcnt -6 cycles 3835"]
    assert not any(logic.re.match(r"^\w+ = ", line) for line in lines)


# PARAMETER FILES

def test_parse_params_reads_values_across_lines():
    params = logic.parse_params(SMALL_SET)
    assert params["ring_period"][3] == pytest.approx(100e-12)
    assert params["ring_period"][4] == pytest.approx(800e-12)
    assert params["push_fall"] == [4e9, -2e9, -8e9]
    assert list(params)[0] == "vdd"


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        "# only a comment\n",
        "vdd 2 0.7\n",
        "vdd 1 0.7 0.8\n",
        "vdd x 0.7\n",
        "vdd 0\n",
        "vdd 1 high\n",
        "vdd 1 0.7\nvdd 1 0.7\n",
    ],
)
def test_parse_params_refuses(text):
    with pytest.raises(ValueError):
        logic.parse_params(text)


def test_format_round_trip_names_generator():
    params = logic.parse_params(SMALL_SET)
    text = logic.format_params(params, "benches/logic.py from a test")
    assert text.splitlines()[0] == "# benches/logic.py from a test"
    assert logic.parse_params(text) == params


def test_interpolate_inside_and_beyond():
    assert logic.interpolate([0, 10], [1.0, 3.0], 5) == pytest.approx(2.0)
    assert logic.interpolate([0, 10], [1.0, 3.0], 20) == pytest.approx(5.0)
    assert logic.interpolate([0, 10, 20], [0.0, 10.0, 0.0], 15) == pytest.approx(5.0)


def test_ring_frequency_known_answer():
    params = logic.parse_params(SMALL_SET)
    # 25 degC, band 31, vctrl 0.35: halfway between 200 and 100 ps
    assert logic.ring_frequency(params, 31, 0.35) == pytest.approx(1 / 150e-12)
    # band 0 is the slower one, and heat slows the ring
    assert logic.ring_frequency(params, 0, 0.35) == pytest.approx(1 / 350e-12)
    hot = dict(params, temp=[125.0])
    assert logic.ring_frequency(hot, 31, 0.35) == pytest.approx(1 / 300e-12)


def test_vmid_is_half_the_running_rail():
    params = logic.parse_params(SMALL_SET)
    assert logic.vmid(params) == pytest.approx((0.702 - 2 * 1e-3) / 2)


def test_cal_zero_crosses_at_0_4_on_the_set_slope():
    params = logic.parse_params(SMALL_SET)
    derived = logic.derive_cal_zero(params)
    codes, fall = derived["trim_codes"], derived["push_fall"]
    assert crossing(codes, fall) == pytest.approx(0.4)
    slope = (fall[-1] - fall[0]) / (codes[-1] - codes[0])
    assert slope == pytest.approx((-8e9 - 4e9) / 31)
    rise_shift = [new - old for new, old in zip(derived["push_rise"], params["push_rise"])]
    fall_shift = [new - old for new, old in zip(fall, params["push_fall"])]
    assert rise_shift == pytest.approx(fall_shift)
    assert params["push_fall"] == [4e9, -2e9, -8e9]


def test_cal_zero_refuses_rising_pushing():
    params = logic.parse_params(SMALL_SET)
    params["push_fall"] = [-4e9, 2e9, 8e9]
    with pytest.raises(ValueError):
        logic.derive_cal_zero(params)


def test_cal_fail_leaves_every_code_too_small():
    params = logic.parse_params(SMALL_SET)
    derived = logic.derive_cal_fail(params)
    assert min(derived["push_fall"]) == pytest.approx(1e9)
    assert derived["push_fall"][0] - derived["push_fall"][-1] == pytest.approx(12e9)
    assert crossing(derived["trim_codes"], derived["push_fall"]) is None


def test_runaway_scales_the_ring_and_divider():
    params = logic.parse_params(SMALL_SET)
    derived = logic.derive_runaway(params)
    band31 = logic.ring_frequency(derived, 31, logic.vmid(derived))
    assert band31 == pytest.approx(1.06 * 18 * 250e6)
    assert derived["div_fmax"][0] == pytest.approx(1.1 * band31)
    ratios = [new / old for new, old in zip(derived["ring_period"], params["ring_period"])]
    assert max(ratios) == pytest.approx(min(ratios))
    assert ratios[0] == pytest.approx((1 / 150e-12) / (1.06 * 18 * 250e6))


def test_fallback_tables_at_the_move_and_slower_up():
    params = logic.parse_params(SMALL_SET)
    derived = logic.derive_fallback(params)
    assert derived["ring_temps"] == [-35.0, 25.0, 85.0]
    assert len(derived["ring_period"]) == 12
    # rows at the set's own temperature are kept
    assert derived["ring_period"][4:8] == params["ring_period"][0:4]
    # band 0, 0.2 V: 400 ps at 25 degC and 800 ps at 125 degC
    assert derived["ring_period"][8] == pytest.approx((400e-12 + 0.6 * 400e-12) * logic.FALLBACK_FACTOR)
    assert derived["ring_period"][0] == pytest.approx((400e-12 - 0.6 * 400e-12) / logic.FALLBACK_FACTOR)
    hot = logic.ring_frequency(dict(derived, temp=[85.0]), 31, 0.35)
    assert hot == pytest.approx(1 / (240e-12 * logic.FALLBACK_FACTOR))
    cold = logic.ring_frequency(dict(derived, temp=[-35.0]), 31, 0.35)
    assert cold == pytest.approx(logic.FALLBACK_FACTOR / 60e-12)
    assert logic.ring_frequency(derived, 31, 0.35) == pytest.approx(logic.ring_frequency(params, 31, 0.35))


def test_fallback_move_goes_away_from_the_nearer_end():
    assert logic.fallback_move(25.0) == pytest.approx(60.0)
    assert logic.fallback_move(-20.0) == pytest.approx(60.0)
    assert logic.fallback_move(110.0) == pytest.approx(-60.0)


def test_fallback_refuses_a_bad_ring_table():
    params = logic.parse_params(SMALL_SET)
    with pytest.raises(ValueError):
        logic.derive_fallback(dict(params, ring_period=params["ring_period"][:-1]))
    # 100 ps at 25 degC and 400 ps at 125 degC runs below zero at -35 degC
    steep = dict(params, ring_period=[100e-12] * 4 + [400e-12] * 4)
    with pytest.raises(ValueError):
        logic.derive_fallback(steep)
    del params["temp"]
    with pytest.raises(ValueError):
        logic.derive_fallback(params)


def test_derivations_refuse_a_missing_table():
    params = logic.parse_params(SMALL_SET)
    del params["push_rise"]
    for derive, _ in logic.DERIVATIONS.values():
        if derive in (logic.derive_runaway, logic.derive_fallback):
            continue
        with pytest.raises(ValueError):
            derive(params)
    del params["ring_period"]
    with pytest.raises(ValueError):
        logic.derive_runaway(params)
    with pytest.raises(ValueError):
        logic.derive_fallback(params)


# CASES

def test_case_list_covers_every_set():
    cases = logic.case_list()
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    for corner in logic.SETS:
        mine = [case for case in cases if case.corner == corner]
        assert {case.plusargs["case"] for case in mine} == {
            "cold", "cal_fail", "cal_zero", "div_lock", "div_standby", "false_lock", "runaway",
            "standby_temp", "standby_fallback", "reset_cal", "bad_div", "band_search"}
        assert sorted(case.plusargs["ndiv"] for case in mine if case.plusargs["case"] == "cold") == [14, 16, 18]
        fallback = [case for case in mine if case.plusargs["case"] == "standby_fallback"]
        assert [case.derivation for case in fallback] == ["fallback"]
    for case in cases:
        assert case.derivation is None or case.derivation in logic.DERIVATIONS


@pytest.mark.parametrize("name", sorted(logic.DERIVATIONS))
def test_derived_sets_run_on_the_table_alone(name):
    params = logic.parse_params(SMALL_SET)
    kept = dict(params, kept_band=[31], kept_trim=[16], kept_v=[0.15, 0.2, 0.3, 0.35, 0.4, 0.5, 0.55],
                kept_period=[150e-12] * 7 * len(params["ring_temps"]))
    derive, _ = logic.DERIVATIONS[name]
    derived = derive(kept)
    assert not any(key in derived for key in logic.KEPT)
    assert derived == derive(params)
