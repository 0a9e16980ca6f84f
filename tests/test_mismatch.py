import re

import numpy as np
import pytest

from hubrotor import measure, spice
from hubrotor import mismatch_measure as mismatch
from hubrotor.benches import mismatch as bench
from hubrotor.measure import MeasureError

VDD = 0.7
PERIOD = 250e-12

CELL_TEXT = """.subckt dco vdd vss en ph0 ph1
* RING
N1 ph1 ph0 vss vss nmos_lvt l=50n nfin=4 $ stage pull-down
N2 ph1 ph0 vdd vdd pmos_lvt l=50n nfin=4
+ nfin=4 $ continued
C1 ph1 vss {0.15f*wfac*cfac} $ wire load
.ends dco
.subckt phase_mux vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=2
N2 y a vdd vdd pmos_rvt l=20n nfin=2
.ends phase_mux
.subckt div16 vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=2
.ends div16
.subckt outbuf vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=2
.ends outbuf
.subckt moncount vdd vss a y
N1 y a vdd vdd pmos_rvt l=20n nfin=2
.ends moncount
"""


def device_offsets(text):
    """delvtrand values on each device statement, keyed by (cell, device)."""
    found, cell, last = {}, None, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0].startswith(".ends"):
            cell = None
        elif words[0][0] == "N":
            last = (cell, words[0])
            found[last] = []
        if words[0][0] in "N+":
            found[last] += [float(value) for value in re.findall(r"delvtrand=(\S+)", line)]
    return found


PATHS = {"dco": "xcore.xdco", "phase_mux": "xcore.xmux", "outbuf": "xcore.xbuf", "moncount": "xcore.xmon"}


# OFFSET OF ONE DEVICE
def test_offset_depends_on_seed_and_name_only():
    first = mismatch.device_offset(3, "xcore.xdco.n1")
    assert mismatch.device_offset(3, "xcore.xdco.n1") == first
    assert mismatch.device_offset(3, "XCORE.XDCO.N1") == first
    assert mismatch.device_offset(4, "xcore.xdco.n1") != first
    assert mismatch.device_offset(3, "xcore.xdco.n2") != first
    assert mismatch.device_offset(3, "xcore.xdco.n1", sigma=20e-3) == pytest.approx(2 * first, rel=1e-12)


def test_offsets_over_many_names_have_the_stated_sigma():
    names = [f"xcore.xdco.n{k}" for k in range(20000)]
    values = np.array([mismatch.device_offset(1, name) for name in names])
    assert values.std() == pytest.approx(10e-3, rel=0.03)
    assert abs(values.mean()) < 0.3e-3
    assert np.mean(np.abs(values) > 10e-3) == pytest.approx(0.3173, abs=0.015)
    assert np.mean(np.abs(values) > 20e-3) == pytest.approx(0.0455, abs=0.006)
    other = np.array([mismatch.device_offset(2, name) for name in names])
    assert abs(np.corrcoef(values, other)[0, 1]) < 0.03


@pytest.mark.parametrize("seed, name, sigma", [
    (-1, "xcore.xdco.n1", 10e-3),
    (1.5, "xcore.xdco.n1", 10e-3),
    (True, "xcore.xdco.n1", 10e-3),
    (1, "", 10e-3),
    (1, "n1", 10e-3),
    (1, "xcore..n1", 10e-3),
    (1, "xcore.xdco n1", 10e-3),
    (1, None, 10e-3),
    (1, "xcore.xdco.n1", 0.0),
    (1, "xcore.xdco.n1", float("nan")),
])
def test_garbled_seed_name_or_sigma_fails(seed, name, sigma):
    with pytest.raises(MeasureError):
        mismatch.device_offset(seed, name, sigma)


# NETLIST WRITER
def test_every_device_of_the_cells_gets_exactly_one_offset():
    text, offsets = mismatch.offset_netlist(CELL_TEXT, 7, PATHS)
    found = device_offsets(text)
    for (cell, device), values in found.items():
        assert len(values) == (0 if cell == "div16" else 1), (cell, device)
    assert len(offsets) == 6
    assert [name for _, name, _ in offsets] == ["xcore.xdco.n1", "xcore.xdco.n2", "xcore.xmux.n1", "xcore.xmux.n2",
                                                "xcore.xbuf.n1", "xcore.xmon.n1"]
    for _, name, value in offsets:
        assert value == mismatch.device_offset(7, name)
    assert "+ nfin=4 delvtrand=" in text and "$ continued" in text
    assert "$ stage pull-down" in text


