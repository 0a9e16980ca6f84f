"""Kit standard cells rewritten for ngspice with the BSIM-CMG OSDI model."""

import re
from pathlib import Path

from hubrotor.spice import KIT_CELLS, SimulationError

# The kit netlist uses M elements with W= and $-annotations. The OSDI model only binds to N elements and
# rejects W, so each device line is renamed and stripped, and every annotation is dropped.


def _blocks(lines):
    blocks, name, body = {}, None, []
    for line in lines:
        if line.lower().startswith(".subckt"):
            name, body = line.split()[1], [line]
        elif line.lower().startswith(".ends") and name:
            body.append(".ends")
            blocks[name] = body
            name = None
        elif name:
            if line.startswith("+") and body:
                body[-1] += " " + line[1:].strip()
            else:
                body.append(line)
    return blocks


# The extraction holds resistors down to 10 micro-ohm, which stall Newton in long transients. Each is raised
# to 1 ohm, far below the channel resistance it is in series with.
SMALLEST_RESISTOR = 1.0


def _clean(line):
    tokens = [token for token in line.split() if not token.startswith("$")]
    if tokens and tokens[0][0] in "Mm":
        tokens[0] = "N" + tokens[0][1:]
        tokens = [token for token in tokens if not token.upper().startswith("W=")]
    if len(tokens) >= 4 and tokens[0][0] in "Rr" and float(tokens[3]) < SMALLEST_RESISTOR:
        tokens[3] = f"{SMALLEST_RESISTOR:g}"
    return " ".join(tokens)


def kit_subckts(names, netlist=KIT_CELLS):
    """The named kit cells and the parasitic subcircuits they call, as ngspice text."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist} is missing")
    lines = [line.rstrip("\n") for line in netlist.read_text().splitlines()]
    lines = [line for line in lines if line.strip() and not line.startswith("*")]
    blocks = _blocks(lines)

    wanted, done = list(names), []
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        if name not in blocks:
            raise SimulationError(f"{name} is not a cell of {netlist.name}")
        done.append(name)
        for line in blocks[name][1:]:
            if line[0] in "Xx":
                wanted.append(_clean(line).split()[-1])

    text = []
    for name in reversed(done):
        text += [_clean(line) for line in blocks[name]]
    return "\n".join(text) + "\n"


def write_kit_cells(folder, names, filename="kit.spice"):
    path = Path(folder) / filename
    path.write_text(kit_subckts(names))
    return path
