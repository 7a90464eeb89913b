"""Run-time copies of ASAP7 standard cells for ngspice, with their extracted parasitics.

The kit's netlists name transistors M..., which ngspice reads as its built-in MOSFETs.
The BSIM-CMG OSDI models need instance names that start with N, so each device line
is renamed in the copy, and W is dropped because the fin count sets the width. Nothing of the kit is kept in the repository.
"""

import os
import re
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def _blocks(text):
    blocks = {}
    name, lines = None, []
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            name, lines = match.group(1), [line]
            continue
        if name is None:
            continue
        lines.append(line)
        if line.lower().startswith(".ends"):
            blocks[name] = lines
            name = None
    return blocks


def cell_text(cells, netlist=KIT_NETLIST):
    """Subcircuits of the named cells and the parasitic subcircuits they call."""
    blocks = _blocks(Path(netlist).read_text())
    wanted, out = list(cells), []
    for cell in wanted:
        if cell not in blocks:
            raise KeyError(f"{cell} is not in {netlist}")
        parasitics = [name for name in blocks if name.startswith(f"PM_{cell}%")]
        for name in parasitics + [cell]:
            for line in blocks[name]:
                if line.startswith("M"):
                    line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                line = line.split("$")[0].rstrip()
                if line != "+":
                    out.append(line)
            out.append("")
    return "\n".join(out) + "\n"


def write(folder, cells=("BUFx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")):
    path = Path(folder) / "kitcells.sp"
    path.write_text(cell_text(cells))
    return path