def test_adding_a_device_changes_no_other_offset():
    _, before = mismatch.offset_netlist(CELL_TEXT, 5, PATHS)
    grown = CELL_TEXT.replace(".subckt dco vdd vss en ph0 ph1\n",
                              ".subckt dco vdd vss en ph0 ph1\nN0 ph0 ph1 vss vss nmos_lvt l=20n nfin=2\n")
    grown = grown.replace(".ends phase_mux", "N3 y a vss vss nmos_rvt l=20n nfin=3\n.ends phase_mux")
    _, after = mismatch.offset_netlist(grown, 5, PATHS)
    after = {name: value for _, name, value in after}
    assert len(after) == len(before) + 2
    for _, name, value in before:
        assert after[name] == value


def test_offsets_are_reproducible_and_differ_between_seeds():
    first, _ = mismatch.offset_netlist(CELL_TEXT, 3, PATHS)
    again, _ = mismatch.offset_netlist(CELL_TEXT, 3, PATHS)
    other, _ = mismatch.offset_netlist(CELL_TEXT, 4, PATHS)
    assert first == again
    assert first != other


def test_a_placed_cell_gets_a_copy_per_instance():
    text = CELL_TEXT.replace("N1 y a vss vss nmos_rvt l=20n nfin=2\n.ends outbuf",
                             "x1 y a vdd vss inv\nx2 a y vdd vss inv m=1\n.ends outbuf")
    text += (".subckt inv a y vdd vss\nN1 y a vss vss nmos_rvt l=20n nfin=2\n"
             "N2 y a vdd vdd pmos_rvt l=20n nfin=2\n.ends\n")
    out, offsets = mismatch.offset_netlist(text, 2, PATHS)
    names = [name for _, name, _ in offsets]
    assert "xcore.xbuf.x1.n1" in names and "xcore.xbuf.x2.n2" in names
    assert "x1 y a vdd vss outbuf__x1" in out and "x2 a y vdd vss outbuf__x2 m=1" in out
    assert ".subckt outbuf__x1 a y vdd vss" in out and ".subckt outbuf__x2 a y vdd vss" in out
    assert len(offsets) == 9


def test_a_renamed_copy_carries_the_instance_offsets():
    copy, offsets = mismatch.offset_cell(CELL_TEXT, "dco", "xcore.xdco", 9, "dco_s09")
    assert copy.startswith(".subckt dco_s09 vdd vss en ph0 ph1\n")
    assert copy.rstrip().endswith(".ends dco_s09")
    _, whole = mismatch.offset_netlist(CELL_TEXT, 9, PATHS)
    assert offsets == [item for item in whole if item[0] == "dco"]


def test_real_cells_get_one_offset_on_every_transistor():
    text = "".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in
                   ("dco", "phase_mux", "div16", "bbpd", "outbuf", "moncount", "phase_dummy"))
    paths = mismatch.instance_paths((spice.ROOT / "top" / "hubrotor_core.sp").read_text())
    assert paths["dco"] == "xcore.xdco" and paths["bbpd"] == "xcore.xpd"
    out, offsets = mismatch.offset_netlist(text, 1, paths)
    transistors = {cell: len(re.findall(r"^N", (spice.ROOT / "cells" / f"{cell}.sp").read_text(), re.MULTILINE))
                   for cell in mismatch.CELLS}
    assert len(offsets) == sum(transistors.values())
    assert out.count("delvtrand=") == len(offsets)


def test_instance_paths_need_exactly_one_instance():
    core = ".subckt top vdd vss\nxa vdd vss a dco\nxb vdd vss\n+ b phase_mux\nxc vdd vss c dco_other\n.ends top\n"
    assert mismatch.instance_paths(core, ("dco", "phase_mux"), "top") == {"dco": "xcore.xa", "phase_mux": "xcore.xb"}
    with pytest.raises(MeasureError):
        mismatch.instance_paths(core, ("dco", "outbuf"), "top")
    with pytest.raises(MeasureError):
        mismatch.instance_paths(core.replace("dco_other", "dco"), ("dco",), "top")
    with pytest.raises(MeasureError):
        mismatch.instance_paths(core, ("dco",), "core")


@pytest.mark.parametrize("text", [
    "",
    ".subckt dco vdd vss\nC1 a vss 1f\n.ends dco\n.subckt phase_mux a\n.ends\n.subckt outbuf a\n.ends\n"
    ".subckt moncount a\n.ends\n",
    CELL_TEXT.replace("N1 y a vdd vdd pmos_rvt l=20n nfin=2", "N1 y a vdd pmos_rvt l=20n nfin=2"),
    CELL_TEXT.replace("N1 y a vdd vdd pmos_rvt l=20n nfin=2", "N1 y a vdd vdd resistor r=1"),
    CELL_TEXT.replace("nfin=4 $ stage", "nfin=4 delvtrand=0.01 $ stage"),
    CELL_TEXT.replace(".ends moncount", ""),
    CELL_TEXT.replace(".subckt outbuf", ".subckt other"),
    CELL_TEXT + ".subckt dco a\nN1 a a a a nmos_rvt\n.ends\n",
    "+ nfin=2\n" + CELL_TEXT,
    CELL_TEXT.replace("N1 y a vss vss nmos_rvt l=20n nfin=2\n.ends outbuf", "x1 y a inv\n.ends outbuf"),
    CELL_TEXT.replace("N1 y a vss vss nmos_rvt l=20n nfin=2\n.ends outbuf", "x1 y a outbuf\n.ends outbuf"),
])
def test_missing_empty_or_garbled_netlists_fail(text):
    with pytest.raises(MeasureError):
        mismatch.offset_netlist(text, 1, PATHS)


