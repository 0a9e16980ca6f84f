import numpy as np
import pytest

from hubrotor import loop_steps as steps
from hubrotor.benches import loop

MODULUS = 1000
RESTART = 500
A_HOLD = 800
ROTATION_PS = 25.0                     # a tenth of the DCO period at 4 GHz


def carries(start, a_value, count):
    """Carries of hubrotor_modulator, whose accumulator adds A modulo 1000 each cycle from start."""
    phase, out = start, []
    for _ in range(count):
        phase += a_value
        out.append(int(phase >= MODULUS))
        phase %= MODULUS
    return np.array(out)


def hold_record(start, cycles=11, hold_write=2):
    """rot read after each window edge from the first, with hold written on edge hold_write. A reaches AMAX on
    the next edge, where the accumulator holds start, the first carry comes an edge later and rot follows it
    by a cycle."""
    first = hold_write + 2
    record = np.zeros(cycles, dtype=int)
    record[first:] = carries(start, A_HOLD, cycles - first)
    return record


def uncentred_residue(start, count):
    """0.8 m less the rotations after m cycles of feed-forward, in rotations."""
    done = np.r_[0, np.cumsum(carries(start, A_HOLD, count - 1))]
    return A_HOLD / MODULUS * np.arange(count) - done


# RESTART AT HOLD ENTRY
def test_restart_gives_the_centred_staircase():
    assert uncentred_residue(RESTART, 5) * ROTATION_PS == pytest.approx([0, -5, -10, 10, 5])
    assert uncentred_residue(RESTART, 10).mean() == pytest.approx(0)


def test_leftover_state_moves_the_mean():
    # from 0 or 900 the residue sits 0.4 of a rotation off the phase before entry, from 400 to 599 it does not
    assert uncentred_residue(0, 10).mean() * ROTATION_PS == pytest.approx(10)
    assert uncentred_residue(900, 10).mean() * ROTATION_PS == pytest.approx(-10)
    for start in (400, 599):
        assert uncentred_residue(start, 10).mean() == pytest.approx(0)


# BENCH REBUILD AND STEP MODEL
def test_bench_rebuilds_the_restart_from_rot():
    record = hold_record(RESTART)
    assert list(record) == [0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1]
    residue = loop.rotation_residue(record, period=250e-12) * 1e12
    assert residue[:6] == pytest.approx([0] * 6)
    assert residue[6:] == pytest.approx([-5, -10, 10, 5, 0])


def test_step_model_follows_the_restart():
    levels = uncentred_residue(RESTART, 6) * ROTATION_PS
    residue = steps.rotation_residue(RESTART / MODULUS, 11) * 1e12
    assert residue[:6] == pytest.approx([0] * 6)
    assert residue[6:] == pytest.approx(levels - levels.mean())
    # the bench's own rebuild from the rotations, edges 1 to 11
    bench = loop.rotation_residue(hold_record(RESTART), period=250e-12) * 1e12
    assert residue[1:] == pytest.approx(bench)
    moved = steps.rotation_residue(0.0, 11) * 1e12
    assert not np.allclose(moved, residue)
