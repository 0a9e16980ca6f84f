"""Run-time copies of kit standard cells for bench drivers.

The kit's cell netlists name their transistors M..., but the BSIM-CMG models load through OSDI, which ngspice
only binds to N elements. The copy renames each transistor and keeps only the cells a bench asks for.
"""

import re
import sys
from pathlib import Path

from hubrotor.spice import KIT_CELLS


def _blocks(text):
    """Every .subckt in the kit netlist by name, with its lines."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    blocks, name, lines = {}, None, []
    for line in joined:
        head = line.split()
        if head and head[0].lower() == ".subckt":
            name, lines = head[1], [line]
        elif name is not None:
            lines.append(line)
            if head and head[0].lower() == ".ends":
                blocks[name] = lines
                name = None
    return blocks


def extract(names, source=KIT_CELLS):
    """SPICE text of the named kit cells and the parasitic subcircuits they call, transistors as N elements."""
    source = Path(source)
    if not source.is_file():
        raise FileNotFoundError(f"kit cell netlist {source} is missing")
    blocks = _blocks(source.read_text())
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise KeyError(f"{name} is not a cell of {source.name}")
        order.append(name)
        for line in blocks[name]:
            head = line.split()
            if head and head[0][0] in "xX":
                wanted.append(head[-1])
    out = []
    for name in reversed(order):
        for line in blocks[name]:
            if re.match(r"^[mM]\w*\s", line):
                line = "N" + line
                line = re.sub(r"\s\$[XY]=\S+", "", line)
                line = re.sub(r"\s[wW]=\S+", "", line)
            out.append(line)
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.stdout.write(extract(sys.argv[1:]))
