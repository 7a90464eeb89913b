"""Flow bench: the controller through the kit's stock OpenROAD flow, then timed at slow and fast."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import flow  # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
TIMING_CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
POWER_LIBRARIES = "TC_NLDM_LIB_FILES"
DERATE_PCT = 5
ACTIVITY = 0.1               # toggles a clock cycle on every data input
RUN_FOLDERS = ("results", "logs", "reports", "objects", "sta")


def log(text):
    print(text, file=sys.stderr)


def environment(extra=None):
    return dict(os.environ, TMPDIR="/tmp", PESCLK_ROOT=str(ROOT), **(extra or {}))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def checked(command, folder, name, extra=None):
    """A tool run with its output in folder/name; a failure names the log's last lines."""
    with open(folder / name, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment(extra))
    if result.returncode != 0:
        tail = (folder / name).read_text().splitlines()[-15:]
        raise flow.FlowError(f"{Path(command[0]).name} exited {result.returncode} "
                             f"(see {folder / name}):\n" + "\n".join(tail))


def library_files(folder, variable):
    """The platform's Liberty list of one corner, as the flow's own makefiles expand it."""
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"print-{variable}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment())
    prefix = f"{variable}:"
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise flow.FlowError(f"cannot expand {variable}: {result.stderr.strip()}")
    files = lines[0][len(prefix):].split()
    missing = [name for name in files if not Path(name).is_file()]
    if not files or missing:
        raise flow.FlowError(f"{variable} names no file or a missing one: {missing}")
    return files


def analyse(folder, corner, libraries, mode):
    results = flow.results(folder)
    variables = {
        "FLOW_CORNER": corner,
        "FLOW_MODE": mode,
        "FLOW_LIBS": " ".join(libraries),
        "FLOW_DB": str(results / "6_final.odb"),
        "FLOW_SDC": str(results / "6_final.sdc"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_REPORTS": str(flow.analysis(folder)),
        "FLOW_DERATE_PCT": str(DERATE_PCT),
        "FLOW_ACTIVITY": str(ACTIVITY),
    }
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise flow.FlowError(f"the flow left no {name}")
    checked(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], folder, f"sta_{corner}.log", variables)


def main():
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise flow.FlowError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise flow.FlowError("FLOW_HOME is not set")
    argument = sys.argv[1] if len(sys.argv) > 1 else None
    folder = Path(argument or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in RUN_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    flow.analysis(folder).mkdir()

    # STOCK FLOW
    started, cpu = time.monotonic(), cpu_seconds()
    checked(["bash", str(RUN_SCRIPT), str(folder)], folder, "flow.log")
    log(f"flow: {time.monotonic() - started:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU "
        f"(synthesis to routed GDS, NUM_CORES of flow/config.mk)")

    # OWN TIMING, ONE CORNER A SESSION
    started, cpu = time.monotonic(), cpu_seconds()
    for corner, variable in TIMING_CORNERS.items():
        analyse(folder, corner, library_files(folder, variable), "timing")
    analyse(folder, "typical", library_files(folder, POWER_LIBRARIES), "power")
    log(f"timing and power: {time.monotonic() - started:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU")

    # VIOLATIONS
    sta = flow.analysis(folder)
    parts = {"routing DRC": flow.route_violations(
        flow.read(flow.logs(folder) / "5_2_route.log"),
        flow.read(flow.reports(folder) / "5_route_drc.rpt", allow_empty=True))}
    parts["antenna nets"] = flow.antenna(flow.read(sta / "antenna.rpt"))
    for corner in TIMING_CORNERS:
        for name, value in flow.electrical(flow.read(sta / f"{corner}_checks.rpt")).items():
            parts[f"{name.replace('_violations', '').replace('_', ' ')} at {corner}"] = value
    for name, value in parts.items():
        log(f"violations, {name}: {value} (routed layout)")

    # SLACK AND DERATE
    setup, hold, derates = {}, {}, {}
    for corner in TIMING_CORNERS:
        setup[corner], hold[corner] = flow.slacks_ns(flow.read(sta / f"{corner}_slack.rpt"))
        derates[corner] = flow.derate_pct(flow.read(sta / f"{corner}_applied.sdc"))
        log(f"{corner} corner: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns, "
            f"derate {derates[corner]:g}% (routed layout, extracted parasitics)")

    # AREA AND POWER
    sizes = flow.area(flow.read(sta / "area.rpt"))
    log(f"routed die {sizes['die_area_um2']:.1f} um2, core {sizes['core_area_um2']:.1f} um2, "
        f"{sizes['standard_cells']:.0f} standard cells without fill and taps")
    power = flow.power_mw(flow.read(sta / "typical_power.rpt"))
    log(f"power at tt: {power:.4f} mW from report_power on the routed layout, TT Liberty, "
        f"clk and fb at 250 MHz, every data input set to {ACTIVITY} toggles a clock cycle "
        f"and the registers' activity propagated from there")

    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {flow.worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {flow.worst(hold.values()):.4f}")
    print(f"derate_pct = {min(derates.values()):g}")
    print(f"logic_power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (flow.FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
