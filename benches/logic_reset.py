"""Reset test of the controller RTL in Icarus, with the divider output toggling and static."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
TOP = "logic_reset_tb"
RUNS = {"fb toggling": [], "fb static": ["+fb_static"]}

FIGURE = re.compile(r"^reset_unknown = (.*)$", re.MULTILINE)
COUNT = re.compile(r"\d+")


class ResetTestError(RuntimeError):
    pass


def parse_unknown(text):
    """Unknown output bits from the testbench's one figure line."""
    if not isinstance(text, str):
        raise ValueError("testbench output is missing")
    values = FIGURE.findall(text)
    if len(values) != 1:
        raise ValueError(f"expected one reset_unknown line, found {len(values)}")
    value = values[0].strip()
    if not COUNT.fullmatch(value):
        raise ValueError(f"reset_unknown is not a count: {value!r}")
    return int(value)


def total_unknown(counts):
    """Unknown bits over every run; a missing run is an error."""
    counts = list(counts)
    if not counts:
        raise ValueError("no runs")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"bad count {count!r}")
    return sum(counts)


def checked(command, folder, log_name):
    """Run a command in the folder and return its output; raise on a non-zero exit."""
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    (folder / log_name).write_text(output)
    if proc.returncode != 0:
        raise ResetTestError(f"{' '.join(command)}: exit code {proc.returncode}\n{output}")
    return output


def compile_bench(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError("no RTL under rtl/")
    image = folder / "logic_reset.vvp"
    image.unlink(missing_ok=True)
    checked(["iverilog", "-g2012", "-o", str(image), "-s", TOP, *map(str, sources), str(TESTBENCH)],
            folder, "compile.log")
    if not image.is_file():
        raise ResetTestError("iverilog wrote no image")
    return image


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder)

    counts = []
    for name, plusargs in RUNS.items():
        output = checked(["vvp", "-n", str(image), *plusargs], folder,
                         name.replace(" ", "_") + ".log")
        count = parse_unknown(output)
        print(f"{name}: {count} output bits unknown (RTL in Icarus)")
        counts.append(count)

    print(f"reset_unknown = {total_unknown(counts)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetTestError, ValueError, OSError) as error:
        print(f"logic_reset failed: {error}", file=sys.stderr)
        sys.exit(1)