# CONFIDENCE
def test_chi_square_quantiles_match_the_tables():
    assert mismatch.chi2_quantile(0.025, 29) == pytest.approx(16.047, abs=1e-3)
    assert mismatch.chi2_quantile(0.975, 29) == pytest.approx(45.722, abs=1e-3)
    assert mismatch.chi2_quantile(0.975, 1) == pytest.approx(5.0239, abs=1e-4)
    assert mismatch.chi2_quantile(0.95, 2) == pytest.approx(-2 * np.log(0.05), rel=1e-9)
    assert mismatch.chi2_quantile(0.5, 100) == pytest.approx(99.334, abs=1e-3)
    for probability, dof in ((0.0, 5), (1.0, 5), (0.5, 0), (0.5, 2.5)):
        with pytest.raises(MeasureError):
            mismatch.chi2_quantile(probability, dof)


def test_sigma_interval_brackets_the_estimate_and_narrows_with_seeds():
    low, high = mismatch.sigma_interval(1.0, 30)
    assert low == pytest.approx(np.sqrt(29 / 45.722), rel=1e-4)
    assert high == pytest.approx(np.sqrt(29 / 16.047), rel=1e-4)
    low60, high60 = mismatch.sigma_interval(1.0, 60)
    assert low < low60 < 1.0 < high60 < high
    assert mismatch.sigma_interval(2.0, 60)[1] == pytest.approx(2 * high60)
    with pytest.raises(MeasureError):
        mismatch.sigma_interval(1.0, 1)
    with pytest.raises(MeasureError):
        mismatch.sigma_interval(-1.0, 30)


def test_three_sigma_bound_reads_the_magnitude_of_the_mean():
    values = np.array([-1.0, -2.0, -3.0, -2.0])
    figure, bound = bench.three_sigma(values)
    sigma = np.sqrt(2 / 3)
    assert figure == pytest.approx(2.0 + 3 * sigma)
    assert bound == pytest.approx(2.0 + 3 * mismatch.sigma_interval(sigma, 4)[1])
    assert bench.three_sigma(-values) == pytest.approx((figure, bound))


# PHASE SPACING
def ring(offsets, period=PERIOD, cycles=3, step=0.2e-12):
    """Clipped sines with steep edges, phase k rising offsets[k] into each period."""
    t = np.arange(0.0, cycles * period, step)
    phases = np.empty((t.size, len(offsets)))
    for k, offset in enumerate(offsets):
        phases[:, k] = VDD / 2 + VDD / 2 * np.clip(3 * np.sin(2 * np.pi * (t - offset) / period), -1, 1)
    return t, phases


def test_spacing_reads_a_late_phase_with_its_sign():
    offsets = np.arange(10) * PERIOD / 10 + 5e-12
    offsets[3] += 1e-12
    t, phases = ring(offsets)
    expected = np.full(10, PERIOD / 10)
    expected[2] += 1e-12
    expected[3] -= 1e-12
    for start in (0.0, 60e-12, 140e-12):
        delays, period, _ = mismatch.cycle_spacing(t, phases, VDD, start)
        assert period == pytest.approx(PERIOD, rel=1e-4)
        assert delays == pytest.approx(expected, abs=0.02e-12)


def test_spacing_starts_at_the_first_edge_of_any_phase():
    offsets = np.arange(10) * PERIOD / 10 + 5e-12
    t, phases = ring(offsets, cycles=1.4)
    delays, _, begin = mismatch.cycle_spacing(t, phases, VDD, 60e-12)
    assert begin == pytest.approx(80e-12, abs=0.05e-12)
    assert delays == pytest.approx(np.full(10, PERIOD / 10), abs=0.02e-12)
    with pytest.raises(MeasureError):
        mismatch.cycle_spacing(t, phases, VDD, 120e-12)


def test_spacing_needs_the_phases_in_order_and_a_whole_cycle():
    offsets = np.arange(10) * PERIOD / 10 + 5e-12
    swapped = offsets.copy()
    swapped[[4, 5]] = swapped[[5, 4]]
    t, phases = ring(swapped)
    with pytest.raises(MeasureError):
        mismatch.cycle_spacing(t, phases, VDD, 0.0)
    t, phases = ring(offsets, cycles=1.0)
    with pytest.raises(MeasureError):
        mismatch.cycle_spacing(t, phases, VDD, 0.0)
    with pytest.raises(MeasureError):
        mismatch.cycle_spacing(t, phases[:, :1], VDD, 0.0)
    with pytest.raises(MeasureError):
        mismatch.cycle_spacing(t, np.zeros_like(phases), VDD, 0.0)


