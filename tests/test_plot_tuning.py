import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from plot_tuning import BANDS, read_bands  # noqa: E402


def osc_output(skip=None):
    lines = ["fmin_ghz = 1.8"]
    for band in range(BANDS):
        for index, mark in enumerate(("low", "mid", "high")):
            if (band, mark) != skip:
                lines.append(f"f_{mark}_b{band:02d}_ghz = {2.0 + 0.1 * band + 0.5 * index:.4f}")
    return "\n".join(lines)


def test_every_band_read_in_order():
    bands = read_bands(osc_output())
    assert len(bands) == BANDS
    assert bands[0] == pytest.approx((2.0, 2.5, 3.0))
    assert bands[31] == pytest.approx((5.1, 5.6, 6.1))


def test_missing_mark_raises():
    with pytest.raises(ValueError, match="band 7"):
        read_bands(osc_output(skip=(7, "high")))


def test_garbled_output_raises():
    with pytest.raises(ValueError):
        read_bands("f_mid_b00_ghz = nonsense\nsegmentation fault")
