import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ramp_check  # noqa: E402

from synthetic import PERIOD, VDD, kicked_vref, phase  # noqa: E402

KICKS = 120
TIME = np.linspace(0, KICKS * PERIOD, KICKS * 500 + 1)
START = 1e-9
DROPS = np.full(KICKS, 3e-3)


def table(vref, ready_at, supply=None):
    return {"time": TIME, "vref": vref, "ready": np.where(TIME >= ready_at, VDD, 0.0),
            "vdd": np.full_like(TIME, VDD) if supply is None else supply, "phk": phase(TIME, START)}


def settling(offset_mv, tau=0.5e-6):
    """Kicked VREF that starts offset_mv away from its settled period and settles with time constant tau."""
    return kicked_vref(TIME, START, DROPS) + 1e-3 * offset_mv * np.exp(-TIME / tau)


def sample(vref, when):
    """VREF 40 ns after the first kick at or after the given time."""
    kick = START + np.ceil((when - START) / PERIOD) * PERIOD
    return float(np.interp(kick + 40e-9, TIME, vref))


def test_known_answer():
    vref = settling(5.0)
    figures = ramp_check.judge(table(vref, ready_at=0.5e-6))
    settled = sample(vref, TIME[-1] - PERIOD)
    assert figures["ready_us"] == pytest.approx(0.5, rel=1e-3)
    assert figures["error_at_ready_mv"] == pytest.approx(1e3 * (sample(vref, 0.5e-6) - settled), rel=1e-4)
    assert figures["error_at_ready_mv"] == pytest.approx(5.0 * np.exp(-(0.5e-6 + 41e-9) / 0.5e-6), rel=2e-2)
    assert not figures["passed"]


def test_ready_after_settling_passes():
    figures = ramp_check.judge(table(settling(5.0), ready_at=2.5e-6))
    assert figures["worst_error_mv"] < 0.5
    assert figures["passed"]


def test_worst_error_of_either_sign_and_order():
    for first, second in ((0.3, -0.7), (-0.7, 0.3)):
        vref = kicked_vref(TIME, START, DROPS)
        vref[(TIME > 2.0e-6) & (TIME < 2.0e-6 + PERIOD)] += 1e-3 * first
        vref[(TIME > 3.0e-6) & (TIME < 3.0e-6 + PERIOD)] += 1e-3 * second
        figures = ramp_check.judge(table(vref, ready_at=0.2e-6))
        assert figures["worst_error_mv"] == pytest.approx(0.7, rel=1e-6)
        assert not figures["passed"]


def test_ready_threshold_from_the_settled_supply():
    supply = VDD * np.clip(TIME / 1e-6, 0, 1)  # the first sample is 0 V
    figures = ramp_check.judge(table(settling(0.0), ready_at=1.5e-6, supply=supply))
    assert figures["ready_us"] == pytest.approx(1.5, rel=1e-3)
    assert figures["supply_at_ready_v"] == pytest.approx(VDD)


def test_needs_sixty_kicks_after_ready():
    with pytest.raises(ramp_check.CheckError, match="kicks follow READY, fewer than 60"):
        ramp_check.judge(table(settling(0.0), ready_at=4.0e-6))


def test_ready_never_rises():
    with pytest.raises(ramp_check.CheckError, match="never rises"):
        ramp_check.judge(table(settling(0.0), ready_at=1.0))


def test_run_that_never_settles_fails():
    vref = kicked_vref(TIME, START, DROPS, steps=np.full(KICKS, 10e-6))
    with pytest.raises(ramp_check.CheckError, match="not settled"):
        ramp_check.judge(table(vref, ready_at=0.2e-6))


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(ramp_check.CheckError, match="missing"):
        ramp_check.read_table(tmp_path / "ramp.txt")
    (tmp_path / "ramp.txt").write_text("time v(vref) v(ready) v(vdd) v(phk)\n0 0.6 0\n")
    with pytest.raises(ramp_check.CheckError):
        ramp_check.read_table(tmp_path / "ramp.txt")
    (tmp_path / "ramp.txt").write_text("time v(vref) v(ready) v(vdd) v(phk)\n" + "0 0.6 zero 1.2 0\n" * 20)
    with pytest.raises(ramp_check.CheckError):
        ramp_check.read_table(tmp_path / "ramp.txt")


def fake_ngspice(monkeypatch, status, log):
    class Finished:
        returncode = status

    def run(*args, stdout, **kwargs):
        stdout.write(log)
        return Finished()

    monkeypatch.setattr(ramp_check.subprocess, "run", run)


def test_dead_sequencer_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 0, "Message: d_cosim failed to load simulation binary tafra_seq_cosim.so.\n")
    with pytest.raises(ramp_check.CheckError, match="could not load the sequencer"):
        ramp_check.simulate(tmp_path)


def test_failed_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 1, "Error: no such vector vref\n")
    with pytest.raises(ramp_check.CheckError, match="ngspice failed"):
        ramp_check.simulate(tmp_path)


def test_library_from_older_rtl_is_not_current(tmp_path):
    source = tmp_path / "tafra_seq.sv"
    library = tmp_path / "tafra_seq_cosim.so"
    source.write_text("module tafra_seq; endmodule\n")
    library.write_text("built")
    os.utime(library, (1_000_000, 1_000_000))
    os.utime(source, (2_000_000, 2_000_000))
    assert not ramp_check.is_current(library, [source])
    os.utime(library, (3_000_000, 3_000_000))
    assert ramp_check.is_current(library, [source])
    library.unlink()
    assert not ramp_check.is_current(library, [source])
