import resource
import subprocess
import sys
import time
from types import SimpleNamespace

import pytest

from pesclk import usage


def usage_of(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_cpu_adds_own_and_children():
    assert usage.cpu_seconds(usage_of(1.5, 0.5), usage_of(10.0, 2.0)) == pytest.approx(14.0)


def test_cpu_refuses_a_garbled_usage():
    with pytest.raises(ValueError):
        usage.cpu_seconds(usage_of(float("nan"), 0.0), usage_of(0.0, 0.0))


def test_cpu_counts_a_child_once_waited():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert usage.cpu_seconds(usage_of(0, 0), after) > usage.cpu_seconds(usage_of(0, 0), before)


def test_figure_lines_name_cpu_and_wall():
    lines = usage.figure_lines(time.monotonic() - 2.0)
    names = [line.split(" = ")[0] for line in lines]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert names == ["cpu_s", "wall_s"]
    assert values[1] == pytest.approx(2.0, abs=0.5)


def test_figure_lines_refuse_a_start_in_the_future():
    with pytest.raises(ValueError):
        usage.figure_lines(time.monotonic() + 100.0)


def test_children_seconds_grow_with_a_waited_child():
    before = usage.children_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert usage.children_seconds() > before
