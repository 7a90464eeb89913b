"""Draw the lock transient of a loop run: control voltage and phase error against time."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice  # noqa: E402

FREF = 250e6
SETTLE_VECTORS = ["ref", "fb", "vctrl", "nz", "phase", "supply"]
WHOLE_VECTORS = ["ref", "fb", "vctrl", "clk_div", "up", "dn", "supply", "nz"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the loop bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    settle = spice.read_wrdata(args.folder / "settle" / "loop_behavioural.dat", SETTLE_VECTORS)
    whole = spice.read_wrdata(args.folder / "whole" / "loop_transistor.dat", WHOLE_VECTORS)
    level = args.vdd / 2
    view = spice.VIEW_TITLE[spice.deck_view((args.folder / "whole" / "whole.sp").read_text())]

    # the behavioural phase is the fb lead in reference cycles
    settle_time = settle["time"]
    settle_error = -settle["phase"] / FREF

    # the whole loop is placed after the settling run, from its first reference edge
    ref = measure.crossings(whole["time"], whole["ref"], level, "rise")
    fb = measure.crossings(whole["time"], whole["fb"], level, "rise")
    ref = ref[1:]
    fb = fb[fb > ref[0] - 0.5 / FREF]
    offsets = measure.edge_offsets(ref, fb, 1 / FREF)
    shift = settle_time[-1] - ref[0]
    inside = whole["time"] >= ref[0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(settle_time * 1e9, settle["vctrl"], lw=0.6, label="behavioural oscillator")
    top.plot((whole["time"][inside] + shift) * 1e9, whole["vctrl"][inside], lw=0.6, label="transistors")
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=7, loc="best")
    bottom.plot(settle_time * 1e9, settle_error * 1e12, lw=0.8)
    bottom.plot((ref + shift) * 1e9, offsets * 1e12, ".", ms=3)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    top.set_title(f"loop bench at {args.folder.name}, two-run form, {view}", fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
