"""Phase noise by source from the noise bench's phase_noise.csv, drawn into doc/phase_noise.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"reference": "reference, stated -150 dBc/Hz, not simulated"}


def read_spectra(path):
    """Title line, source names and the table of a phase_noise.csv; a short or garbled file fails."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no title line and table")
    names = lines[1].split(",")
    if names[0] != "offset_hz" or "total" not in names:
        raise ValueError(f"{path}: the header names no offsets or total")
    table = np.array([[float(word) for word in line.split(",")] for line in lines[2:]])
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the table is garbled")
    return lines[0][2:], names[1:], table


def draw(csv, output, run):
    title, names, table = read_spectra(csv)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for index, name in enumerate(names, start=1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(table[:, 0], table[:, index], label=LABELS.get(name, name), **style)
    axes.set_xlim(1e4, 1e8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate ({run})\n{title.replace(', single', chr(10) + 'single')}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="phase_noise.csv of a noise bench run")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()
    draw(arguments.csv, arguments.out, arguments.run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
