"""Edge rates, crossing delays and offset copies of the output buffer."""

import re

import numpy as np

from hubrotor.measure import MeasureError, crossings, nearest_offsets


def transition_times(t, v, low, high, edge="rise"):
    """Each edge's time from one threshold to the other (low to high on rise, high to low on fall)."""
    if not low < high:
        raise MeasureError(f"low threshold {low} must lie below high threshold {high}")
    start_level, stop_level = (low, high) if edge == "rise" else (high, low)
    starts = crossings(t, v, start_level, edge)
    stops = crossings(t, v, stop_level, edge)
    if starts.size == 0 or stops.size == 0:
        raise MeasureError(f"no complete {edge} edge between {low} and {high}")
    index = np.searchsorted(stops, starts)
    keep = index < stops.size
    starts, index = starts[keep], index[keep]
    following = np.append(starts[1:], np.inf)
    paired = stops[index] < following
    if not np.any(paired):
        raise MeasureError(f"no complete {edge} edge between {low} and {high}")
    return stops[index][paired] - starts[paired]



def crossing_skew(t, rising, falling, level):
    """Mean time from each fall of falling to the nearest rise of rising (negative when the rise comes first)."""
    rises = crossings(t, rising, level, "rise")
    falls = crossings(t, falling, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise MeasureError("the skew needs two edges of each signal")
    period = float(np.mean(np.diff(rises)))
    gaps = nearest_offsets(falls, rises)
    if np.any(np.abs(gaps) > period / 4):
        raise MeasureError("a fall lies more than a quarter period from every rise")
    return float(gaps.mean())


def crossing_delays(t, inp, inn, out, level):
    """Mean delay of out's rises after inp rises through inn, and of its falls after inp falls through inn."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
    delays = []
    for edge in ("rise", "fall"):
        starts = crossings(t, difference, 0.0, edge)
        ends = crossings(t, out, level, edge)
        if starts.size == 0 or ends.size == 0:
            raise MeasureError(f"no {edge} crossing of the input pair or of the output")
        index = np.searchsorted(ends, starts)
        keep = index < ends.size
        if not np.any(keep):
            raise MeasureError(f"no output {edge} follows an input crossing")
        delays.append(float(np.mean(ends[index[keep]] - starts[keep])))
    return tuple(delays)


def offset_copy(netlist, cell="outbuf", name="outbuf_offset", parameter="delvtrand"):
    """The cell's subcircuit from a netlist, renamed, with parameters shift and index: device k (from 1, in
    netlist order) gets parameter = shift, every other device 0. Returns (text, device names)."""
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    body, devices = [], []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends", line, re.IGNORECASE):
            break
        code = line.split("$")[0].rstrip()
        if code and code[0] in "Nn":
            devices.append(code.split()[0])
            code += f" {parameter}={{shift*(index=={len(devices)})}}"
        body.append(code)
    else:
        raise MeasureError(f"the subcircuit {cell} never ends")
    if not devices:
        raise MeasureError(f"the subcircuit {cell} holds no transistor")
    header = re.sub(rf"^\.subckt\s+{cell}", f".subckt {name}", lines[starts[0]], flags=re.IGNORECASE)
    return "\n".join([f"{header} shift=0 index=0", *body, f".ends {name}"]) + "\n", devices
