import os
import subprocess
from pathlib import Path

import pytest

from pesclk import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
JEMALLOC = "/usr/lib/x86_64-linux-gnu/libjemalloc.so.2"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_slack_known_answer_in_ns():
    setup, hold = flow.slacks_ns(case("slow_slack.rpt"))
    assert setup == pytest.approx(0.230048, rel=1e-6)
    assert hold == pytest.approx(0.042338, rel=1e-6)


def test_slack_takes_its_unit():
    text = case("slow_slack.rpt").replace("9.999999960041972e-13", "1e-09")
    assert flow.slacks_ns(text) == pytest.approx((230.048, 42.338))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_both_corners(order):
    slacks = {corner: flow.slacks_ns(case(f"{corner}_slack.rpt")) for corner in order}
    assert flow.worst(setup for setup, _ in slacks.values()) == pytest.approx(0.230048)
    assert flow.worst(hold for _, hold in slacks.values()) == pytest.approx(-0.00325)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack max 1.0\nworst slack min 1.0\n",
        "time_unit_s 1e-12\nworst slack max 1.0\n",
        "time_unit_s 1e-12\nworst slack min 1.0\n",
        "time_unit_s 1e-12\nworst slack max INF\nworst slack min 1.0\n",
        "time_unit_s 1e-12\nworst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n",
        "time_unit_s 1e-12\nworst slack max 1.0.0\nworst slack min 1.0\n",
        "time_unit_s\nworst slack max 1.0\nworst slack min 1.0\n",
        "time_unit_s 0\nworst slack max 1.0\nworst slack min 1.0\n",
    ],
)
def test_slack_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.slacks_ns(text)


def test_worst_of_nothing():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# VIOLATIONS

def test_route_violations_last_count():
    assert flow.route_violations(case("route.log"), case("route_drc.rpt")) == 2


def test_route_violations_clean_with_empty_report():
    log = case("route.log").replace("= 2.", "= 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize(
    "log, report",
    [
        ("", ""),
        ("Total wire length = 5000 um.\n", ""),
        ("[INFO DRT-0199]   Number of violations = many.\n", ""),
        ("[INFO DRT-0199]   Number of violations = 3.\n", None),
    ],
)
def test_route_violations_garbled(log, report):
    report = case("route_drc.rpt") if report is None else report
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report)


def test_electrical_and_antenna_counts():
    assert flow.electrical(case("checks.rpt")) == {
        "max_slew_violations": 2, "max_capacitance_violations": 0, "max_fanout_violations": 5}
    assert flow.antenna(case("antenna.rpt")) == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        "max_slew_violations 0\nmax_capacitance_violations 0\n",
        "max_slew_violations 0\nmax_capacitance_violations 0\nmax_fanout_violations -1\n",
        "max_slew_violations 0\nmax_capacitance_violations 0\nmax_fanout_violations 1.5\n",
        "max_slew_violations 0\nmax_capacitance_violations 0 1\nmax_fanout_violations 0\n",
    ],
)
def test_electrical_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.electrical(text)


# DERATE, AREA AND POWER

def test_derate_read_back():
    assert flow.derate_pct(case("applied.sdc")) == pytest.approx(5.0)


def test_derate_reports_the_weaker_side():
    text = case("applied.sdc").replace("-late 1.0500", "-late 1.0200")
    assert flow.derate_pct(text) == pytest.approx(2.0)
    text = case("applied.sdc").replace("-early 0.9500", "-early 0.9700")
    assert flow.derate_pct(text) == pytest.approx(3.0)


@pytest.mark.parametrize("drop", ["set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n"])
def test_derate_missing(drop):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(case("applied.sdc").replace(drop, ""))


def test_area_known_answer():
    sizes = flow.area(case("area.rpt"))
    assert sizes["standard_cells"] == 2310
    assert sizes["core_area_um2"] == pytest.approx(664.848)


def test_area_core_larger_than_die():
    with pytest.raises(flow.FlowError):
        flow.area(case("area.rpt").replace("die_area_um2 900.840196", "die_area_um2 600"))


def test_power_known_answer_in_mw():
    assert flow.power_mw(case("power.rpt")) == pytest.approx(0.175)


@pytest.mark.parametrize(
    "old, new",
    [
        ("Power (Watts)", "Power (mW)"),
        ("1.75e-04 100.0%", "n/a 100.0%"),
        ("Total                  1.16e-04", "Sum                    1.16e-04"),
    ],
)
def test_power_garbled(old, new):
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("power.rpt").replace(old, new))


# RUN FOLDERS

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "typical_power.rpt")


def test_empty_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "empty.rpt")


# SYNTHESISED ESTIMATE

def stub_flow(monkeypatch, report):
    """The estimate's tool runs replaced by one that leaves report as the power run's output."""
    calls = []

    def analyse(folder, corner, libraries, mode, stage="6_final", parasitics=True):
        calls.append((corner, mode, stage, parasitics))
        if report is not None:
            (flow.analysis(folder) / f"{corner}_power.rpt").write_text(report)

    monkeypatch.setattr(flow, "require_tools", lambda: None)
    monkeypatch.setattr(flow, "stock_flow", lambda folder, target, name: calls.append(target))
    monkeypatch.setattr(flow, "library_files", lambda folder, variable: [variable])
    monkeypatch.setattr(flow, "analyse", analyse)
    return calls


