"""Threshold offsets for a netlist copy, and the phase spacing, duty and seed statistics of the mismatch bench."""

import re

import numpy as np

from hubrotor.measure import MeasureError, crossings

CELLS = ("dco", "phase_mux", "outbuf", "moncount")
SIGMA = 10e-3                   # V, threshold offset of every transistor
PARAMETER = "delvtrand"         # BSIM-CMG instance parameter, a positive value lowers |Vth| by as much
TRANSISTOR = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
TERMINALS = 4                   # drain, gate, source, bulk


class NetlistError(MeasureError):
    pass


def _statements(lines):
    """The last line of every statement, keyed by its first line. Comment lines may sit between a line and its
    continuation, as ngspice allows."""
    spans, first = {}, None
    for index, line in enumerate(lines):
        if line.startswith("+"):
            if first is None:
                raise NetlistError(f"line {index + 1} continues nothing: {line.strip()!r}")
            spans[first] = index
        elif line.strip() and not line.lstrip().startswith("*"):
            first = index
            spans[first] = index
    return spans


def _code(line):
    """The line without its inline comment."""
    return line.split("$", 1)[0]


def _check_device(text, cell):
    tokens = text.split()
    if len(tokens) < TERMINALS + 2 or "=" in "".join(tokens[:TERMINALS + 2]):
        raise NetlistError(f"{cell}: device line {text.strip()!r} has no drain, gate, source, bulk and model")
    if not TRANSISTOR.match(tokens[TERMINALS + 1]):
        raise NetlistError(f"{cell}: device {tokens[0]} uses {tokens[TERMINALS + 1]!r}, not a kit transistor")
    if re.search(rf"\b{PARAMETER}\s*=", text, re.IGNORECASE):
        raise NetlistError(f"{cell}: device {tokens[0]} already has a {PARAMETER}")
    return tokens[0]


def offset_netlist(text, seed, cells=CELLS, sigma=SIGMA):
    """A copy of the netlist with one threshold offset on every transistor of the named cells.

    The offsets are drawn in netlist order from numpy's default_rng(seed), so a seed always gives the same
    netlist. Returns (text, offsets) with offsets a list of (cell, device, volts)."""
    lines = text.splitlines()
    wanted = {cell.lower() for cell in cells}
    found, offsets, inside = set(), [], None
    statements = _statements(lines)
    rng = np.random.default_rng(seed)

    for index in range(len(lines)):
        words = _code(lines[index]).split()
        if not words or index not in statements:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {inside}")
            if len(words) < 2:
                raise NetlistError(f"line {index + 1} opens a subcircuit with no name")
            inside = words[1].lower()
            if inside in wanted:
                if inside in found:
                    raise NetlistError(f"cell {inside} is defined twice")
                found.add(inside)
            continue
        if keyword.startswith(".ends"):
            if inside is None:
                raise NetlistError(f"line {index + 1} closes no subcircuit")
            inside = None
            continue
        if inside not in wanted:
            continue

        # DEVICES OF A WANTED CELL
        # A cell instance inside a wanted cell would carry one offset for all its copies, so the cells are flat.
        if keyword[0] == "x":
            raise NetlistError(f"{inside}: instance {words[0]} would share its offsets between copies")
        if keyword[0] != "n":
            continue
        last = statements[index]
        device = _check_device(" ".join(_code(line).lstrip("+") for line in lines[index:last + 1]), inside)
        value = float(rng.normal(0.0, sigma))
        code, dollar, comment = lines[last].partition("$")
        lines[last] = f"{code.rstrip()} {PARAMETER}={value:.6e}" + (f" {dollar}{comment}" if dollar else "")
        offsets.append((inside, device, value))

    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    missing = wanted - found
    if missing:
        raise NetlistError(f"the netlist holds no cell {', '.join(sorted(missing))}")
    empty = wanted - {cell for cell, _, _ in offsets}
    if empty:
        raise NetlistError(f"cell {', '.join(sorted(empty))} has no transistor")
    return "\n".join(lines) + "\n", offsets