def test_spacing_figure_takes_each_seeds_own_period():
    rng = np.random.default_rng(5)
    periods = PERIOD * (1 + 0.01 * rng.normal(size=30))
    delays = np.tile(periods[:, None] / 10, (1, 10))
    delays[:, 6] += 0.5e-12 + 0.2e-12 * rng.normal(size=30)
    delays[:, 7] -= 0.5e-12
    figure, pair = measure.spacing_error_3sigma(delays, periods[:, None] / 10)
    errors = delays[:, 6] - periods / 10
    assert pair == 6
    assert figure == pytest.approx(abs(errors.mean()) + 3 * errors.std(ddof=1), rel=1e-9)


# DUTY
def square(high, period=PERIOD, cycles=3, step=0.1e-12, edge=10e-12):
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t, period)
    v = VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - high * period) / edge, 0, 1))
    return t, v


def test_duty_reads_known_high_share_from_either_pulse():
    t, v = square(0.47)
    for start in (0.0, 0.3 * PERIOD, 0.6 * PERIOD):
        assert mismatch.pulse_duty(t, v, VDD, start, PERIOD) == pytest.approx(0.47, abs=1e-4)
        assert mismatch.pulse_duty(t, VDD - v, VDD, start, PERIOD) == pytest.approx(0.53, abs=1e-4)
    assert mismatch.pulse_duty(t, v, VDD, 0.0, 2 * PERIOD) == pytest.approx(0.235, abs=1e-4)


