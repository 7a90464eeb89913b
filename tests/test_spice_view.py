import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pesclk import spice  # noqa: E402


def test_wire_load_reads_femtofarad_and_farad():
    assert spice.wire_rr_farad("0.3f") == pytest.approx(0.3e-15)
    assert spice.wire_rr_farad("3e-16") == pytest.approx(0.3e-15)
    assert spice.wire_rr_farad("0.15F") == pytest.approx(0.15e-15)


@pytest.mark.parametrize("text", ["", "0.3p", "fast", "0.3 fF extra", "30f", "0"])
def test_wire_load_refuses_garbled_or_implausible(text):
    with pytest.raises(spice.SimulationError):
        spice.wire_rr_farad(text)


def test_view_names_both_loads_and_nothing_else():
    assert spice.view_name(0.3e-15) == "doubled"
    assert spice.view_name(0.15e-15) == "schematic"
    with pytest.raises(spice.SimulationError):
        spice.view_name(0.45e-15)


def test_compose_puts_the_wire_load_after_the_deck(tmp_path):
    corner = {"process": "tt", "temp": 25, "vdd": 0.7, "rscale": 1.0, "cscale": 1.0,
              "header": None, "netlist": None, "cwire_rr": 0.15e-15}
    text = spice.compose("title\n.param cwire_rr=0.3f\n.end\n", corner, [], tmp_path, tmp_path)
    lines = text.splitlines()
    assert lines.index(".param cwire_rr=1.5e-16") > lines.index(".param cwire_rr=0.3f")


def test_environment_sets_the_view(monkeypatch):
    monkeypatch.delenv("PESCLK_CWIRE_RR", raising=False)
    assert spice.view_name(spice.corner_from_env()["cwire_rr"]) == "doubled"
    monkeypatch.setenv("PESCLK_CWIRE_RR", "0.15f")
    assert spice.view_name(spice.corner_from_env()["cwire_rr"]) == "schematic"


def test_printed_view_needs_one_line():
    assert spice.printed_view("fmin_ghz = 1.8\nwire_rr_ff = 0.3\n") == "doubled"
    assert spice.printed_view("wire_rr_ff = 0.15") == "schematic"
    with pytest.raises(spice.SimulationError):
        spice.printed_view("fmin_ghz = 1.8")
    with pytest.raises(spice.SimulationError):
        spice.printed_view("wire_rr_ff = 0.3\nwire_rr_ff = 0.15")


def test_deck_view_takes_the_last_parameter():
    deck = "title\n.param cwire=0.15f cwire_rr=0.15f\n.param cwire_rr=0.15f\n.param cwire_rr=3e-16\n.end\n"
    assert spice.deck_view(deck) == "doubled"
    with pytest.raises(spice.SimulationError):
        spice.deck_view("title\n.end\n")


# RUN COUNTS

TRANSIENT = "Transient iterations = 120592\nAccepted timepoints = 31186\nRejected timepoints = 0\n"


def test_transient_counts_are_read_from_the_rusage_lines():
    assert spice.run_counts("No. of Data Rows : 31186\n" + TRANSIENT) == {
        "iterations": 120592, "points": 31186, "rejected": 0}


def test_a_transient_without_points_or_with_garbled_counts_fails():
    for text in (TRANSIENT.replace("31186", "0"), TRANSIENT.replace("120592", "30000"),
                 TRANSIENT + "Accepted timepoints = 5\n", TRANSIENT.replace("Transient", "Total"), ""):
        with pytest.raises(spice.SimulationError):
            spice.run_counts(text)


def test_an_unknown_count_kind_is_refused():
    with pytest.raises(ValueError):
        spice.run_counts(TRANSIENT, "iterations")
