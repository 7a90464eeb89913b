import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "logic_reset.py"

spec = importlib.util.spec_from_file_location("bench_logic_reset", BENCH)
logic_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_reset)


# FIGURE LINE

@pytest.mark.parametrize(
    "text, count",
    [
        ("reset_unknown = 0\n", 0),
        ("unknown output bit 3 (fb static)\nreset_unknown = 2\n$finish called\n", 2),
        ("VCD info\nreset_unknown = 17", 17),
    ],
)
def test_parse_unknown(text, count):
    assert logic_reset.parse_unknown(text) == count


@pytest.mark.parametrize(
    "text",
    [
        "",
        None,
        "$finish called\n",
        "reset_unknown = 0\nreset_unknown = 0\n",
        "reset_unknown = \n",
        "reset_unknown = x\n",
        "reset_unknown = -1\n",
        "reset_unknown = 1.5\n",
        "reset_unknown = 3 bits\n",
        "reset_unknown: 0\n",
    ],
)
def test_parse_unknown_refuses(text):
    with pytest.raises(ValueError):
        logic_reset.parse_unknown(text)


# TOTAL OVER RUNS

@pytest.mark.parametrize("counts", [[0, 3], [3, 0]])
def test_total_unknown_either_order(counts):
    assert logic_reset.total_unknown(counts) == 3


@pytest.mark.parametrize("counts", [[], [0, None], [0, -1], [True, 0], [0, 1.0]])
def test_total_unknown_refuses(counts):
    with pytest.raises(ValueError):
        logic_reset.total_unknown(counts)


# FAILED RUN

def test_checked_raises_on_failure(tmp_path):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.checked(["false"], tmp_path, "false.log")
