"""CPU and wall time of a bench, its child processes included."""

import resource
import time

STARTED = time.monotonic()


def cpu_seconds(own=None, children=None):
    """User and system time of this process and of the children it has waited for."""
    own = own or resource.getrusage(resource.RUSAGE_SELF)
    children = children or resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    if not total >= 0:
        raise ValueError(f"CPU time {total} is not a time")
    return total


def children_seconds():
    """User and system time of the children waited for so far, to time one stage of a bench."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def figure_lines(started=STARTED):
    """The bench's printed cost: CPU seconds with children, and wall seconds since it started.

    Every child must have been waited for, since a child still running counts nothing.
    """
    wall = time.monotonic() - started
    if not wall >= 0:
        raise ValueError(f"wall time {wall} is negative")
    return [f"cpu_s = {cpu_seconds():.1f}", f"wall_s = {wall:.1f}"]


def report():
    """Prints the bench's cost after its figures."""
    for line in figure_lines():
        print(line)
