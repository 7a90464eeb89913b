"""Each block's shortest bench at the crossings of the specification's ranges, run outside CI."""

import argparse
import csv
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CASES = {  # name: process corner, settings over it
    "slow_cold": ("ss", {"temp": -20}),
    "fast_hot_low": ("ff", {"vdd": 0.665, "temp": 110}),
    "ss_passives_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_passives_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}
BENCHES = ["osc", "push", "pump", "pfd", "divider", "outbuf"]
JOBS = 4  # each bench runs two ngspice workers
CORES = 2  # signoff's share of one bench


def load_margins():
    spec = importlib.util.spec_from_file_location("margins", Path(__file__).resolve().parent / "margins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


margins = load_margins()


def command(config, case, bench, out):
    corner, settings = CASES[case]
    words = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", str(CORES)]
    for name, value in settings.items():
        words += ["--at", f"{name}={value:g}"]
    return words + ["--out", str(out)]


def place_matches(where, case):
    """True when values.csv's place (ss temp=-20.0) is the case's corner and settings."""
    corner, settings = CASES[case]
    words = where.split()
    if not words or words[0] != corner:
        return False
    found = {}
    for word in words[1:]:
        name, sign, text = word.partition("=")
        if not sign:
            return False
        try:
            found[name] = float(text)
        except ValueError:
            return False
    return found.keys() == settings.keys() and all(abs(found[name] - value) <= 1e-9 * max(1.0, abs(value))
                                                   for name, value in settings.items())


def fault_of(log_text, bench):
    """signoff's words for a run of the bench that failed, or None when every run gave figures."""
    for line in log_text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+.*?): (.*)$", line)
        if not match:
            continue
        text = match.group(2)
        if not re.fullmatch(r"[\w.]+=\S+(, [\w.]+=\S+)*( and \d+ more)?", text):
            return text
    return None


# ONE BENCH AT ONE CASE

def run(config, out_root, case, bench):
    folder = Path(out_root) / case / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    words = command(config, case, bench, folder / "sim")
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        log.write("$ " + " ".join(words) + "\n")
        log.flush()
        try:
            process = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            log.write(f"could not start signoff: {error}\n")
            exit_code, cpu = None, 0.0
        else:
            _, wait_status, usage = os.wait4(process.pid, 0)
            process.returncode = exit_code = os.waitstatus_to_exitcode(wait_status)
            cpu = usage.ru_utime + usage.ru_stime
    outcome = {"case": case, "bench": bench, "command": words, "exit": exit_code,
               "cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1)}
    (folder / "outcome.json").write_text(json.dumps(outcome, indent=1) + "\n")
    print(f"crossings: {case} {bench} exit {exit_code}, {outcome['cpu_s']} s CPU, {outcome['wall_s']} s wall",
          flush=True)
    return outcome


# SUMMARY

def bench_lines(rows, out_root, case, bench):
    """Summary lines of one bench at one case, read from its folder."""
    folder = Path(out_root) / case / bench
    corner = CASES[case][0]
    own = [row for row in rows if row.bench == bench]
    if not own:
        raise margins.MarginError(f"no row reads a figure of bench {bench}")
    if not (folder / "outcome.json").is_file():
        return [[case, bench, row.name, "", row.unit, margins.limit_text(row), "not run", ""] for row in own]

    outcome = json.loads((folder / "outcome.json").read_text())
    log = (folder / "sim.log").read_text(errors="replace") if (folder / "sim.log").is_file() else ""
    crash = None
    values = {}
    table = folder / "sim" / "spec" / "values.csv"
    if table.is_file():
        values = margins.read_values(table, rows)
    else:
        crash = "signoff wrote no values.csv"
    if outcome["exit"] is None:
        crash = "signoff could not be started"
    elif fault := fault_of(log, bench):
        crash = fault
    elif outcome["exit"] != 0 and not values:
        lines = [line for line in log.splitlines() if line.strip()]
        crash = f"signoff sim exited {outcome['exit']}" + (f": {lines[-1]}" if lines else "")
    if stray := [where for _, where in values if not place_matches(where, case)]:
        raise margins.MarginError(f"{folder}: figures at {stray[0]!r}, which is not case {case}")

    lines = []
    for row in own:
        value = next((value for (name, _), value in values.items() if name == row.name), None)
        fields = [case, bench, row.name, "", row.unit, margins.limit_text(row)]
        if value is None:
            absence = ["crashed", crash] if crash else ["no value", "the bench printed no figure for it"]
            lines.append(fields + absence)
            continue
        fields[3] = f"{value:.6g}"
        word = margins.status(row, value)
        if not row.applies(corner):
            word = "typical only"
        lines.append(fields + [word, ""])
    return lines


def write_summary(config, out_root, root=ROOT):
    _, rows = margins.read_config(config, root)
    lines = [line for case in CASES for bench in BENCHES for line in bench_lines(rows, out_root, case, bench)]
    path = Path(out_root) / "summary.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(margins.SUMMARY_HEADER)
        table.writerows(lines)
    return path, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--only", action="append", choices=list(CASES), help="this case only (repeatable)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="this bench only (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--config", default="signoff/pesclk.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--summary-only", action="store_true", help="rebuild summary.csv from the folders")
    args = parser.parse_args(argv)
    out_root = ROOT / args.out
    if not args.summary_only:
        if not shutil.which("signoff"):
            print("crossings: signoff is not on the path", file=sys.stderr)
            return 1
        chosen = [(case, bench) for case in (args.only or CASES) for bench in (args.bench or BENCHES)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda pair: run(args.config, out_root, *pair), chosen))
    try:
        path, lines = write_summary(args.config, out_root)
    except margins.MarginError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    failed = [line for line in lines if line[6] in margins.FAILED]
    for line in failed:
        print(f"crossings: {line[0]} {line[1]} {line[2]}: {line[6]} {line[3]} {line[4]} {line[7]}".rstrip())
    print(f"crossings: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, "
          f"{len(failed)} failures, {sum(line[6] == 'not run' for line in lines)} rows not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
