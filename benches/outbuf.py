"""Duty cycle, swing and power of the output buffer from a ring-like input at 4 GHz."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import measure, spice, usage  # noqa: E402

KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
FREQUENCY = 4e9
SWING = 0.45
SWING_RANGE = (0.35, 0.55)  # vr over the corners, with room
CYCLES = 24
WINDOW = 16  # whole cycles measured at the end of the run


def duty_error_pct(duties):
    """Worst deviation of a set of duty cycles from one half, in percent."""
    if duties is None:
        raise ValueError("duties is missing")
    values = [measure._scalar("duty", duty) for duty in duties]
    if not values:
        raise ValueError("duties is empty")
    for value in values:
        if not 0 < value < 1:
            raise ValueError(f"duty {value} is not a fraction of a period")
    return 100 * abs(measure.worst([value - 0.5 for value in values]))


def swing(values):
    """Peak-to-peak excursion of one waveform."""
    array = measure._array("values", values, minimum=2)
    return float(array.max() - array.min())


def run(corner, folder, swing_volts):
    """Duty cycles, output swing and rail current at one input swing."""
    folder.mkdir(parents=True, exist_ok=True)
    params = {"freq": f"{FREQUENCY:g}", "swing": swing_volts, "cycles": CYCLES, "window": WINDOW}
    deck = (ROOT / "benches" / "outbuf.sp").read_text()
    text = spice.compose(deck, corner, ["outbuf"], ROOT, folder, params, KIT_CELLS)
    log = spice.run(text, folder)
    current = -spice.measures(log, ["isupply"])["isupply"]

    waves = spice.read_wrdata(folder / "waves", ["clkp", "clkn", "clk_div", "inp", "inn"])
    kept = waves["time"] >= (CYCLES - WINDOW) / FREQUENCY
    time_points = waves["time"][kept]
    level = 0.5 * corner["vdd"]
    frequency = measure.frequency(time_points, waves["clkp"][kept], level)
    if abs(frequency / FREQUENCY - 1) > 0.01:
        raise SystemExit(f"clkp runs at {frequency / 1e9:.4f} GHz, not at the input's {FREQUENCY / 1e9:g} GHz")
    duties = {name: measure.duty_cycle(time_points, waves[name][kept], level) for name in ("clkp", "clkn", "clk_div")}
    swings = [swing(waves[name][kept]) for name in ("clkp", "clkn")]
    return duties, min(swings), current


def main():
    corner = spice.corner_from_env()
    folder = Path(corner["dir"] or ROOT / "build" / "outbuf" / corner["name"])

    # NOMINAL SWING
    duties, swing_volts, current = run(corner, folder / "nominal", SWING)
    figures = {
        "duty_error_pct": duty_error_pct([duties["clkp"], duties["clkn"]]),
        "duty_p_pct": 100 * duties["clkp"],
        "duty_n_pct": 100 * duties["clkn"],
        "duty_div_pct": 100 * duties["clk_div"],
        "swing_v": swing_volts,
        "swing_pct": 100 * swing_volts / corner["vdd"],
        "power_mw": current * corner["vdd"] * 1e3,
    }

    # RING SWING RANGE
    errors = []
    for swing_volts in SWING_RANGE:
        duties, _, _ = run(corner, folder / f"swing_{swing_volts:.2f}", swing_volts)
        errors.append(duty_error_pct([duties["clkp"], duties["clkn"]]))
    figures["duty_error_range_pct"] = max(errors)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    code = main()
    usage.report()
    sys.exit(code)
