import importlib.util
import json
import shutil
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASE = Path(__file__).resolve().parent / "cases" / "margins"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


margins = load("margins")
crossings = load("crossings")
Row = margins.Row


@pytest.fixture
def case(tmp_path):
    """A copy of the hand-written case that a test may spoil."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def config(root):
    return margins.read_config("mini.toml", root)


def arguments(root, output):
    return ["--root", str(root), "--config", "mini.toml", "--pending", "pending", "--doubled", "doubled",
            "--schematic", "schematic", "--crossings", "summary.csv", "--output", str(output)]


# MARGIN ARITHMETIC

def test_margin_below_a_maximum():
    row = Row("band_low", "osc.fmin_ghz", maximum=3.3, unit="GHz")
    distance, percent = margins.margin(row, 2.31)
    assert distance == pytest.approx(0.99)
    assert percent == pytest.approx(30.0)
    assert margins.status(row, 2.31) == "met"


def test_margin_above_a_minimum():
    row = Row("band_high", "osc.fmax_ghz", minimum=4.7, unit="GHz")
    assert margins.margin(row, 5.6)[0] == pytest.approx(0.9)
    assert margins.margin(row, 5.6)[1] == pytest.approx(100 * 0.9 / 4.7)


def test_missed_limits_give_negative_margins():
    assert margins.margin(Row("pulse", "pfd.x", maximum=80), 123) == pytest.approx((-43, -53.75))
    assert margins.margin(Row("step", "osc.x", minimum=2), 1.95) == pytest.approx((-0.05, -2.5))
    assert margins.status(Row("pulse", "pfd.x", maximum=80), 123) == "missed"


def test_both_limits_take_the_nearer_one_either_side():
    row = Row("gain", "pfd.charge_gain_ua", minimum=50, maximum=100)
    assert margins.margin(row, 60) == pytest.approx((10, 20))
    assert margins.margin(row, 95) == pytest.approx((5, 5))
    assert margins.margin(row, 45) == pytest.approx((-5, -10))
    assert margins.margin(row, 110) == pytest.approx((-10, -10))


def test_negative_and_zero_limits():
    spur = Row("reference_spur", "loop.spur_dbc", maximum=-35)
    assert margins.margin(spur, -64.7) == pytest.approx((29.7, 100 * 29.7 / 35))
    assert margins.status(spur, -30) == "missed"
    count = Row("divider_ratios", "divider.ratio_errors", maximum=0)
    assert margins.margin(count, 0) == (0, None)
    assert margins.margin(count, 2)[0] == -2
    assert margins.status(count, 1) == "missed"


def test_stretch_rows():
    row = Row("pushing_step_stretch", "push.step_ghz_v", maximum=0.4, stretch=True)
    assert margins.status(row, 0.76) == "stretch missed"
    assert margins.status(row, 0.3) == "stretch met"
    assert margins.status(Row("pushing_untrimmed", "push.untrimmed_ghz_v", stretch=True), 3.8) == "stretch"
    assert margins.margin(Row("pushing_untrimmed", "push.untrimmed_ghz_v", stretch=True), 3.8) == (None, None)


def test_limit_text():
    assert margins.limit_text(Row("a", "b.c", minimum=50, maximum=100, unit="uA")) == "50 to 100 uA"
    assert margins.limit_text(Row("a", "b.c", maximum=-35, unit="dBc")) == "at most -35 dBc"
    assert margins.limit_text(Row("a", "b.c", minimum=1)) == "at least 1"


# CONFIGURATION AND RUNS

def test_configuration_rows_and_corners():
    corners, rows = config(CASE)
    assert corners == ["tt", "ss", "ff"]
    names = [row.name for row in rows]
    assert names[:2] == ["band_low", "band_high"] and names[-1] == "outbuf_duty"
    power = rows[names.index("power")]
    assert power.corners == ("tt",) and power.applies("tt") and not power.applies("ss")


def test_pending_reads_only_this_configuration():
    reasons = margins.read_pending(CASE / "pending", "mini")
    assert margins.pending_reason(reasons, "jitter") == "the noise budget is not built yet"
    assert margins.pending_reason(reasons, "power") is None


def test_corner_order_of_values_does_not_matter():
    corners, rows = config(CASE)
    reasons = margins.read_pending(CASE / "pending", "mini")
    doubled = margins.read_values(CASE / "doubled" / "spec" / "values.csv", rows)
    schematic = margins.read_values(CASE / "schematic" / "spec" / "values.csv", rows)
    lines, _ = margins.margin_lines(corners, rows, doubled, schematic, reasons)
    band_low = {line.corner: line for line in lines if line.row.name == "band_low"}
    assert [band_low[corner].schematic for corner in ("tt", "ss", "ff")] == [1.8, 1.4, 3.1]
    assert [band_low[corner].doubled for corner in ("tt", "ss", "ff")] == [1.9, 1.5, 3.5]
    assert band_low["ff"].status == "missed" and band_low["tt"].status == "met"
    reversed_lines, _ = margins.margin_lines(corners, rows, dict(reversed(doubled.items())), schematic, reasons)
    assert [(line.corner, line.doubled) for line in reversed_lines] == [(line.corner, line.doubled) for line in lines]


def test_typical_only_row_shows_a_dash_elsewhere():
    corners, rows = config(CASE)
    reasons = margins.read_pending(CASE / "pending", "mini")
    doubled = margins.read_values(CASE / "doubled" / "spec" / "values.csv", rows)
    schematic = margins.read_values(CASE / "schematic" / "spec" / "values.csv", rows)
    lines, _ = margins.margin_lines(corners, rows, doubled, schematic, reasons)
    power = {line.corner: line for line in lines if line.row.name == "power"}
    assert power["tt"].status == "met" and power["tt"].doubled == 3.2
    assert power["ss"].status == margins.DASH and power["ff"].doubled is None
    doubled["power", "ss"] = 4.0
    with pytest.raises(margins.MarginError, match="power at ss"):
        margins.margin_lines(corners, rows, doubled, schematic, reasons)


def test_missing_figure_is_pending_only_when_listed():
    corners, rows = config(CASE)
    reasons = margins.read_pending(CASE / "pending", "mini")
    doubled = margins.read_values(CASE / "doubled" / "spec" / "values.csv", rows)
    schematic = margins.read_values(CASE / "schematic" / "spec" / "values.csv", rows)
    lines, absent = margins.margin_lines(corners, rows, doubled, schematic, reasons)
    jitter = [line for line in lines if line.row.name == "jitter"]
    assert {line.status for line in jitter} == {"pending"}
    assert ("jitter", "doubled-wire", "tt", "the noise budget is not built yet") in absent
    del doubled["outbuf_duty", "ss"]
    with pytest.raises(margins.MarginError, match="outbuf_duty has no figure at ss in the doubled-wire"):
        margins.margin_lines(corners, rows, doubled, schematic, reasons)


@pytest.mark.parametrize("line, words", [
    ("band_low,tt,fast,GHz,schematic", "not a number"),
    ("band_low,tt,1.9,GHz", "4 fields"),
    ("band_low,tt,nan,GHz,schematic", "not finite"),
    ("band_lo,tt,1.9,GHz,schematic", "no configuration defines"),
    ("band_low,tt,1.9,MHz,schematic", "unit"),
    ("band_low,,1.9,GHz,schematic", "no corner"),
    ("band_low,tt,1.8,GHz,schematic", "given before"),
    ("", "0 fields"),
])
def test_garbled_values_line_fails(case, line, words):
    path = case / "doubled" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    _, rows = config(case)
    with pytest.raises(margins.MarginError, match=words):
        margins.read_values(path, rows)


def test_garbled_header_and_missing_files_fail(case, tmp_path):
    _, rows = config(case)
    path = case / "schematic" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,corner,value"))
    with pytest.raises(margins.MarginError, match="first line"):
        margins.read_values(path, rows)
    path.unlink()
    with pytest.raises(margins.MarginError, match="missing"):
        margins.run_facts(case / "schematic")
    with pytest.raises(margins.MarginError, match="missing"):
        margins.run_facts(tmp_path / "nowhere")


def test_view_printed_by_the_benches_must_match(case):
    facts = margins.run_facts(case / "doubled")
    assert facts["views"] == {"doubled"} and facts["verdict"] == "OPEN"
    margins.check_view(facts, "doubled")
    with pytest.raises(margins.MarginError, match="schematic run"):
        margins.check_view(facts, "schematic")


# DOCUMENT

def test_document_from_the_case(case, tmp_path):
    output = tmp_path / "margins.rst"
    assert margins.main(arguments(case, output)) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by benches/margins.py from doubled (doubled-wire view")
    band_low_ff = [line.split("  ") for line in text.splitlines() if line.startswith("band_low ") and " ff " in line]
    assert [field.strip() for field in band_low_ff[0] if field.strip()] == [
        "band_low", "ff", "at most 3.3 GHz", "3.5", "3.1", "-0.2 GHz", "-6.1%", "missed"]
    assert "- jitter, both views at tt, ss, ff: the noise budget is not built yet (signoff: 3 of 3 runs" in text
    assert "- slow_cold, pfd, pfd_charge_gain: missed, 45 uA against 50 to 100 uA" in text
    assert "crashed, timestep too small at 2.1 ns" in text
    assert "Not run yet: fast_hot_low outbuf." in text


def test_document_fails_on_missing_inputs(case, tmp_path):
    output = tmp_path / "margins.rst"
    (case / "summary.csv").unlink()
    assert margins.main(arguments(case, output)) == 1
    assert not output.exists()
    (case / "pending").write_text("")
    shutil.copy(CASE / "summary.csv", case / "summary.csv")
    assert margins.main(arguments(case, output)) == 1


def test_garbled_summary_fails(case):
    path = case / "summary.csv"
    path.write_text(path.read_text() + "slow_cold,pfd,pfd_dead_zone,0.1,ps,at most 1 ps,fine,\n")
    with pytest.raises(margins.MarginError, match="unknown status"):
        margins.read_summary(path)
    path.write_text(margins.SUMMARY_HEADER[0] + "\n")
    with pytest.raises(margins.MarginError, match="first line"):
        margins.read_summary(path)


# CROSSINGS

def test_place_of_a_case():
    assert crossings.place_matches("ss temp=-20.0", "slow_cold")
    assert crossings.place_matches("ff temp=110.0 vdd=0.665", "fast_hot_low")
    assert not crossings.place_matches("ff temp=-20.0", "slow_cold")
    assert not crossings.place_matches("ss", "slow_cold")
    assert not crossings.place_matches("ss temp=-20.0 cscale=0.8", "slow_cold")


def test_command_of_a_case():
    words = crossings.command("signoff/pesclk.toml", "fast_hot_low", "outbuf", Path("out"))
    assert words[:6] == ["signoff", "sim", "signoff/pesclk.toml", "outbuf", "--corner", "ff"]
    assert "vdd=0.665" in words and "temp=110" in words and words[-2:] == ["--out", "out"]


def test_fault_of_a_bench_log():
    good = "outbuf ss temp=-20.0: duty_error_pct=0.54174, swing_v=0.67629 and 3 more\nrow outbuf_duty, met"
    assert crossings.fault_of(good, "outbuf") is None
    bad = "pfd ff temp=110.0 vdd=0.665: the command exited with 1; see x/command.log"
    assert crossings.fault_of(bad, "pfd") == "the command exited with 1; see x/command.log"


def write_run(folder, exit_code, values=None, log=""):
    folder.mkdir(parents=True)
    (folder / "outcome.json").write_text(json.dumps({"exit": exit_code}))
    (folder / "sim.log").write_text(log)
    if values is not None:
        (folder / "sim" / "spec").mkdir(parents=True)
        (folder / "sim" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)


def test_bench_lines_judge_crash_and_absence(case, tmp_path):
    _, rows = config(case)
    write_run(tmp_path / "slow_cold" / "outbuf", 1, "outbuf_duty,ss temp=-20.0,6.5,%,schematic\n")
    write_run(tmp_path / "slow_cold" / "pfd", 1, None, "pfd ss temp=-20.0: timestep too small; see log\n")
    write_run(tmp_path / "fast_hot_low" / "outbuf", 1, "outbuf_duty,ss temp=-20.0,1.0,%,schematic\n")
    [outbuf] = crossings.bench_lines(rows, tmp_path, "slow_cold", "outbuf")
    assert outbuf[3] == "6.5" and outbuf[6] == "missed"
    [pfd] = crossings.bench_lines(rows, tmp_path, "slow_cold", "pfd")
    assert pfd[6] == "crashed" and pfd[7] == "timestep too small; see log"
    [idle] = crossings.bench_lines(rows, tmp_path, "ss_passives_low", "outbuf")
    assert idle[6] == "not run"
    with pytest.raises(crossings.margins.MarginError, match="not case fast_hot_low"):
        crossings.bench_lines(rows, tmp_path, "fast_hot_low", "outbuf")


def test_bench_lines_without_a_figure_and_off_their_corner(case, tmp_path):
    _, rows = config(case)
    write_run(tmp_path / "slow_cold" / "loop", 0, "power,ss temp=-20.0,3.5,mW,schematic\n",
              "loop ss temp=-20.0: power_mw=3.5, spur_dbc=-60\n")
    lines = {line[2]: line for line in crossings.bench_lines(rows, tmp_path, "slow_cold", "loop")}
    assert lines["power"][6] == "typical only" and lines["power"][3] == "3.5"
    assert lines["reference_spur"][6] == "no value"


def test_garbled_crossing_values_fail(case, tmp_path):
    _, rows = config(case)
    write_run(tmp_path / "slow_cold" / "outbuf", 0, "outbuf_duty,ss temp=-20.0,half,%,schematic\n")
    with pytest.raises(crossings.margins.MarginError, match="not a number"):
        crossings.bench_lines(rows, tmp_path, "slow_cold", "outbuf")


# RERUN OF ONE BENCH

def write_rerun(folder, lines, view="0.15"):
    (folder / "spec" / "pfd" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    (folder / "spec" / "pfd" / "tt" / "command.log").write_text(f"wire_rr_ff = {view}\ncharge_gain_ua = 60\n")


def test_rerun_takes_the_place_of_its_bench_rows_only(case):
    _, rows = config(case)
    schematic = margins.read_values(case / "schematic" / "spec" / "values.csv", rows)
    write_rerun(case / "rerun", ["pfd_charge_gain,tt,60,uA,schematic", "pfd_charge_gain,ss,90,uA,schematic"])
    rerun = margins.rerun_facts("pfd", case / "rerun", rows)
    merged = margins.with_reruns(schematic, [rerun], rows)
    assert merged["pfd_charge_gain", "tt"] == 60 and merged["pfd_charge_gain", "ss"] == 90
    assert ("pfd_charge_gain", "ff") not in merged
    assert merged["outbuf_duty", "tt"] == schematic["outbuf_duty", "tt"]
    assert rerun["views"] == {"schematic"}


def test_rerun_refuses_rows_of_another_bench(case):
    _, rows = config(case)
    write_rerun(case / "rerun", ["pfd_charge_gain,tt,60,uA,schematic", "outbuf_duty,tt,0.4,%,schematic"])
    with pytest.raises(margins.MarginError, match="other benches"):
        margins.rerun_facts("pfd", case / "rerun", rows)


def test_rerun_in_the_other_view_fails_the_document(case, tmp_path):
    write_rerun(case / "rerun", ["pfd_charge_gain,tt,60,uA,schematic"], view="0.3")
    status = margins.main(arguments(case, tmp_path / "margins.rst") + ["--rerun", "pfd=rerun"])
    assert status == 1 and not (tmp_path / "margins.rst").exists()


def test_rerun_is_named_in_the_document(case, tmp_path):
    write_rerun(case / "rerun", [f"pfd_charge_gain,{corner},60,uA,schematic" for corner in ("tt", "ss", "ff")])
    assert margins.main(arguments(case, tmp_path / "margins.rst") + ["--rerun", "pfd=rerun"]) == 0
    text = (tmp_path / "margins.rst").read_text()
    assert "the pfd bench run again alone" in text


@pytest.mark.parametrize("entry", ["pfd", "=rerun", "pfd="])
def test_rerun_option_must_name_bench_and_folder(case, tmp_path, entry):
    assert margins.main(arguments(case, tmp_path / "margins.rst") + ["--rerun", entry]) == 1


def test_a_row_that_signoff_could_not_measure_stands_with_its_words():
    row = Row("power", "loop.power_mw", maximum=20, unit="mW", corners=("tt",))
    lines, absent = margins.margin_lines(["tt", "ss", "ff"], [row], {("power", "tt"): 3.0}, {}, {},
                                         {"schematic": {"power": "1 of 1 runs gave no value: loop exited with 1"}})
    assert absent == [("power", "schematic", "tt",
                       "not measured in the schematic run: 1 of 1 runs gave no value: loop exited with 1")]
    with pytest.raises(margins.MarginError):
        margins.margin_lines(["tt", "ss", "ff"], [row], {("power", "tt"): 3.0}, {}, {}, {})


def test_rows_of_a_bench_that_stopped_share_its_words():
    rows = [Row("spur", "loop.spur_dbc", maximum=-35, unit="dBc"), Row("phase", "loop.static_phase_ps", maximum=30),
            Row("gain", "pfd.charge_gain_ua", minimum=50)]
    texts = {"spur": "3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: IndexError",
             "gain": "71 uA (at least 50)"}
    found = margins.unmeasured_rows(texts, rows)
    assert set(found) == {"spur", "phase"} and found["phase"] == texts["spur"]
