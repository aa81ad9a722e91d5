#!/usr/bin/env python3
"""Kick and wake figures of the Tafra benches, from the tables that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

KICK_DELAY = 40e-9  # VREF is judged this long after each kick
LEAST_KICKS = 60
SETTLED_KICKS = 5  # the last kicks of a run that must agree
SETTLED_TOLERANCE = 5e-6  # 1 % of the 0.5 mV kick limit


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by position."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) != len(columns):
        raise MeasureError(f"{path} has the columns {names}, not {len(columns)}: {columns}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


# EVENTS

def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level, linearly interpolated."""
    sign = 1 if rising else -1
    above = sign * (signal - level) >= 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def value_at(time, signal, when):
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    return np.interp(when, time, signal)


def kick_times(table):
    """Rising edges of the kick phase: each one connects the discharged capacitor to VREF."""
    phase = table["phk"]
    edges = crossings(table["time"], phase, 0.5 * (phase.max() + phase.min()))
    if len(edges) < 2:
        raise MeasureError("the kick phase has fewer than two rising edges")
    return edges


# KICK

def settled_samples(time, vref, edges, delay=KICK_DELAY):
    """VREF delay after each kick, and the last of them once the final kicks agree.

    A run whose last SETTLED_KICKS samples spread by more than SETTLED_TOLERANCE has not reached its
    periodic steady state, so nothing can be judged against it.
    """
    edges = edges[edges + delay <= time[-1]]
    if len(edges) < SETTLED_KICKS:
        raise MeasureError(f"only {len(edges)} whole kicks, fewer than {SETTLED_KICKS}")
    samples = value_at(time, vref, edges + delay)
    final = samples[-SETTLED_KICKS:]
    spread = np.max(final) - np.min(final)
    if spread > SETTLED_TOLERANCE:
        raise MeasureError(f"VREF has not settled: its last {SETTLED_KICKS} kicks spread by "
                           f"{1e3 * spread:.4f} mV, more than {1e3 * SETTLED_TOLERANCE:.4f} mV")
    return edges, samples, samples[-1]


def periodic_error(time, vref, edges, delay=KICK_DELAY):
    """Largest distance of VREF, delay after each kick, from the same phase of the settled period."""
    edges, samples, settled = settled_samples(time, vref, edges, delay)
    if len(edges) < LEAST_KICKS:
        raise MeasureError(f"only {len(edges)} kicks can be judged, fewer than {LEAST_KICKS}")
    return np.max(np.abs(samples - settled))


def first_residual(time, vref, edges, delay=KICK_DELAY):
    """VREF just before the first kick less VREF delay after it."""
    first = edges[0]
    return value_at(time, vref, first - 0.5e-9)[0] - value_at(time, vref, first + delay)[0]


def kick(folder):
    table = read_table(folder / "kick.txt", ["time", "vref", "phk"])
    edges = kick_times(table)
    return {
        "err_mv": 1e3 * periodic_error(table["time"], table["vref"], edges),
        "first_residual_mv": 1e3 * first_residual(table["time"], table["vref"], edges),
    }


# WAKE

def ready_time(table):
    """PD release and READY rise, each at half its own swing."""
    time, supply = table["time"], table["vdd"]
    half = 0.5 * np.median(supply)
    releases = crossings(time, table["pd"], half, rising=False)
    if len(releases) == 0:
        raise MeasureError("PD is never released")
    rises = crossings(time, table["ready"], half)
    rises = rises[rises > releases[0]]
    if len(rises) == 0:
        raise MeasureError("READY never rises after PD is released")
    return releases[0], rises[0]


def settled_reference(reference, delay=KICK_DELAY):
    """VREF delay after the reference run's last kick, and its change over that last period."""
    try:
        _, samples, settled = settled_samples(reference["time"], reference["vref"], kick_times(reference), delay)
    except MeasureError as error:
        raise MeasureError(f"reference run: {error}") from None
    return settled, samples[-1] - samples[-2]


def hold_error(run, reference, ready):
    """Kicks from READY on, their largest VREF distance from the reference's settled period, and its drift."""
    steady, reference_drift = settled_reference(reference)
    time = run["time"]
    edges = kick_times(run)
    judged = edges[(edges >= ready) & (edges + KICK_DELAY <= time[-1])]
    if len(judged) < LEAST_KICKS:
        raise MeasureError(f"only {len(judged)} kicks follow READY, fewer than {LEAST_KICKS}")
    error = np.max(np.abs(value_at(time, run["vref"], judged + KICK_DELAY) - steady))
    return judged, error, reference_drift


def wake(folder):
    run = read_table(folder / "wake.txt", ["time", "vref", "ready", "pd", "phk", "vdd", "idd"])
    reference = read_table(folder / "wake_ref.txt", ["time", "vref", "phk"])
    time, vref = run["time"], run["vref"]
    release, ready = ready_time(run)

    judged, error, reference_drift = hold_error(run, reference, ready)

    # Power over whole periods after READY; ngspice's source current flows into the source.
    start, stop = judged[0], judged[-1]
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[inside], [stop]))
    power = -value_at(time, run["vdd"] * run["idd"], window)
    average_power = np.trapezoid(power, window) / (stop - start)

    last_period = (time >= judged[-2]) & (time <= judged[-1])
    return {
        "ready_us": 1e6 * (ready - release),
        "err_mv": 1e3 * error,
        "power_mw": 1e3 * average_power,
        "vref_v": float(np.mean(vref[last_period])),
        "ref_drift_mv": 1e3 * reference_drift,
    }


# MODE CHANGES

def modes(folder):
    """READY and VREF after the last PD release or supply recovery of a mode-change run."""
    run = read_table(folder / "modes.txt", ["time", "vref", "ready", "pd", "phk", "vdd", "idd"])
    reference = read_table(folder / "wake_ref.txt", ["time", "vref", "phk"])
    time, supply = run["time"], run["vdd"]
    nominal = supply[0]
    half = 0.5 * nominal

    releases = crossings(time, run["pd"], half, rising=False)
    if len(releases) == 0:
        raise MeasureError("PD is never released")
    events = list(releases)
    lowest = supply.min()
    if nominal - lowest > 0.05:
        recoveries = crossings(time, supply, 0.5 * (lowest + nominal))
        if len(recoveries) == 0:
            raise MeasureError("the supply never recovers from its dip")
        events.append(recoveries[-1])
    last_event = max(events)

    rises = crossings(time, run["ready"], half)
    falls = crossings(time, run["ready"], half, rising=False)
    final_rises = rises[rises > last_event]
    if len(final_rises) == 0:
        raise MeasureError("READY never rises after the last release")
    ready = final_rises[0]

    _, error, _ = hold_error(run, reference, ready)
    return {
        "ready_us": 1e6 * (ready - last_event),
        "err_mv": 1e3 * error,
        "ready_falls": float(np.sum((falls > rises[0]) & (falls < ready))),
        "falls_after_ready": float(np.sum(falls > ready)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["kick", "wake", "modes"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        figures = {"kick": kick, "wake": wake, "modes": modes}[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
