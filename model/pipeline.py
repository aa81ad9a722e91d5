from dataclasses import dataclass

import numpy as np
from scipy import signal

PERIOD = 50e-9  # 20 MS/s
HALF = PERIOD / 2
PHASE = 22e-9  # amplifying part of each half period, as in the kick bench
BITS = 10
RECORD = 2**14
CYCLES = 1999  # odd, so coprime with the record

# Sampling capacitors halve down to the fourth stage and then stay at 35 fF. A stage draws
# C (Vref |d| - d Vi) from VREF, at most 0.75 C Vref, so the eight stages together draw at most
# 0.30 pC in a period at 0.6 V, which is the kick bench's discharged 0.5 pF.
CAPACITANCE = np.array([280, 140, 70, 35, 35, 35, 35, 35]) * 1e-15
STAGES = len(CAPACITANCE)

# The response is cut 5 us after the draw, and it must have fallen below 1e-3 of its peak over
# the last tenth of that span. A slower tail is refused because cutting it would hide its error.
SPAN = 5e-6
DECAY = 1e-3

ITERATIONS = 100
TOLERANCE = 1e-12  # of vref


@dataclass
class Record:
    codes: np.ndarray
    decisions: np.ndarray  # stage by sample
    residues: np.ndarray  # stage by sample
    charges: np.ndarray  # drawn from VREF in each half period


# STAGE

def decide(voltage, vref):
    return np.where(voltage > vref / 4, 1, np.where(voltage < -vref / 4, -1, 0))


def residue(voltage, decision, reference):
    return 2 * voltage - decision * reference


def charge(voltage, decision, vref, capacitance):
    return capacitance * (vref * np.abs(decision) - decision * voltage)


def flash(voltage, vref):
    return np.digitize(voltage, [-vref / 2, 0, vref / 2])


def correct(decisions, levels):
    weights = 2 ** (BITS - 1 - np.arange(1, STAGES + 1))
    return 2 ** (BITS - 1) + weights @ decisions + levels - 2  # offset binary, 0 to 1023


# PIPELINE

def half_periods(length):
    return 2 * length + STAGES


def convert(samples, vref, error):
    """Convert samples with VREF off by error[k] at the end of the phase in half period k.

    Stage 1 samples sample n in half period 2n, and stage s amplifies it in half period 2n + s,
    so neighbouring stages amplify in alternate phases. The comparators and the flash use the
    settled VREF, since the stages' redundancy absorbs a kick on their thresholds.
    """
    samples = np.asarray(samples, dtype=float)
    error = np.asarray(error, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a finite one-dimensional record")
    length = len(samples)
    if error.shape != (half_periods(length),) or not np.all(np.isfinite(error)):
        raise ValueError(f"error must hold {half_periods(length)} finite half periods")

    decisions = np.empty((STAGES, length), dtype=int)
    residues = np.empty((STAGES, length))
    charges = np.zeros(half_periods(length))
    voltage = samples
    for stage, capacitance in enumerate(CAPACITANCE, start=1):
        amplifying = slice(stage, stage + 2 * length, 2)
        decision = decide(voltage, vref)
        charges[amplifying] += charge(voltage, decision, vref, capacitance)
        voltage = residue(voltage, decision, vref + error[amplifying])
        decisions[stage - 1] = decision
        residues[stage - 1] = voltage

    codes = correct(decisions, flash(voltage, vref))
    return Record(codes, decisions, residues, charges)


# REFERENCE ERROR

def kernel(response):
    """The response at PHASE + i HALF, the time from a draw at the start of an amplification
    phase to the end of the phase i half periods later."""
    times = PHASE + HALF * np.arange(round(SPAN / HALF))
    values = np.asarray(response(times), dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ValueError("the VREF response must give one finite value at each time")
    tail = values[-len(values) // 10:]
    if np.max(np.abs(tail)) > DECAY * np.max(np.abs(values)):
        raise ValueError(f"the VREF response has not decayed within {SPAN * 1e6:g} us")
    return values


def reference_error(charges, taps):
    return signal.convolve(charges, taps)[: len(charges)]


def replay(samples, vref, taps):
    """Convert samples with every draw's kick on VREF.

    The draws depend on residues that earlier draws have already moved, so the record is
    converted again with the error of the last pass until that error stops changing. Every draw
    is set by residues of earlier half periods, so there is exactly one such fixed point. A
    response some hundreds of times a real buffer's keeps flipping decisions and is refused.
    """
    error = np.zeros(half_periods(len(samples)))
    for _ in range(ITERATIONS):
        record = convert(samples, vref, error)
        update = reference_error(record.charges, taps)
        if np.max(np.abs(update - error)) <= TOLERANCE * vref:
            return record
        error = update
    raise RuntimeError(f"the kicked record did not settle in {ITERATIONS} passes")


# SPECTRUM

def full_scale_tone(vref):
    return vref * np.sin(2 * np.pi * CYCLES * np.arange(RECORD) / RECORD)


def sndr_db(record):
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD,) or not np.all(np.isfinite(record)):
        raise ValueError(f"the record must hold {RECORD} finite samples")

    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:-1] *= 2  # one-sided
    tone = power[CYCLES]
    rest = power[1:].sum() - tone  # DC left out
    return 10 * np.log10(tone / rest)


def sndr_loss_db(response, vref):
    if not np.isfinite(vref) or vref <= 0:
        raise ValueError("vref must be a positive voltage")
    samples = full_scale_tone(vref)
    ideal = convert(samples, vref, np.zeros(half_periods(RECORD)))
    kicked = replay(samples, vref, kernel(response))
    return sndr_db(ideal.codes) - sndr_db(kicked.codes)
