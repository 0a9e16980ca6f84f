import numpy as np
import pytest

from hubrotor.benches import loop


def edges_of(text, vdd):
    values = [float(word) for word in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == vdd)]
    falls = times[1:][(levels[:-1] == vdd) & (levels[1:] == 0)]
    return rises, falls


# REFERENCE TIMING
def test_edge_time_fast_then_reference_period():
    fast = loop.FAST_CYCLES
    assert loop.edge_time(fast) - loop.edge_time(fast - 1) == pytest.approx(loop.FAST_PERIOD)
    assert loop.edge_time(fast + 1) - loop.edge_time(fast) == pytest.approx(loop.T_REF)


def test_shift_moves_only_later_edges():
    shift = 0.3e-9
    assert loop.edge_time(loop.SHIFT_CYCLE, loop.SHIFT_CYCLE, shift) == loop.edge_time(loop.SHIFT_CYCLE)
    moved = loop.edge_time(loop.SHIFT_CYCLE + 1, loop.SHIFT_CYCLE, shift) - loop.edge_time(loop.SHIFT_CYCLE + 1)
    assert moved == pytest.approx(shift)


@pytest.mark.parametrize("shift", [-1.2e-9, 0.7e-9])
def test_reference_source_stretches_one_low_half(shift):
    rises, falls = edges_of(loop.reference_source(loop.SHIFT_CYCLE + 3, 0.7, loop.SHIFT_CYCLE, shift), 0.7)
    lows = rises[1:] - falls[:rises.size - 1]
    highs = falls - rises[:falls.size]
    stretched = np.nonzero(np.abs(np.diff(lows)) > 1e-12)[0]
    assert lows[loop.SHIFT_CYCLE] == pytest.approx(loop.T_REF / 2 + shift, abs=1e-15)
    assert np.allclose(highs[loop.FAST_CYCLES:], loop.T_REF / 2)
    assert stretched.size in (1, 2)


def test_reference_source_refuses_a_shift_with_no_low_time():
    with pytest.raises(loop.LoopError):
        loop.reference_source(loop.SHIFT_CYCLE + 2, 0.7, loop.SHIFT_CYCLE, -2.1e-9)


# PHASE OF THE DIVIDER
def phase_run(first_div, f_dco, vdd=0.7, step=1e-12):
    """Ideal waveforms of a phase run: reference edges, ph0 at f_dco from the enable, divider every 16 cycles."""
    stop = loop.edge_time(loop.SHIFT_CYCLE) + loop.PHASE_END
    t = np.arange(0.0, stop, step)

    def clock(edges, high):
        wave = np.zeros_like(t)
        for edge in edges:
            wave[(t >= edge) & (t < edge + high)] = vdd
        return wave

    refs = [loop.edge_time(cycle) + 20e-12 for cycle in range(loop.SHIFT_CYCLE + 3) if loop.edge_time(cycle) < stop]
    ph0 = loop.enable_time() + np.arange(0, stop * f_dco) / f_dco
    div = first_div + np.arange(0, 4) * loop.RATIO / f_dco
    return t, {"ref": clock(refs, 0.4e-9), "ph0": clock(ph0, 0.4 / f_dco), "div": clock(div, 1e-9)}


def test_shift_puts_the_divider_ahead_by_the_error():
    f_dco = 4.0e9
    first_div = loop.edge_time(loop.FAST_CYCLES) + 2.1e-9
    t, waves = phase_run(first_div, f_dco)
    shift, f_phase = loop.shift_for(t, waves, 0.7, f_dco)
    assert f_phase == pytest.approx(f_dco, rel=1e-3)
    target = loop.edge_time(loop.CLOSE_CYCLE + 1) + 20e-12 + shift
    divider = first_div + np.arange(0, 20) * loop.RATIO / f_dco
    nearest = divider[np.argmin(np.abs(divider - target))]
    assert nearest - target == pytest.approx(-loop.START_ERROR, abs=1.5e-12)


def test_shift_scales_to_a_slower_locked_frequency():
    t, waves = phase_run(loop.edge_time(loop.FAST_CYCLES) + 2.1e-9, 4.01e9)
    fast, _ = loop.shift_for(t, waves, 0.7, 4.01e9)
    slow, _ = loop.shift_for(t, waves, 0.7, 4.0e9)
    assert slow != pytest.approx(fast, abs=1e-12)


def test_shift_needs_a_divider_edge():
    t, waves = phase_run(1.0, 4.0e9)
    with pytest.raises(loop.LoopError):
        loop.shift_for(t, waves, 0.7, 4.0e9)