def test_synthesised_power_known_answer_in_mw():
    assert flow.power_mw(case("synth_power.rpt")) == pytest.approx(0.0973)


def test_synthesised_power_from_synthesis_alone(tmp_path, monkeypatch):
    calls = stub_flow(monkeypatch, case("synth_power.rpt"))
    lines = []
    assert flow.synthesised_power_mw(tmp_path, lines.append) == pytest.approx(0.0973)
    assert calls == ["synth", ("typical", "power", "1_synth", False)]
    assert "synthesised estimate without clock tree and wires" in lines[0]


def test_synthesised_power_clears_an_earlier_report(tmp_path, monkeypatch):
    flow.analysis(tmp_path).mkdir()
    (flow.analysis(tmp_path) / "typical_power.rpt").write_text(case("power.rpt"))
    stub_flow(monkeypatch, None)
    with pytest.raises(flow.FlowError):
        flow.synthesised_power_mw(tmp_path, lambda text: None)


@pytest.mark.parametrize(
    "old, new",
    [
        ("Total                  7.72e-05   1.99e-05   2.23e-07   9.73e-05", "Total  7.72e-05"),
        ("Power (Watts)", "Power"),
        ("9.73e-05 100.0%", "-9.73e-05 100.0%"),
    ],
)
def test_synthesised_power_garbled(tmp_path, monkeypatch, old, new):
    garbled = case("synth_power.rpt").replace(old, new)
    assert garbled != case("synth_power.rpt")
    stub_flow(monkeypatch, garbled)
    with pytest.raises(flow.FlowError):
        flow.synthesised_power_mw(tmp_path, lambda text: None)


def test_synthesised_power_needs_the_synthesised_netlist(tmp_path):
    flow.fresh(tmp_path)
    with pytest.raises(flow.FlowError, match="1_synth.odb"):
        flow.analyse(tmp_path, "typical", [], "power", stage="1_synth", parasitics=False)


# LAYOUT SESSIONS

FAKE_MAKE = """#!/usr/bin/env bash
# Stands in for the kit's make: logs each call with its stages, and fails where asked.
for argument in "$@"; do
    case $argument in
        WORK_HOME=*) work=${argument#WORK_HOME=} ;;
        RUN_LOG_NAME_STEM=*) stem=${argument#RUN_LOG_NAME_STEM=} ;;
        *.v) stem=yosys ;;
        do-*) stem=$argument ;;
    esac
done
echo "$stem | ${LAYOUT_STAGES:-}" >> "$work/calls"
echo "${LD_PRELOAD:-}" >> "$work/preloads"
[ "$stem" != "${FAKE_FAIL:-none}" ]
"""


def layout(tmp_path, **extra):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "make").write_text(FAKE_MAKE)
    (tools / "make").chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(tmp_path), **extra)
    folder = tmp_path / "run"
    result = subprocess.run(["bash", str(flow.RUN_SCRIPT), str(folder), "layout"],
                            env=environment, capture_output=True, text=True)
    calls = [line.split(" | ") for line in (folder / "calls").read_text().splitlines()]
    return result, calls


def test_layout_runs_every_stage_in_order(tmp_path):
    result, calls = layout(tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in calls] == ["yosys", "layout_floorplan", "do-2_floorplan.sdc", "layout_place_route"]
    assert " ".join(stages for _, stages in calls).split() == [
        "synth_odb", "floorplan", "macro_place", "tapcell", "pdn", "global_place_skip_io", "io_placement",
        "global_place", "resize", "detail_place", "cts", "global_route", "detail_route", "fillcell",
        "parasitics"]


def test_layout_preloads_jemalloc_where_the_machine_has_it(tmp_path):
    result, calls = layout(tmp_path, LD_PRELOAD="")
    assert result.returncode == 0, result.stderr
    preloads = (tmp_path / "run" / "preloads").read_text().splitlines()
    assert len(preloads) == len(calls)
    present = Path(JEMALLOC).is_file()
    for line in preloads:
        assert (JEMALLOC in line.split(":")) == present


def test_layout_keeps_an_earlier_preload(tmp_path):
    earlier = str(tmp_path / "earlier.so")
    result, _ = layout(tmp_path, LD_PRELOAD=earlier)
    assert result.returncode == 0, result.stderr
    for line in (tmp_path / "run" / "preloads").read_text().splitlines():
        assert line.split(":")[-1] == earlier


@pytest.mark.parametrize("failing, reached", [("yosys", 1), ("layout_floorplan", 2), ("do-2_floorplan.sdc", 3), ("layout_place_route", 4)])
def test_layout_stops_at_a_failed_step(tmp_path, failing, reached):
    result, calls = layout(tmp_path, FAKE_FAIL=failing)
    assert result.returncode != 0
    assert len(calls) == reached
