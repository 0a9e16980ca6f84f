import numpy as np
import pytest

from hubrotor.measure import MeasureError
from hubrotor.outbuf_measure import crossing_delays, crossing_skew, offset_copy, transition_times


def clock(rise, fall, period=250e-12, cycles=4, step=0.1e-12):
    """Clock from 0 to 1 with linear edges of the given full-swing durations."""
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t, period)
    high = period / 2
    v = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / fall, 0, 1)
    return t, v


def test_rise_and_fall_are_not_swapped():
    t, v = clock(rise=10e-12, fall=20e-12)
    rise = transition_times(t, v, 0.2, 0.8, "rise")
    fall = transition_times(t, v, 0.2, 0.8, "fall")
    assert rise.mean() == pytest.approx(6e-12, abs=0.05e-12)
    assert fall.mean() == pytest.approx(12e-12, abs=0.05e-12)
    assert rise.size >= 3 and fall.size >= 3


def test_transition_rejects_flat_and_bad_thresholds():
    t = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(MeasureError):
        transition_times(t, np.zeros_like(t), 0.2, 0.8, "rise")
    tc, vc = clock(10e-12, 10e-12)
    with pytest.raises(MeasureError):
        transition_times(tc, vc, 0.8, 0.2, "rise")


def test_edge_that_never_reaches_the_far_threshold_is_not_paired():
    t, v = clock(10e-12, 10e-12)
    v = np.minimum(v, 0.7)
    with pytest.raises(MeasureError):
        transition_times(t, v, 0.2, 0.8, "rise")



# PHASE PAIR
def pair(skew, delay_rise, delay_fall, period=250e-12, cycles=6, step=0.1e-12, edge=10e-12):
    """ph0 and ph5 each high for 48 % of the period, ph5 falling skew before ph0 rises, and an output that
    rises delay_rise after their rising crossing and falls delay_fall after the falling one."""
    t = np.arange(0.0, cycles * period, step)

    def wave(start, high):
        phase = np.mod(t - start, period)
        return np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)

    high = 0.48 * period
    ph0 = wave(0.0, high)
    ph5 = wave(-skew - high, high)
    out = wave(delay_rise - skew / 2, period / 2 + delay_fall - delay_rise)
    return t, ph0, ph5, out


def test_skew_sign_follows_which_phase_comes_first():
    t, ph0, ph5, _ = pair(skew=4.5e-12, delay_rise=40e-12, delay_fall=40e-12)
    assert crossing_skew(t, ph0, ph5, 0.5) == pytest.approx(4.5e-12, abs=0.1e-12)
    t, ph0, ph5, _ = pair(skew=-3e-12, delay_rise=40e-12, delay_fall=40e-12)
    assert crossing_skew(t, ph0, ph5, 0.5) == pytest.approx(-3e-12, abs=0.1e-12)


def test_delays_from_the_crossing_are_not_swapped():
    rise, fall = crossing_delays(*pair(skew=4e-12, delay_rise=30e-12, delay_fall=45e-12), 0.5)
    assert rise == pytest.approx(30e-12, abs=0.2e-12)
    assert fall == pytest.approx(45e-12, abs=0.2e-12)
    rise, fall = crossing_delays(*pair(skew=4e-12, delay_rise=45e-12, delay_fall=30e-12), 0.5)
    assert rise == pytest.approx(45e-12, abs=0.2e-12)
    assert fall == pytest.approx(30e-12, abs=0.2e-12)


def test_pair_without_edges_fails():
    t, ph0, ph5, out = pair(skew=4e-12, delay_rise=40e-12, delay_fall=40e-12)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        crossing_skew(t, ph0, flat, 0.5)
    with pytest.raises(MeasureError):
        crossing_delays(t, ph0, ph5, flat, 0.5)


# OFFSET COPIES
NETLIST = """* cells
.subckt other vdd vss a
N1 b a vss vss nmos_rvt l=20n nfin=1
.ends other
.subckt outbuf vdd vss inp inn clk_out
N1 x inp vdd vdd pmos_slvt l=20n nfin=2 $ comment
N2 x inp vss vss nmos_slvt l=20n nfin=2
C1 x vss {0.15f*wfac*cfac}
.ends outbuf
"""


def test_offset_copy_gives_each_device_its_own_index():
    text, devices = offset_copy(NETLIST)
    assert devices == ["N1", "N2"]
    assert text.startswith(".subckt outbuf_offset vdd vss inp inn clk_out shift=0 index=0")
    assert "nfin=2 delvtrand={shift*(index==1)}" in text.splitlines()[1]
    assert text.splitlines()[2].endswith("delvtrand={shift*(index==2)}")
    assert "comment" not in text and "C1 x vss" in text
    assert text.rstrip().endswith(".ends outbuf_offset")


def test_offset_copy_rejects_a_missing_or_empty_cell():
    with pytest.raises(MeasureError):
        offset_copy(NETLIST.replace("outbuf", "buffer"))
    with pytest.raises(MeasureError):
        offset_copy(".subckt outbuf a b\nC1 a b 1f\n.ends outbuf\n")
    with pytest.raises(MeasureError):
        offset_copy(".subckt outbuf a b\nN1 a b b b nmos_rvt l=20n nfin=1\n")
