import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import pipeline  # noqa: E402

VREF = 0.6
HALF = pipeline.HALF
PHASE = pipeline.PHASE
IDEAL_DB = 6.02 * pipeline.BITS + 1.76


def loop_response(gain=1.0, decap=100e-12, bandwidth=25e6):
    return lambda time: -gain / decap * np.exp(-2 * np.pi * bandwidth * time)


def tail_response(constant, decap=100e-12):
    return lambda time: -1 / decap * np.exp(-time / constant)


def ideal_sndr_db():
    samples = pipeline.full_scale_tone(VREF)
    error = np.zeros(pipeline.half_periods(pipeline.RECORD))
    return pipeline.sndr_db(pipeline.convert(samples, VREF, error).codes)


# IDEAL PIPELINE

def test_ideal_pipeline_is_ten_bits():
    assert ideal_sndr_db() == pytest.approx(IDEAL_DB, abs=0.3)


def test_zero_response_costs_nothing():
    assert pipeline.sndr_loss_db(lambda time: np.zeros_like(time), VREF) == 0


def test_ideal_transfer_is_uniform():
    steps = 16
    lsb = 2 * VREF / 2**pipeline.BITS
    ramp = -VREF + lsb * (np.arange(2**pipeline.BITS * steps) + 0.5) / steps
    codes = pipeline.convert(ramp, VREF, np.zeros(pipeline.half_periods(len(ramp)))).codes
    assert np.array_equal(codes, np.arange(len(ramp)) // steps)


# REFERENCE ERROR

def test_large_loop_response_costs_sndr():
    assert pipeline.sndr_loss_db(loop_response(gain=100), VREF) > 3


def test_slow_tail_costs_sndr():
    assert pipeline.sndr_loss_db(tail_response(400e-9), VREF) > 3


def test_unsettled_record_is_refused():
    with pytest.raises(RuntimeError):
        pipeline.sndr_loss_db(loop_response(gain=3000), VREF)


def test_swapped_thresholds_cost_sndr(monkeypatch):
    def swapped(voltage, vref):
        return np.where(voltage > -vref / 4, 1, np.where(voltage < vref / 4, -1, 0))

    ideal = ideal_sndr_db()
    monkeypatch.setattr(pipeline, "decide", swapped)
    assert ideal_sndr_db() < ideal - 20


# SUPERPOSITION

def test_earlier_draws_reach_later_residues():
    constant = 50e-9
    taps = pipeline.kernel(tail_response(constant, decap=1.0))
    charges = np.array([0, 2e-13, 0, 1e-13, 0])
    error = pipeline.reference_error(charges, taps)

    def response(lag):
        return -np.exp(-(PHASE + lag * HALF) / constant)

    expected = [
        0,
        2e-13 * response(0),
        2e-13 * response(1),
        2e-13 * response(2) + 1e-13 * response(0),
        2e-13 * response(3) + 1e-13 * response(1),
    ]
    assert error == pytest.approx(expected, rel=1e-9, abs=1e-30)


def test_first_residue_sees_the_previous_sample():
    # Both samples sit at Vref/2, so stage 1 draws C1 Vref/2 at half periods 1 and 3 and every
    # later stage decides 0 and draws nothing. Stage 1's residue is then minus the VREF error.
    constant = 50e-9
    decap = 100e-12
    samples = np.full(2, VREF / 2)
    record = pipeline.replay(samples, VREF, pipeline.kernel(tail_response(constant, decap)))

    draw = pipeline.CAPACITANCE[0] * VREF / 2
    first = draw / decap * np.exp(-PHASE / constant)
    second = draw / decap * (np.exp(-(PHASE + 2 * HALF) / constant) + np.exp(-PHASE / constant))
    assert np.all(record.decisions[1:] == 0)
    assert record.residues[0] == pytest.approx([first, second], rel=1e-9)


def stepwise(samples, vref, taps):
    """The pipeline advanced one half period at a time, each error summed from its own draws."""
    slots = pipeline.half_periods(len(samples))
    inputs = np.zeros((pipeline.STAGES + 1, len(samples)))
    inputs[0] = samples
    decisions = np.zeros((pipeline.STAGES, len(samples)), dtype=int)
    charges = np.zeros(slots)
    for slot in range(slots):
        active = [
            (stage, (slot - stage) // 2)
            for stage in range(1, pipeline.STAGES + 1)
            if slot >= stage and (slot - stage) % 2 == 0 and (slot - stage) // 2 < len(samples)
        ]
        for stage, sample in active:
            voltage = inputs[stage - 1, sample]
            decision = 1 if voltage > vref / 4 else -1 if voltage < -vref / 4 else 0
            decisions[stage - 1, sample] = decision
            charges[slot] += pipeline.CAPACITANCE[stage - 1] * (vref * abs(decision) - decision * voltage)
        error = sum(charges[slot - lag] * taps[lag] for lag in range(min(slot + 1, len(taps))))
        for stage, sample in active:
            decision = decisions[stage - 1, sample]
            inputs[stage, sample] = 2 * inputs[stage - 1, sample] - decision * (vref + error)
    return decisions, inputs[1:]


@pytest.mark.parametrize("response", [loop_response(gain=300), tail_response(400e-9)])
def test_replay_follows_the_pipeline_step_by_step(response):
    length = 64
    samples = VREF * np.sin(2 * np.pi * 5 * np.arange(length) / length + 0.3)
    taps = pipeline.kernel(response)
    record = pipeline.replay(samples, VREF, taps)
    decisions, residues = stepwise(samples, VREF, taps)
    assert np.array_equal(record.decisions, decisions)
    assert record.residues == pytest.approx(residues, rel=1e-9, abs=1e-12)


# SNDR OF A RECORD

def coherent(cycles, amplitude=1.0, phase=0.0):
    index = np.arange(pipeline.RECORD)
    return amplitude * np.sin(2 * np.pi * cycles * index / pipeline.RECORD + phase)


def test_sndr_of_a_tone_and_a_small_tone():
    record = 0.25 + coherent(pipeline.CYCLES) + coherent(3001, amplitude=1e-3, phase=1.0)
    assert pipeline.sndr_db(record) == pytest.approx(60.0, abs=1e-6)


def test_sndr_of_a_tone_and_its_harmonics():
    record = coherent(pipeline.CYCLES) + coherent(2 * pipeline.CYCLES, 3e-4) + coherent(3 * pipeline.CYCLES, 4e-4)
    assert pipeline.sndr_db(record) == pytest.approx(20 * np.log10(1 / 5e-4), abs=1e-6)


def test_sndr_of_a_tone_in_noise():
    noise = np.random.default_rng(7).normal(0, 1e-3, pipeline.RECORD)
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert pipeline.sndr_db(coherent(pipeline.CYCLES) + noise) == pytest.approx(expected, abs=0.01)


# GARBLED INPUTS

@pytest.mark.parametrize(
    "response",
    [
        lambda time: np.full_like(time, np.nan),
        lambda time: -1e10,
        lambda time: -1e10 * np.exp(-time / 25e-9)[:-1],
        lambda time: np.full_like(time, -1e10),
    ],
    ids=["nan", "scalar", "short", "undecayed"],
)
def test_bad_response_is_refused(response):
    with pytest.raises(ValueError):
        pipeline.sndr_loss_db(response, VREF)


@pytest.mark.parametrize("vref", [np.nan, 0.0, -0.6])
def test_bad_vref_is_refused(vref):
    with pytest.raises(ValueError):
        pipeline.sndr_loss_db(loop_response(), vref)


@pytest.mark.parametrize(
    "record",
    [coherent(pipeline.CYCLES)[:-1], np.append(coherent(pipeline.CYCLES), 0.0), coherent(pipeline.CYCLES)[::2]],
    ids=["one short", "one long", "half"],
)
def test_record_of_wrong_length_is_refused(record):
    with pytest.raises(ValueError):
        pipeline.sndr_db(record)


def test_record_with_nan_is_refused():
    record = coherent(pipeline.CYCLES)
    record[100] = np.nan
    with pytest.raises(ValueError):
        pipeline.sndr_db(record)


def test_error_of_wrong_length_is_refused():
    samples = pipeline.full_scale_tone(VREF)
    with pytest.raises(ValueError):
        pipeline.convert(samples, VREF, np.zeros(pipeline.half_periods(pipeline.RECORD) - 1))
