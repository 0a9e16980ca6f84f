import numpy as np
import pytest

from hubrotor import loop_steps as steps


# WINDOW
def test_two_cycle_delay_gives_the_known_limit_cycle():
    # 2 MHz moves the divider 2 ps a cycle, and a decision acts one cycle after the edge that took it
    errors, decisions = steps.window(2e6, 0, -5e-12, 0, delay=2.0, cycles=10)
    assert errors * 1e12 == pytest.approx([-5, -5, -3, -1, 1, 3, 1, -1, -3, -1, 1], abs=1e-9)
    assert list(decisions[:5]) == [-1, -1, -1, -1, 1]


def test_half_a_cycle_less_delay_halves_the_limit_cycle():
    errors, _ = steps.window(2e6, 0, -5.5e-12, 0, delay=1.5, cycles=8)
    assert errors * 1e12 == pytest.approx([-5.5, -4.5, -2.5, -0.5, 1.5, 1.5, -0.5, -0.5, 1.5], abs=1e-9)


def test_a_fast_preset_moves_the_divider_ahead():
    # 250 ppm fast is 1 ps a reference cycle, with the gains at zero
    errors, _ = steps.window(0, 0, 2e-12, 250, cycles=4)
    assert errors * 1e12 == pytest.approx([2, 1, 0, -1, -2], abs=1e-9)
    errors, _ = steps.window(0, 0, 2e-12, -250, cycles=4)
    assert errors * 1e12 == pytest.approx([2, 3, 4, 5, 6], abs=1e-9)


def test_dither_keeps_the_preset_on_average():
    errors, _ = steps.window(0, 0, -5e-12, 0, cycles=200, lsb_hz=1.6e6, fraction=0.3)
    assert abs(errors[-1] - errors[0]) < 1.6e-12
    assert np.ptp(errors) > 0.1e-12


def test_bad_inputs_fail():
    for arguments in ((3e6, 0.15e6, -10e-12, 0, 0.5), (3e6, 0.15e6, float("nan"), 0, 2.0),
                      (3e6, 0.15e6, -10e-12, 0, 4.0)):
        with pytest.raises(steps.StepError):
            steps.window(*arguments)
    with pytest.raises(steps.StepError):
        steps.window(3e6, 0.15e6, -10e-12, 0, lsb_hz=1e6, fraction=1.0)
    with pytest.raises(steps.StepError):
        steps.window(3e6, 0.15e6, -10e-12, 0, cycles=0)
    with pytest.raises(steps.StepError):
        steps.pass_rate(3e6, 0.15e6, 2.0, [], [0])


def test_detector_offset_moves_the_turning_point():
    _, centred = steps.window(0, 0, 0.5e-12, 0, cycles=2)
    _, shifted = steps.window(0, 0, 0.5e-12, 0, cycles=2, detector_offset=1e-12)
    assert list(centred) == [1, 1, 1] and list(shifted) == [-1, -1, -1]


def test_residue_moves_what_the_detector_sees():
    residue = np.array([0, 0, 3e-12, -3e-12])
    errors, decisions = steps.window(0, 0, -1e-12, 0, cycles=3, residue=residue)
    assert errors * 1e12 == pytest.approx([-1, -1, 2, -4], abs=1e-9)
    assert list(decisions) == [-1, -1, 1, -1]
    with pytest.raises(steps.StepError):
        steps.window(0, 0, -1e-12, 0, cycles=3, residue=residue[:3])


def test_rotation_residue_of_four_in_five():
    residue = steps.rotation_residue(0.0, 11, hold_after=2) * 1e12
    assert residue[:3] == pytest.approx([0, 0, 0])
    # 25 ps a rotation, levels 0, 0.8, 0.6, 0.4, 0.2 of it, centred on the mean of the nine edges in hold
    levels = np.array([0, 0.8, 0.6, 0.4, 0.2, 0, 0.8, 0.6, 0.4]) * 25
    assert residue[3:] == pytest.approx(levels - levels.mean())


def test_rotation_residue_stands_from_edge_six_by_default():
    residue = steps.rotation_residue(0.5, 11) * 1e12
    assert residue[:6] == pytest.approx(np.zeros(6))
    assert residue[6:] == pytest.approx([0, -5, -10, 10, 5, 0])
    with pytest.raises(steps.StepError):
        steps.rotation_residue(1.0, 11)


# LOCK RULE
def test_passes_reads_the_last_four_edges_net_of_the_residue():
    errors = np.array([-10, -5, 1, -1, 2, -1, 1]) * 1e-12
    decisions = [-1, -1, 1, -1, 1, -1, 1]
    assert steps.passes(errors, decisions)
    assert not steps.passes(np.r_[errors[:3], 6e-12, errors[4:]], decisions)
    residue = np.array([0, 0, 0, 10, -10, 10, -10]) * 1e-12
    assert not steps.passes(errors, decisions, residue)
    assert steps.passes(errors + residue, decisions, residue)


def test_passes_needs_two_reversals_and_a_small_last_error():
    assert steps.passes([-10e-12, -5e-12, 1e-12, -1e-12, 2e-12], [-1, -1, 1, -1, 1])
    assert not steps.passes([-10e-12, -5e-12, -3e-12, -2e-12, 2e-12], [-1, -1, -1, -1, 1])
    assert not steps.passes([-10e-12, 2e-12, -1e-12, 3e-12, 6e-12], [-1, 1, -1, 1, 1])
    assert not steps.passes([-10e-12, 2e-12, -1e-12, 3e-12, -6e-12], [-1, 1, -1, 1, -1])
    assert not steps.passes([-41e-12, 2e-12, -1e-12, 3e-12, 1e-12], [-1, 1, -1, 1, 1])
    # the decision on the last edge acts after the window, so its reversal does not count
    assert not steps.passes([-10e-12, 2e-12, 3e-12, 1e-12, -1e-12], [-1, 1, 1, 1, -1])


def test_shorter_delay_passes_more_windows():
    starts, ppms = -np.linspace(8e-12, 12e-12, 5), np.linspace(-300, 300, 13)
    today = steps.pass_rate(3e6, 0.15e6, 2.0, starts, ppms)
    shorter = steps.pass_rate(3e6, 0.15e6, 1.5, starts, ppms)
    assert today < 0.9 < shorter
