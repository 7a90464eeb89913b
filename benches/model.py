"""Loop figures of the real-number model, with its blocks fitted at the corner from ngspice runs."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import spice, usage  # noqa: E402
from pesclk.modelfiles import load  # noqa: E402

REQUIRED = ("bw_mhz", "peaking_db", "cold_start_us", "ramp_margin_mv", "ramp_lol")


def log(text):
    print(text, file=sys.stderr)


def fit_figures(fit, params):
    band, vlock, kvco = fit.lock_point(params, ndiv=16)
    code = fit.icp_code(params, ndiv=16)
    trim = params["trim_codes"].index(fit.MID_CODE)
    return {
        "fit_lock_band": band,
        "fit_lock_vctrl_v": vlock,
        "fit_kvco_ghz_v": kvco / 1e9,
        "fit_icp_code": code,
        "fit_ring_vddo_v": params["ring_vddo"][0],
        "fit_i_core_ua": params["i_core"][0] * 1e6,
        "fit_i_inject_ma": params["i_inject"][0] * 1e3,
        "fit_pfd_reset_ps": params["pfd_reset"][0] * 1e12,
        "fit_div_fmax_ghz": params["div_fmax"][0] / 1e9,
        "fit_push_fall_trim16_ghz_v": params["push_fall"][trim] / 1e9,
        "fit_push_rise_trim16_ghz_v": params["push_rise"][trim] / 1e9,
    }


def main():
    corner = spice.corner_from_env()
    print(f"wire_rr_ff = {corner['cwire_rr'] * 1e15:.3g}")
    folder = Path(corner["dir"] or ROOT / "build" / "model" / corner["name"]).resolve()
    fit = load("fit")
    log(f"model bench at corner {corner['name']}: figures named fit_* come from the schematic runs of the "
        f"blocks at this corner, every other figure from the real-number model fitted to them")

    checks = {}
    run = load("run")
    try:
        params_path, params, binary = run.fitted(corner, folder, log, checks)
    except run.ModelError as error:
        log(f"model: {error}")
        return 1
    for name, value in {**checks, **fit_figures(fit, params)}.items():
        print(f"{name} = {value:.6g}")

    try:
        figures = run.figures(params_path, folder / "run", binary=binary)
    except run.ModelError as error:
        log(f"model: {error}")
        return 1
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        log(f"model: the model run gave no {', '.join(missing)}")
        return 1
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            log(f"model: {name} is {value}")
            return 1
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    usage.report()
    sys.exit(code)