def test_duty_fails_on_small_swing_no_pulse_or_bad_period():
    t, v = square(0.5)
    with pytest.raises(MeasureError):
        mismatch.pulse_duty(t, 0.5 * v + 0.2, VDD, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        mismatch.pulse_duty(t, v, VDD, 2.6 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        mismatch.pulse_duty(t, np.zeros_like(t), VDD, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        mismatch.pulse_duty(t, v, VDD, 0.0, 0.4 * PERIOD)
    with pytest.raises(MeasureError):
        mismatch.pulse_duty(t, v, VDD, 0.0, 0.0)


def test_seed_statistics_use_three_sigma_over_seeds():
    values = np.array([49.0, 50.0, 51.0, 50.0])
    mean, sigma, low, high = mismatch.seed_statistics(values)
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(np.sqrt(2 / 3))
    assert low == pytest.approx(50.0 - 3 * np.sqrt(2 / 3))
    assert high == pytest.approx(50.0 + 3 * np.sqrt(2 / 3))
    with pytest.raises(MeasureError):
        mismatch.seed_statistics([50.0])
    with pytest.raises(MeasureError):
        mismatch.seed_statistics([50.0, np.nan])


# OFFSET CHECK
def test_threshold_shift_has_the_sign_of_the_gate_voltage_needed():
    gate = np.linspace(0.0, 0.7, 701)
    nominal = 1e-9 * np.exp(gate / 0.03)
    lowered = 1e-9 * np.exp((gate + 0.01) / 0.03)
    assert mismatch.threshold_shift(gate, nominal, lowered, 1e-7) == pytest.approx(-0.01, abs=1e-5)
    assert mismatch.threshold_shift(gate, lowered, nominal, 1e-7) == pytest.approx(0.01, abs=1e-5)
    assert mismatch.threshold_shift(gate, nominal, lowered) == pytest.approx(-0.01, abs=1e-5)
    with pytest.raises(MeasureError):
        mismatch.threshold_shift(gate, nominal, lowered, 100.0)
    with pytest.raises(MeasureError):
        mismatch.threshold_shift(gate, nominal, np.zeros_like(gate), 1e-7)
    with pytest.raises(MeasureError):
        mismatch.threshold_shift(gate, nominal, np.where(gate > 0.2, 1e-6, lowered), 1e-7)


def test_threshold_shift_ignores_a_flat_leakage_floor():
    gate = np.linspace(0.0, 0.7, 701)
    nominal = 1e-11 + 1e-9 * np.exp(gate / 0.03)
    lowered = 1e-11 + 1e-9 * np.exp((gate + 0.01) / 0.03)
    nominal[:5] = nominal[0]
    assert mismatch.threshold_shift(gate, nominal, lowered, 1e-7) == pytest.approx(-0.01, abs=1e-5)


# NOMINAL STATE
def test_state_keeps_circuit_nodes_only():
    names = ["time", "vdd", "xcore.xdco.sa0", "n.xcore.xdco.na0n#di", "vsupply#branch", "xb_c0.x_pm%a.1"]
    lines = mismatch.state_lines(names, [1e-9, 0.7, 0.01, 0.5, -1e-3, 0.0])
    assert lines == [".ic v(vdd)=0.7", ".ic v(xcore.xdco.sa0)=0.01", ".ic v(xb_c0.x_pm%a.1)=0"]
    with pytest.raises(MeasureError):
        mismatch.state_lines(names, [0.0] * 5)
    with pytest.raises(MeasureError):
        mismatch.state_lines(["time", "n.a#di"], [0.0, 0.1])
    with pytest.raises(MeasureError):
        mismatch.state_lines(["vdd"], [np.nan])


def test_start_leads_the_last_edge_of_any_phase():
    offsets = np.arange(10) * PERIOD / 10 + 7e-12
    t, phases = ring(offsets, cycles=1.3, step=2.5e-12)
    index, edge = mismatch.start_index(t, phases, VDD, 24e-12)
    assert edge == pytest.approx(1.2 * PERIOD + 7e-12, abs=0.05e-12)
    assert t[index] == pytest.approx(282.5e-12)
    index, edge = mismatch.start_index(t, phases[:, ::-1], VDD, 24e-12)
    assert t[index] == pytest.approx(282.5e-12)
    index, edge = mismatch.start_index(t, phases[:, [0, 5]], VDD, 24e-12)
    assert edge == pytest.approx(PERIOD + 7e-12, abs=0.05e-12)
    assert t[index] == pytest.approx(232.5e-12)
    index, edge = mismatch.start_index(t, phases[:, [5]], VDD, 24e-12)
    assert edge == pytest.approx(PERIOD / 2 + 7e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        mismatch.start_index(t, phases, VDD, 2 * PERIOD)


# CODE SEARCH
def test_next_band_moves_toward_the_target():
    assert bench.next_band({42: [3.80e9, 3.85e9, 3.90e9]}) == 45
    assert bench.next_band({42: [3.50e9, 3.55e9, 3.60e9]}) == 51
    assert bench.next_band({42: [4.30e9, 4.35e9, 4.40e9]}) == 35
    assert bench.next_band({42: [3.50e9, 3.55e9, 3.60e9], 50: [3.90e9, 3.95e9, 3.98e9]}) == 51
    with pytest.raises(MeasureError):
        bench.next_band({42: [3.80e9, 3.85e9, 3.90e9], 43: [4.05e9, 4.10e9, 4.15e9]})
    with pytest.raises(MeasureError):
        bench.next_band({42: [3.80e9, 3.85e9, 3.90e9], 50: [3.70e9, 3.75e9, 3.80e9]})


def test_nearest_fine_follows_the_measured_law():
    codes = (0, 64, 127)
    assert bench.nearest_fine(codes, [3.9e9, 4.0e9, 4.1e9]) == 64
    assert bench.nearest_fine(codes, [3.95e9, 3.99e9, 4.053e9]) == 74
    assert bench.nearest_fine((0, 127), [3.9e9, 4.154e9]) == 50
    assert bench.nearest_fine(codes, [4.01e9, 4.1e9, 4.2e9]) is None
    with pytest.raises(MeasureError):
        bench.nearest_fine(codes, [4.1e9, 4.0e9, 3.9e9])


def test_saved_state_must_match_its_names(tmp_path):
    path = tmp_path / "state.dat"
    path.write_text(" time vdd xcore.ph0\n 1e-9 0.7 0.1\n 2e-9 0.7 0.2\n")
    names, rows = bench.read_state(path)
    assert names == ["time", "vdd", "xcore.ph0"] and rows.shape == (2, 3)
    path.write_text(" time vdd xcore.ph0\n 1e-9 0.7\n 2e-9 0.7\n")
    with pytest.raises(spice.SimulationError):
        bench.read_state(path)
    path.write_text(" time vdd\n 1e-9 0.7\n 2e-9 nan?\n")
    with pytest.raises(spice.SimulationError):
        bench.read_state(path)
    with pytest.raises(spice.SimulationError):
        bench.read_state(tmp_path / "missing.dat")


# DETECTOR STAGE
def detector_waves(skews, period=4e-9, delay=1e-9, step=0.1e-12, edge=10e-12, early_when_led=True):
    """ref rising every period, div rising skews[k] after ref edge k, early set at ref's fall to 1 when div led."""
    t = np.arange(0.0, delay + (len(skews) + 0.5) * period, step * 50)
    ref_edges = delay + period * np.arange(len(skews) + 1)
    ramp = lambda x: np.clip(x / edge, 0, 1)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    early = np.zeros_like(t)
    for k, rise in enumerate(ref_edges):
        ref += VDD * (ramp(t - rise) - ramp(t - rise - period / 2))
        if k < len(skews):
            div += VDD * (ramp(t - rise - skews[k]) - ramp(t - rise - skews[k] - period / 2))
            level = (skews[k] < 0) == early_when_led
            early += VDD * level * (ramp(t - rise - period / 2) - ramp(t - rise - 1.5 * period))
    return t, ref, div, early


def test_ramp_decisions_read_each_edge_offset_and_its_decision():
    skews = np.array([-3e-12, -1e-12, -0.2e-12, 0.3e-12, 2e-12])
    t, ref, div, early = detector_waves(skews)
    offsets, decisions, clean = bench.ramp_decisions(t, ref, div, early, VDD, 4, skip=1)
    assert offsets == pytest.approx(skews[1:], abs=0.02e-12)
    assert decisions.tolist() == [1, 1, 0, 0]
    assert clean.all()
    t, ref, div, early = detector_waves(skews, early_when_led=False)
    assert bench.ramp_decisions(t, ref, div, early, VDD, 4, skip=1)[1].tolist() == [0, 0, 1, 1]
    with pytest.raises(MeasureError):
        bench.ramp_decisions(t, ref, div, early, VDD, 5, skip=1)


def test_divider_source_places_each_rise_at_its_offset():
    text = bench.divider_source([0.0, 2e-12, -1.5e-12])
    lines = text.splitlines()
    assert lines[0] == "vdiv div_source 0 pwl(" and lines[-1] == "+ )"
    points = [line.split()[1:] for line in lines[1:-1]]
    assert points[:5] == [["0.0000p", "0"], ["1000.0000p", "0"], ["1020.0000p", "{vdd}"], ["3000.0000p", "{vdd}"],
                          ["3020.0000p", "0"]]
    assert points[5:7] == [["5002.0000p", "0"], ["5022.0000p", "{vdd}"]]
    assert points[9] == ["8998.5000p", "0"]
    assert len(points) == 1 + 4 * 3


@pytest.mark.parametrize("offsets", [[], [0.0, np.nan], [[0.0, 1e-12]], [-1.2e-9], [0.0, -2.1e-9]])
def test_divider_source_fails_on_garbled_or_overlapping_edges(offsets):
    with pytest.raises(MeasureError):
        bench.divider_source(offsets)


def test_pin_skew_reads_pins_less_sources():
    programmed = np.array([-2e-12, 0.0, 2e-12, 1e-12])
    assert bench.pin_skew(programmed, programmed - 0.8e-12 + np.array([0.0, 0.1e-12, 0.0, 0.3e-12])) == \
        pytest.approx(-0.75e-12, abs=1e-16)
    assert bench.pin_skew(programmed, programmed + 0.8e-12) == pytest.approx(0.8e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        bench.pin_skew(programmed, programmed + np.array([0.0, 0.6e-12, 0.0, 0.0]))
    with pytest.raises(MeasureError):
        bench.pin_skew(programmed, programmed[:3])
    with pytest.raises(MeasureError):
        bench.pin_skew(programmed, np.array([0.0, np.nan, 0.0, 0.0]))


class Detector:
    """Decks of a detector that flips between low and high (at the pins) and holds its last decision in
    between, behind a driver skew."""

    def __init__(self, low, high, skew, reruns=()):
        self.low, self.high, self.skew, self.reruns, self.decks = low, high, skew, reruns, []

    def __call__(self, folder, programmed, cells, vdd, view="core"):
        self.decks.append((folder.name, np.array(programmed)))
        offsets = np.asarray(programmed) + self.skew
        decisions, last = [], 1
        for offset in offsets:
            last = 1 if offset < self.low else 0 if offset > self.high else last
            decisions.append(last)
        skip = bench.DECISION_SKIP
        rerun = int(folder.name in self.reruns)
        return offsets[skip:], np.array(decisions[skip:]), np.ones(len(offsets) - skip, dtype=bool), rerun


@pytest.mark.parametrize("low, high, skew", [(0.22e-12, 0.52e-12, -0.8e-12), (-2.9e-12, -2.7e-12, 0.6e-12)])
def test_detector_flip_reads_offset_and_hysteresis(monkeypatch, tmp_path, low, high, skew):
    detector = Detector(low, high, skew, reruns=("s07_ramp1", "s07_ramp3"))
    monkeypatch.setattr(bench, "detector_run", detector)
    offset, hysteresis, mixed, first_skew, unclean, reruns = bench.detector_flip(tmp_path, "s07", "", VDD)
    assert offset == pytest.approx(0.5 * (low + high), abs=0.06e-12)
    assert hysteresis == pytest.approx(low - high, abs=0.11e-12)
    assert mixed == 0.0 and unclean == 0
    assert first_skew == pytest.approx(skew, abs=1e-16)
    assert reruns == 2
    assert [name for name, _ in detector.decks] == ["s07_ramp1", "s07_ramp2", "s07_ramp3"]

    # the last deck ramps up across the flip at the pins, then back down
    last = detector.decks[-1][1][bench.DECISION_SKIP:] + skew
    rising, falling = np.split(last, 2)
    assert np.all(np.diff(rising) > 0) and np.array_equal(falling, rising[::-1])
    assert rising[0] < low and rising[-1] > high


def test_detector_flip_fails_when_a_ramp_misses_the_flip(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "detector_run", Detector(9e-12, 9.2e-12, 0.0))
    with pytest.raises(MeasureError):
        bench.detector_flip(tmp_path, "s07", "", VDD)


def stopping_deck(stops, message="Timestep too small; time = 1.19e-08"):
    """A stand-in for detector_deck whose first stops calls fail with the message in their log."""
    calls = []

    def deck(folder, cells, source, params, view="core"):
        calls.append((folder.name, params["step"], params["tmax"]))
        if len(calls) <= stops:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "detector.log").write_text(f"doAnalyses: TRAN:  {message}\n")
            raise spice.SimulationError("detector: ngspice exit code 1")
        t, ref, div, early = detector_waves([-1e-12, -1e-12, 1e-12])
        return t, np.stack([ref, div, early if view == "whole" else VDD - early], 1)
    return deck, calls


def test_a_deck_stopped_on_the_step_runs_once_more_at_the_finer_step(monkeypatch, tmp_path):
    deck, calls = stopping_deck(1)
    monkeypatch.setattr(bench, "detector_deck", deck)
    offsets, decisions, clean, rerun = bench.detector_run(tmp_path / "s07_ramp2", [-1e-12, -1e-12, 1e-12], "", VDD,
                                                          "whole")
    assert rerun == 1
    assert calls == [("s07_ramp2", bench.DETECTOR_STEP, bench.DETECTOR_TMAX),
                     ("s07_ramp2_finer", bench.FINER_STEP, bench.FINER_TMAX)]
    assert bench.FINER_STEP < bench.DETECTOR_STEP and bench.FINER_TMAX < bench.DETECTOR_TMAX
    assert decisions.tolist() == [1, 0]

    deck, calls = stopping_deck(0)
    monkeypatch.setattr(bench, "detector_deck", deck)
    assert bench.detector_run(tmp_path / "s08_ramp2", [-1e-12, -1e-12, 1e-12], "", VDD)[3] == 0
    assert len(calls) == 1


def test_a_deck_that_stops_twice_or_fails_otherwise_names_its_seed(monkeypatch, tmp_path):
    deck, calls = stopping_deck(2)
    monkeypatch.setattr(bench, "detector_deck", deck)
    with pytest.raises(spice.SimulationError, match="s07_ramp3 at the finer step"):
        bench.detector_run(tmp_path / "s07_ramp3", [-1e-12, -1e-12, 1e-12], "", VDD)

    deck, calls = stopping_deck(1, message="singular matrix")
    monkeypatch.setattr(bench, "detector_deck", deck)
    with pytest.raises(spice.SimulationError, match="s09_ramp1"):
        bench.detector_run(tmp_path / "s09_ramp1", [-1e-12, -1e-12, 1e-12], "", VDD)
    assert len(calls) == 1


def test_detector_offsets_read_cores_and_check_whole_cells(monkeypatch, tmp_path):
    netlist = CELL_TEXT + ".subckt bbpd vdd vss ref div early\nN1 early ref vss vss nmos_rvt l=20n nfin=2\n.ends bbpd\n"
    monkeypatch.setattr(bench, "decision_core", lambda text: text + "* core\n")
    seen = {}

    def flip(folder, label, cells, vdd, view, error=0.0):
        seen[label] = (cells, view)
        number = 0 if label.startswith("nominal") else int(label[1:3])
        offset = 1e-12 * number + (error * number if view == "whole" else 0.0)
        return (offset, -0.1e-12 * number, 0.01e-12 * number, 0.5e-12 + 0.001e-12 * number, number % 2,
                int(number in (7, 31) or view == "whole"))
    monkeypatch.setattr(bench, "detector_flip", flip)
    nominal, offsets, hysteresis, mixed, spread, unclean, reruns, error = bench.detector_offsets(
        tmp_path, netlist, "xcore.xbbpd", VDD)

    cores = ["nominal_core"] + [f"s{seed:02d}_core" for seed in bench.SEEDS]
    wholes = ["nominal_whole"] + [f"s{seed:02d}_whole" for seed in bench.WHOLE_SEEDS]
    assert list(seen) == cores + wholes
    assert all(seen[label][1] == "core" and seen[label][0].endswith("* core\n") for label in cores)
    assert all(seen[label][1] == "whole" and "* core" not in seen[label][0] for label in wholes)
    assert seen["nominal_whole"][0] == netlist
    assert "delvtrand" in seen["s02_whole"][0] and seen["s02_whole"][0] != seen["s03_whole"][0]
    assert nominal == 0.0 and error == 0.0
    assert offsets.tolist() == pytest.approx([1e-12 * seed for seed in bench.SEEDS])
    assert hysteresis[-1] == pytest.approx(-6e-12)
    assert mixed == pytest.approx(0.6e-12) and spread == pytest.approx(0.06e-12)
    assert unclean == 30 + 2 and reruns == 2 + 4

    # a whole cell that departs from its core by more than the tolerance, either way
    for sign in (1, -1):
        step = sign * 0.9 * bench.CORE_TOLERANCE / max(bench.WHOLE_SEEDS)
        monkeypatch.setattr(bench, "detector_flip", lambda *args, step=step: flip(*args, error=step))
        assert bench.detector_offsets(tmp_path, netlist, "xcore.xbbpd", VDD)[-1] == pytest.approx(
            step * max(bench.WHOLE_SEEDS))
        monkeypatch.setattr(bench, "detector_flip", lambda *args, step=step: flip(*args, error=1.2 * step))
        with pytest.raises(MeasureError, match="s03"):
            bench.detector_offsets(tmp_path, netlist, "xcore.xbbpd", VDD)


DETECTOR_CELL = """.subckt bbpd vdd vss ref div early
* SAMPLING
N1 sampled ref vss vss nmos_rvt l=20n nfin=2 $ sampling
N2 sample_top div vdd vdd pmos_rvt l=20n nfin=2
NRP11 retime_d1 ref vdd vdd pmos_rvt l=20n nfin=1
NRP21 stage2_pstack1 retime_d1 vdd vdd pmos_rvt l=20n nfin=1
NRP35 retime_d3 retime_d2 stage3_pstack4 vdd pmos_rvt l=20n nfin=1
N37 retime_clock retime_d3 vdd vdd pmos_rvt l=20n nfin=2
N39 retime_load1 retime_d1 vdd vdd pmos_rvt l=20n nfin=24
N41 retime_load2 retime_d2 vdd vdd pmos_rvt l=20n nfin=24
N43 retime_load3 retime_d3 vdd vdd pmos_rvt l=20n nfin=24
N12 retime_top sampled vdd vdd pmos_rvt l=20n nfin=2
N13 retime_first retime_clock retime_top vdd pmos_rvt l=20n nfin=2
N16 retime_second retime_first retime_foot2 vss nmos_rvt l=20n nfin=2
N19 retimed retime_clock retime_foot3 vss nmos_rvt l=20n nfin=2
N21 late retimed vdd vdd pmos_rvt l=20n nfin=2
N23 early late vdd vdd pmos_rvt l=20n nfin=3
C6 sampled vss {0.15f*wfac*cfac}
C7 retime_clock vss {0.15f*wfac*cfac}
C8 retime_top vss {0.15f*wfac*cfac}
.ends bbpd
"""


def test_decision_core_keeps_the_sampling_side_and_the_first_stage():
    text = bench.decision_core(CELL_TEXT + DETECTOR_CELL)
    assert text.startswith(CELL_TEXT + DETECTOR_CELL)
    core = text[len(CELL_TEXT + DETECTOR_CELL):].splitlines()
    assert core[0] == ".subckt bbpd_core vdd vss ref div sampled" and core[-1] == ".ends bbpd_core"
    assert [line.split()[0] for line in core[1:-1]] == ["N1", "N2", "NRP11", "N39", "N12", "C6", "C8"]


@pytest.mark.parametrize("old, new", [("retime_d3", "retime_delay3"), ("early\n", "out\n"), ("N21", "+ N21"),
                                      ("N23 early", "X23 early"), ("N1 sampled", "N1 sampled_n"),
                                      ("stage2_", "second_"),
                                      (".ends bbpd", ".ends")])
def test_decision_core_fails_on_a_cell_it_cannot_cut(old, new):
    cell = DETECTOR_CELL.replace(old, new)
    if new == ".ends":
        cell = cell.replace(".ends", "*")
    with pytest.raises(mismatch.NetlistError):
        bench.decision_core(CELL_TEXT + cell)
    with pytest.raises(mismatch.NetlistError):
        bench.decision_core(CELL_TEXT + DETECTOR_CELL + DETECTOR_CELL)


def test_a_core_deck_reads_the_inverted_sampling_output():
    skews = np.array([-3e-12, -1e-12, -0.2e-12, 0.3e-12, 2e-12])
    t, ref, div, early = detector_waves(skews)
    assert bench.ramp_decisions(t, ref, div, VDD - early, VDD, 4, skip=1, inverted=True)[1].tolist() == [1, 1, 0, 0]
    assert "bbpd_core" in bench.detector_lines("core") and "xlogic" not in bench.detector_lines("core")
    assert "xlogic 0 bench decision" in bench.detector_lines("whole")
    with pytest.raises(MeasureError):
        bench.detector_lines("half")
