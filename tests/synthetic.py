"""Kicked VREF records with known answers, for the measurement tests."""

import numpy as np

PERIOD = 50e-9
VDD = 1.2


def phase(time, start, high=25e-9, edge=0.2e-9):
    """A kick phase: high for `high` from each period's start, with straight edges centred on it."""
    local = np.mod(time - start + edge / 2, PERIOD)
    rising = np.clip(local / edge, 0, 1)
    falling = np.clip((local - high) / edge, 0, 1)
    level = VDD * (rising - falling)
    level[time < start - edge / 2] = 0
    return level


def kicked_vref(time, start, drops, recovery=8e-9, settled=0.6, steps=None):
    """VREF that steps down by drops[k] at the k-th kick and recovers to settled minus a fixed residue.

    steps[k], where given, is a lasting shift that the k-th kick leaves behind.
    """
    vref = np.full_like(time, settled)
    for index, drop in enumerate(drops):
        kick = start + index * PERIOD
        after = time >= kick
        vref[after] -= drop * np.exp(-(time[after] - kick) / recovery) * (time[after] < kick + PERIOD)
        if steps is not None:
            vref[after] -= steps[index]
    return vref
