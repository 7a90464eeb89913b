"""Tuning curves of every band at the three corners, from the osc bench's printed figures."""

import re
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pesclk import spice  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 32
FIGURE = re.compile(r"^f_(low|mid|high)_b(\d\d)_ghz\s*=\s*([-+0-9.eE]+)\s*$")
MARKS = ("low", "mid", "high")


def read_bands(log_text):
    """{band: (f_low, f_mid, f_high)} in GHz from one osc run's output; every band must be there."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[(int(match.group(2)), match.group(1))] = float(match.group(3))
    bands = {}
    for band in range(BANDS):
        missing = [mark for mark in MARKS if (band, mark) not in values]
        if missing:
            raise ValueError(f"band {band}: no figure for {', '.join(missing)}")
        bands[band] = tuple(values[(band, mark)] for mark in MARKS)
    return bands


def main(run_folder, output):
    corners = [name for name in ("ss", "tt", "ff") if (Path(run_folder) / name / "command.log").exists()]
    if not corners:
        raise SystemExit(f"{run_folder}: no osc run found")
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2), sharey=True)
    axes = [axes] if len(corners) == 1 else list(axes)
    views = set()
    for axis, corner in zip(axes, corners):
        text = (Path(run_folder) / corner / "command.log").read_text()
        views.add(spice.printed_view(text))
        bands = read_bands(text)
        for band, levels in bands.items():
            axis.plot([0, 1, 2], levels, color="tab:blue" if band % 2 else "tab:orange", linewidth=0.8)
        axis.axhspan(3.3, 4.7, color="0.9", zorder=0)
        axis.set_xticks([0, 1, 2], ["low mark", "vmid", "high mark"], fontsize=7)
        axis.set_title(f"{corner}", fontsize=9)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    if len(views) != 1:
        raise SystemExit(f"{run_folder}: the corners ran in different views")
    view = spice.VIEW_TITLE[views.pop()]
    figure.suptitle(f"Ring bands, osc bench, {view} (shaded: 3.3 to 4.7 GHz)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py OSC_RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
