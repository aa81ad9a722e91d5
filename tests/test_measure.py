import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

from synthetic import PERIOD, VDD, kicked_vref, phase  # noqa: E402


def write(folder, name, columns):
    names = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / name, rows, header=names, comments="")


@pytest.fixture
def grid():
    return np.linspace(0, 100 * PERIOD, 100 * 500 + 1)


# KICK

def test_kick_known_answer(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    drops = np.full(90, 3e-3)
    drops[0] = 3e-3 + 2e-3 * np.exp(40e-9 / 8e-9)  # first kick leaves 2 mV more at 40 ns
    vref = kicked_vref(grid, start, drops)
    write(tmp_path, "kick.txt", {"time": grid, "vref": vref, "phk": phase(grid, start)})
    figures = measure.kick(tmp_path)
    residual = 3e-3 * np.exp(-40e-9 / 8e-9) + 2e-3
    assert figures["first_residual_mv"] == pytest.approx(1e3 * residual, rel=2e-3)
    assert figures["err_mv"] == pytest.approx(2.0, rel=2e-3)


def test_kick_worst_in_both_orders(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    recovery = np.exp(40e-9 / 8e-9)
    for late, early in ((0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)):
        drops = np.full(90, 3e-3)
        drops[20] += early * recovery
        drops[50] += late * recovery
        vref = kicked_vref(grid, start, drops)
        write(tmp_path, "kick.txt", {"time": grid, "vref": vref, "phk": phase(grid, start)})
        assert measure.kick(tmp_path)["err_mv"] == pytest.approx(0.3, rel=2e-3)


def test_kick_sign_of_first_residual(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    drops = -np.full(90, 1e-3)  # a kick that pushes VREF up reads negative
    write(tmp_path, "kick.txt", {"time": grid, "vref": kicked_vref(grid, start, drops), "phk": phase(grid, start)})
    assert measure.kick(tmp_path)["first_residual_mv"] == pytest.approx(-np.exp(-5), rel=2e-3)


def test_kick_slow_drift_against_the_settled_period(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    drops = np.full(90, 3e-3)
    steps = np.zeros(90)
    steps[:60] = 20e-6  # 20 uV a kick for 60 kicks, then settled
    vref = kicked_vref(grid, start, drops, steps=steps)
    write(tmp_path, "kick.txt", {"time": grid, "vref": vref, "phk": phase(grid, start)})
    assert measure.kick(tmp_path)["err_mv"] == pytest.approx(1.2 - 0.02, rel=2e-3)


def test_kick_that_never_settles_fails(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    drops = np.full(90, 3e-3)
    vref = kicked_vref(grid, start, drops, steps=np.full(90, 20e-6))
    write(tmp_path, "kick.txt", {"time": grid, "vref": vref, "phk": phase(grid, start)})
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.kick(tmp_path)


def test_kick_settled_within_tolerance_passes(tmp_path, grid):
    start = 10 * PERIOD + 1e-9
    drops = np.full(90, 3e-3)
    vref = kicked_vref(grid, start, drops, steps=np.full(90, 0.9e-6))  # 3.6 uV over the last five
    write(tmp_path, "kick.txt", {"time": grid, "vref": vref, "phk": phase(grid, start)})
    assert measure.kick(tmp_path)["err_mv"] == pytest.approx(1e3 * 0.9e-6 * 89, rel=2e-3)


def test_kick_needs_sixty_kicks(tmp_path, grid):
    start = 41 * PERIOD + 1e-9
    write(tmp_path, "kick.txt", {"time": grid, "vref": kicked_vref(grid, start, np.full(59, 1e-3)), "phk": phase(grid, start)})
    with pytest.raises(measure.MeasureError, match="fewer than 60"):
        measure.kick(tmp_path)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.kick(tmp_path)
    (tmp_path / "kick.txt").write_text("time v(vref) v(phk)\n0 0.6 0\n1e-9 0.6 oops\n2e-9 0.6 0\n")
    with pytest.raises(measure.MeasureError):
        measure.kick(tmp_path)
    (tmp_path / "kick.txt").write_text("time v(vref)\n0 0.6\n1e-9 0.6\n2e-9 0.6\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.kick(tmp_path)
    (tmp_path / "kick.txt").write_text("time v(vref) v(phk)\n0 0.6 0\n2e-9 0.6 0\n1e-9 0.6 0\n")
    with pytest.raises(measure.MeasureError, match="time"):
        measure.kick(tmp_path)


def test_main_fails_on_bad_input(tmp_path, capsys):
    assert measure.main(["kick", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# WAKE

def wake_tables(folder, grid, release, ready, offset, current=0.5e-3, before=0.0, ready_low=(), reference_step=0.0):
    """A wake record. before is an error that ends a period ahead of READY, and READY drops over each ready_low interval."""
    start = 1e-9
    drops = np.full(100, 3e-3)
    vref = kicked_vref(grid, start, drops)
    vref[grid < ready + 5 * PERIOD] += offset  # settling error that lasts a few kicks past READY
    vref[grid < ready - PERIOD] += before
    pd = np.where(grid < release, VDD, 0.0)
    ready_level = np.where(grid < ready, 0.0, VDD)
    for begin, end in ready_low:
        ready_level[(grid >= begin) & (grid < end)] = 0.0
    write(folder, "wake.txt", {"time": grid, "vref": vref, "ready": ready_level, "pd": pd,
                               "phk": phase(grid, start), "vdd": np.full_like(grid, VDD),
                               "idd": np.full_like(grid, -current)})
    reference = np.linspace(0, 20 * PERIOD, 20 * 500 + 1)
    steps = np.full(20, reference_step)
    write(folder, "wake_ref.txt", {"time": reference, "vref": kicked_vref(reference, start, drops[:20], steps=steps),
                                   "phk": phase(reference, start)})


def test_wake_known_answer(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0.4e-3)
    figures = measure.wake(tmp_path)
    assert figures["ready_us"] == pytest.approx(0.8, rel=1e-3)
    assert figures["err_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["vref_v"] == pytest.approx(0.6 - 3e-3 * 8e-9 / 50e-9 * (1 - np.exp(-50 / 8)), rel=1e-4)
    assert abs(figures["ref_drift_mv"]) < 1e-6


def test_wake_error_of_either_sign(tmp_path, grid):
    for offset in (0.25e-3, -0.45e-3):
        wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=offset)
        assert measure.wake(tmp_path)["err_mv"] == pytest.approx(1e3 * abs(offset), rel=1e-3)


def test_wake_error_before_ready_is_not_judged(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0.1e-3, before=5e-3)
    assert measure.wake(tmp_path)["err_mv"] == pytest.approx(0.1, rel=1e-3)


def test_wake_takes_the_first_ready_rise(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0, ready_low=[(1.5e-6, 2.0e-6)])
    figures = measure.wake(tmp_path)
    assert figures["ready_us"] == pytest.approx(0.8, rel=1e-3)


def test_wake_ignores_ready_high_before_release(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=0.1e-6, offset=0, ready_low=[(0.15e-6, 1.0e-6)])
    assert measure.wake(tmp_path)["ready_us"] == pytest.approx(0.8, rel=1e-3)


def test_wake_needs_sixty_kicks_after_ready(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=2.5e-6, offset=0)
    with pytest.raises(measure.MeasureError, match="kicks follow READY, fewer than 60"):
        measure.wake(tmp_path)


def test_wake_reference_drift_size_and_sign(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0, reference_step=0.9e-6)
    assert measure.wake(tmp_path)["ref_drift_mv"] == pytest.approx(-0.9e-3, rel=1e-3)  # falls 0.9 uV a kick


def test_wake_without_ready_fails(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=grid[-1] + 1e-9, offset=0)
    with pytest.raises(measure.MeasureError, match="READY never rises"):
        measure.wake(tmp_path)


def test_wake_reference_that_never_settles_fails(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0)
    reference = np.linspace(0, 20 * PERIOD, 20 * 500 + 1)
    drifting = kicked_vref(reference, 1e-9, np.full(20, 3e-3), steps=np.full(20, 10e-6))
    write(tmp_path, "wake_ref.txt", {"time": reference, "vref": drifting, "phk": phase(reference, 1e-9)})
    with pytest.raises(measure.MeasureError, match="reference run: VREF has not settled"):
        measure.wake(tmp_path)


def test_wake_needs_its_reference(tmp_path, grid):
    wake_tables(tmp_path, grid, release=0.2e-6, ready=1.0e-6, offset=0)
    (tmp_path / "wake_ref.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.wake(tmp_path)


# MODE CHANGES

def modes_tables(folder, pd_high, ready_high, supply=None, bumps=()):
    """A mode-change record: PD and READY high over the given intervals, VREF kicked, bumps after READY."""
    grid = np.linspace(0, 120 * PERIOD, 120 * 500 + 1)
    start = 1e-9
    drops = np.full(120, 3e-3)
    vref = kicked_vref(grid, start, drops)
    for when, size in bumps:
        vref[(grid > when) & (grid < when + PERIOD)] += size
    pd = np.zeros_like(grid)
    for begin, end in pd_high:
        pd[(grid >= begin) & (grid < end)] = VDD
    ready = np.zeros_like(grid)
    for begin, end in ready_high:
        ready[(grid >= begin) & (grid < end)] = VDD
    supply = np.full_like(grid, VDD) if supply is None else supply(grid)
    write(folder, "modes.txt", {"time": grid, "vref": vref, "ready": ready, "pd": pd,
                                "phk": phase(grid, start), "vdd": supply, "idd": np.full_like(grid, -0.5e-3)})
    reference = np.linspace(0, 20 * PERIOD, 20 * 500 + 1)
    write(folder, "wake_ref.txt", {"time": reference, "vref": kicked_vref(reference, start, drops[:20]),
                                   "phk": phase(reference, start)})


def test_modes_short_power_down(tmp_path):
    modes_tables(tmp_path, pd_high=[(0, 0.2e-6), (1.0e-6, 1.2e-6)], ready_high=[(0.6e-6, 1.0e-6), (2.0e-6, 1)],
                 bumps=[(2.5e-6 + 30e-9, 0.2e-3)])
    figures = measure.modes(tmp_path)
    assert figures["ready_us"] == pytest.approx(0.8, rel=1e-3)
    assert figures["err_mv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["ready_falls"] == 1
    assert figures["falls_after_ready"] == 0


def test_modes_supply_dip(tmp_path):
    def dip(grid):
        return np.where((grid > 1.0e-6) & (grid < 1.5e-6), 1.0, VDD)
    modes_tables(tmp_path, pd_high=[(0, 0.2e-6)], ready_high=[(0.6e-6, 1.05e-6), (2.3e-6, 1)], supply=dip)
    figures = measure.modes(tmp_path)
    assert figures["ready_us"] == pytest.approx(0.8, abs=2e-4)
    assert figures["ready_falls"] == 1


def test_modes_worst_bump_in_both_orders(tmp_path):
    for first, second in ((0.1e-3, -0.3e-3), (-0.3e-3, 0.1e-3)):
        modes_tables(tmp_path, pd_high=[(0, 0.2e-6)], ready_high=[(0.6e-6, 1)],
                     bumps=[(2.0e-6 + 30e-9, first), (4.0e-6 + 30e-9, second)])
        assert measure.modes(tmp_path)["err_mv"] == pytest.approx(0.3, rel=1e-3)


def test_modes_ready_must_return(tmp_path):
    modes_tables(tmp_path, pd_high=[(0, 0.2e-6), (1.0e-6, 1.2e-6)], ready_high=[(0.6e-6, 1.0e-6)])
    with pytest.raises(measure.MeasureError, match="READY never rises after the last release"):
        measure.modes(tmp_path)


def test_modes_needs_its_table(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.modes(tmp_path)
