"""Threshold offsets for a netlist copy, and the phase spacing, duty, detector flip and seed statistics of the
mismatch bench."""

import hashlib
import math
import re
from statistics import NormalDist

import numpy as np

from hubrotor.measure import MeasureError, crossings

CELLS = ("dco", "phase_mux", "div16", "bbpd", "outbuf", "moncount")
SIGMA = 10e-3                   # V, threshold offset of every transistor
PARAMETER = "delvtrand"         # BSIM-CMG instance parameter, a positive value lowers |Vth| by as much
TRANSISTOR = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
TERMINALS = 4                   # drain, gate, source, bulk
NAME = re.compile(r"^[a-z0-9_]+(\.[a-z0-9_]+)+$")
DEPTH = 8                       # deepest cell hierarchy below a wanted cell


class NetlistError(MeasureError):
    pass


# OFFSET OF ONE DEVICE
def device_offset(seed, name, sigma=SIGMA):
    """Threshold offset of one transistor, fixed by the seed and the device's hierarchical name alone.

    The name (for example xcore.xdco.n12) is hashed with the seed into a uniform number, which the normal
    quantile turns into the draw. Adding, removing or moving any other device leaves it unchanged."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasureError(f"seed {seed!r} is not a whole number of zero or more")
    if not isinstance(name, str) or not NAME.match(name.lower()):
        raise MeasureError(f"device name {name!r} is not a dotted hierarchical name")
    if not sigma > 0:
        raise MeasureError(f"sigma {sigma!r} is not positive")
    digest = hashlib.sha256(f"{int(seed)}:{name.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0**64
    return sigma * NormalDist().inv_cdf(uniform)


# NETLIST PARSING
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


def _joined(lines, first, last):
    return " ".join(_code(line).lstrip("+") for line in lines[first:last + 1])


def _subcircuits(lines, statements):
    """Line span (first, last) of every subcircuit, keyed by its lowercase name."""
    blocks, inside, opened = {}, None, None
    for index in sorted(statements):
        words = _code(lines[index]).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {inside}")
            if len(words) < 2:
                raise NetlistError(f"line {index + 1} opens a subcircuit with no name")
            inside, opened = words[1].lower(), index
            if inside in blocks:
                raise NetlistError(f"cell {inside} is defined twice")
        elif keyword.startswith(".ends"):
            if inside is None:
                raise NetlistError(f"line {index + 1} closes no subcircuit")
            blocks[inside] = (opened, statements[index])
            inside = None
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    return blocks


def _instance_cell(text, where):
    """Instance name and subcircuit name of an X statement: the last word that is not a parameter."""
    words = [word for word in text.split() if "=" not in word]
    if len(words) < 2 or "=" in text.split()[0]:
        raise NetlistError(f"{where}: instance line {text.strip()!r} names no subcircuit")
    return words[0].lower(), words[-1].lower()


def _check_device(text, cell):
    tokens = text.split()
    if len(tokens) < TERMINALS + 2 or "=" in "".join(tokens[:TERMINALS + 2]):
        raise NetlistError(f"{cell}: device line {text.strip()!r} has no drain, gate, source, bulk and model")
    if not TRANSISTOR.match(tokens[TERMINALS + 1]):
        raise NetlistError(f"{cell}: device {tokens[0]} uses {tokens[TERMINALS + 1]!r}, not a kit transistor")
    if re.search(rf"\b{PARAMETER}\s*=", text, re.IGNORECASE):
        raise NetlistError(f"{cell}: device {tokens[0]} already has a {PARAMETER}")
    return tokens[0].lower()


def _rename(line, position, name):
    """The line with its word at position (0 first) replaced by name."""
    words = list(re.finditer(r"\S+", _code(line)))
    if len(words) <= position:
        raise NetlistError(f"line {line.strip()!r} has no word {position}")
    word = words[position]
    return line[:word.start()] + name + line[word.end():]


def instance_paths(core, cells=CELLS, top="hubrotor_core", prefix="xcore"):
    """Hierarchical path of the one instance of each named cell in the top cell, for example xcore.xdco.

    A cell placed twice would need an offset set per copy, so it fails, as does a cell not placed at all."""
    lines = core.splitlines()
    statements = _statements(lines)
    blocks = _subcircuits(lines, statements)
    if top.lower() not in blocks:
        raise NetlistError(f"the netlist holds no cell {top}")
    first, last = blocks[top.lower()]
    placed = {}
    for index in sorted(statements):
        if first < index < last and _code(lines[index]).lstrip()[:1].lower() == "x":
            instance, cell = _instance_cell(_joined(lines, index, statements[index]), top)
            placed.setdefault(cell, []).append(instance)
    paths = {}
    for cell in cells:
        found = placed.get(cell.lower(), [])
        if len(found) != 1:
            raise NetlistError(f"{top} places cell {cell} {len(found)} times, not once")
        paths[cell.lower()] = f"{prefix}.{found[0]}".lower()
    return paths


# OFFSET NETLIST
def _offset_cell(lines, statements, blocks, cell, path, seed, sigma, name, depth=0):
    """Lines of one copy of a cell, named name, with the offsets of the instance at path. A cell placed inside
    it gets a copy of its own (name__instance), so every placed copy carries its own offsets."""
    if depth > DEPTH:
        raise NetlistError(f"cell {cell} nests deeper than {DEPTH} levels")
    if cell not in blocks:
        raise NetlistError(f"the netlist holds no cell {cell}")
    first, last = blocks[cell]
    copy = lines[first:last + 1]
    copy[0] = _rename(copy[0], 1, name)
    copy[-1] = f".ends {name}"
    extra, offsets = [], []

    for index in sorted(statements):
        if not first < index < last:
            continue
        words = _code(lines[index]).split()
        if not words:
            continue
        end = statements[index]
        kind = words[0][0].lower()
        if kind == "x":
            instance, child = _instance_cell(_joined(lines, index, end), cell)
            child_name = f"{name}__{instance}"
            child_lines, child_offsets = _offset_cell(lines, statements, blocks, child, f"{path}.{instance}", seed,
                                                      sigma, child_name, depth + 1)
            extra += child_lines
            offsets += child_offsets
            for row in range(end - first, index - first - 1, -1):
                words = [word for word in re.finditer(r"[^\s+]\S*", _code(copy[row])) if "=" not in word.group()]
                if words:
                    copy[row] = copy[row][:words[-1].start()] + child_name + copy[row][words[-1].end():]
                    break
        elif kind == "n":
            device = _check_device(_joined(lines, index, end), cell)
            full = f"{path}.{device}"
            value = device_offset(seed, full, sigma)
            code, dollar, comment = copy[end - first].partition("$")
            copy[end - first] = f"{code.rstrip()} {PARAMETER}={value:.6e}" + (f" {dollar}{comment}" if dollar else "")
            offsets.append((cell, full, value))
    return copy + extra, offsets


def offset_cell(text, cell, path, seed, name=None, sigma=SIGMA):
    """Text of one copy of a cell (and of the cells it places) with the offsets of the instance at path.

    Returns (text, offsets) with offsets a list of (cell, hierarchical device name, volts)."""
    lines = text.splitlines()
    statements = _statements(lines)
    blocks = _subcircuits(lines, statements)
    copy, offsets = _offset_cell(lines, statements, blocks, cell.lower(), path.lower(), seed, sigma,
                                 name or cell)
    if not offsets:
        raise NetlistError(f"cell {cell} has no transistor")
    return "\n".join(copy) + "\n", offsets


def offset_netlist(text, seed, paths, sigma=SIGMA):
    """A copy of the netlist with one threshold offset on every transistor of the cells in paths.

    paths maps each cell to the hierarchical path of its one instance. Each offset is device_offset(seed,
    path.device), so a seed always gives the same value to a device whatever else the netlist holds.
    Returns (text, offsets) with offsets a list of (cell, hierarchical device name, volts)."""
    lines = text.splitlines()
    statements = _statements(lines)
    blocks = _subcircuits(lines, statements)
    missing = sorted(cell for cell in paths if cell.lower() not in blocks)
    if missing:
        raise NetlistError(f"the netlist holds no cell {', '.join(missing)}")

    replaced, offsets = {}, []
    for cell, path in paths.items():
        copy, found = _offset_cell(lines, statements, blocks, cell.lower(), path.lower(), seed, sigma, cell)
        if not found:
            raise NetlistError(f"cell {cell} has no transistor")
        replaced[blocks[cell.lower()][0]] = (blocks[cell.lower()][1], copy)
        offsets += found

    out, index = [], 0
    while index < len(lines):
        if index in replaced:
            last, copy = replaced[index]
            out += copy
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out) + "\n", offsets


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


def _gamma_lower(a, x):
    """Regularised lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        for n in range(1, 10000):
            term *= x / (a + n)
            total += term
            if abs(term) < abs(total) * 1e-16:
                return total * scale
        raise MeasureError(f"the gamma series for a = {a}, x = {x} does not converge")

    # continued fraction for the upper function (modified Lentz)
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for i in range(1, 10000):
        term = -i * (i - a)
        b += 2
        d = term * d + b
        d = tiny if abs(d) < tiny else d
        c = b + term / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-16:
            return 1.0 - scale * h
    raise MeasureError(f"the gamma fraction for a = {a}, x = {x} does not converge")


def chi2_quantile(probability, dof):
    """The value below which a chi-square variable of dof degrees of freedom falls with the given probability."""
    if not 0 < probability < 1:
        raise MeasureError(f"probability {probability!r} is not between 0 and 1")
    if isinstance(dof, bool) or not isinstance(dof, (int, np.integer)) or dof < 1:
        raise MeasureError(f"degrees of freedom {dof!r} is not a whole number of one or more")
    low, high = 0.0, dof + 40.0 * math.sqrt(2.0 * dof) + 100.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if _gamma_lower(dof / 2.0, middle / 2.0) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma_interval(sigma, count, confidence=0.95):
    """Two-sided confidence interval of a normal sigma estimated from count samples (n - 1), from the chi-square
    distribution of the sample variance."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise MeasureError(f"a sigma from {count!r} samples has no interval")
    if not sigma >= 0 or not 0 < confidence < 1:
        raise MeasureError(f"sigma {sigma!r} or confidence {confidence!r} is out of range")
    dof = int(count) - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
            sigma * math.sqrt(dof / chi2_quantile(tail, dof)))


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