def cycle_spacing(t, phases, vdd, start):
    """Delays between adjacent phases and the period, over the whole cycles that begin with the first rising
    edge of any phase after start.

    Pair k runs from phase k to phase k+1, and the last pair from the last phase to phase 0. Returns
    (delays[pairs], period, time of the first edge), delays and period averaged over the cycles found."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[0] != t.size or phases.shape[1] < 2:
        raise MeasureError(f"phases must be [time, phase] with {t.size} points, got {phases.shape}")
    count = phases.shape[1]
    edges = [crossings(t, phases[:, k], vdd / 2, "rise") for k in range(count)]
    edges = [times[times > start] for times in edges]
    firsts = [times[0] if times.size else np.inf for times in edges]
    first = int(np.argmin(firsts))
    if not np.isfinite(firsts[first]):
        raise MeasureError(f"no phase rises after {start:.4g} s")

    delays, periods = [], []
    for begin, end in zip(edges[first][:-1], edges[first][1:]):
        chain = [begin]
        for j in range(1, count):
            k = (first + j) % count
            later = edges[k][(edges[k] > chain[-1]) & (edges[k] < end)]
            skipped = np.count_nonzero((edges[k] > begin) & (edges[k] <= chain[-1]))
            if later.size != 1 or skipped:
                raise MeasureError(f"phase {k} does not rise exactly once, in order, within a cycle of phase {first}")
            chain.append(later[0])
        chain.append(end)
        delays.append(np.roll(np.diff(chain), first))
        periods.append(end - begin)
    if not delays:
        raise MeasureError(f"phase {first} has no whole cycle after {start:.4g} s")
    return np.mean(delays, axis=0), float(np.mean(periods)), float(firsts[first])


def pulse_duty(t, v, vdd, start, period):
    """High share of a clock from its first whole pulse after start and the period of the ring that drives it.

    A high pulse gives its width over the period, and a low pulse one less its width over the period."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {start:.4g} s")
    if v[keep].min() > 0.1 * vdd or v[keep].max() < 0.9 * vdd:
        raise MeasureError("the clock does not swing from rail to rail")
    rises = crossings(t[keep], v[keep], vdd / 2, "rise")
    falls = crossings(t[keep], v[keep], vdd / 2, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MeasureError(f"no whole pulse after {start:.4g} s")
    if rises[0] < falls[0]:
        high = falls[0] - rises[0]
    else:
        later = rises[rises > falls[0]]
        if later.size == 0:
            raise MeasureError(f"no whole pulse after {start:.4g} s")
        high = period - (later[0] - falls[0])
    if not 0 < high < period:
        raise MeasureError(f"a pulse of {high:.4g} s high does not fit a period of {period:.4g} s")
    return float(high / period)


def seed_statistics(values):
    """Mean, sigma (over seeds, n - 1) and the mean less and plus three sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("statistics need one value for each of two seeds or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a seed's value is not finite")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def threshold_shift(gate, nominal, shifted, level=None):
    """Gate voltage at which the shifted device reaches the current level, less the nominal device's.

    Currents are taken as magnitudes. The level defaults to the geometric mean of the nominal device's currents
    at both ends of the sweep. Only the sweep above a tenth of the level is read, because the leakage floor
    below it is flat to within the simulator's rounding, and that part must rise with the gate voltage."""
    gate = np.asarray(gate, dtype=float)
    if level is None:
        ends = np.abs(np.asarray(nominal, dtype=float)[[0, -1]])
        level = float(np.sqrt(ends[0] * ends[1]))
    found = []
    for current in (nominal, shifted):
        current = np.abs(np.asarray(current, dtype=float))
        if current.shape != gate.shape or gate.size < 2:
            raise MeasureError("gate sweep and currents must be equal 1-D arrays")
        if not current[0] < level < current[-1]:
            raise MeasureError(f"current level {level:.3g} A is outside the sweep")
        low = np.nonzero(current < level / 10)[0]
        read = slice(low[-1] if low.size else 0, None)
        if np.any(np.diff(current[read]) <= 0):
            raise MeasureError("drain current does not rise with the gate voltage")
        found.append(float(np.interp(np.log(level), np.log(current[read]), gate[read])))
    return found[1] - found[0]


def state_lines(names, values):
    """.ic lines for every circuit node of a saved operating state.

    The transistors' internal nodes (n.DEVICE#NODE), branch currents and the time scale are left out, because
    .ic reaches only circuit nodes."""
    names, values = list(names), np.asarray(values, dtype=float)
    if values.ndim != 1 or len(names) != values.size:
        raise MeasureError(f"{len(names)} node names for {values.size} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the saved state holds values that are not finite")
    lines = [f".ic v({name})={value:.9g}" for name, value in zip(names, values)
             if name != "time" and "#" not in name and not name.startswith(("n.", "i(", "@"))]
    if not lines:
        raise MeasureError("the saved state holds no circuit node")
    return lines


def start_index(t, phases, vdd, advance):
    """The last saved point at least advance ahead of the last rising edge of any phase that allows it.

    Returns (index, time of that edge)."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[0] != t.size:
        raise MeasureError(f"phases must be [time, phase] with {t.size} points, got {phases.shape}")
    edges = np.sort(np.concatenate([crossings(t, phases[:, k], vdd / 2, "rise") for k in range(phases.shape[1])]))
    edges = edges[edges - advance >= t[0]]
    if edges.size == 0:
        raise MeasureError(f"no phase rises {advance:.4g} s or more into the saved stretch")
    return int(np.nonzero(t <= edges[-1] - advance)[0][-1]), float(edges[-1])
