from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, buffer, noise

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 0.15e-3  # the specification's model agreement, V

# Kit-like values at tt, rounded; the tests that need exact answers change them.
TYPICAL = buffer.Buffer(gm1=0.46e-3, tau1=0.75e-9, g1=1.6e-6, c1=85e-15, gm2=3.7e-3, go=0.46e-3,
                        cgd=30e-15, rz=11.8e3, cc=1.8e-12, cl=101e-12)


def recorded_case():
    values = bench.read_parameters(CASES / "model_buffer_tt.txt")
    kick = {name: values.pop(name) for name in ("vref", "capacitance", "phase")}
    time, deviation = np.loadtxt(CASES / "model_kick_tt.txt", unpack=True)
    return buffer.Buffer(**values), kick, time, deviation


# RECORDED TRANSISTOR KICK

def test_model_agrees_with_the_recorded_kick():
    model, kick, time, deviation = recorded_case()
    difference = bench.worst_difference(time, deviation, lambda t: buffer.kick(model, t, **kick))
    assert difference < LIMIT


@pytest.mark.parametrize("scale", [0, 2, -1], ids=["zero", "doubled", "flipped"])
def test_bad_models_fail_the_recorded_kick(scale):
    model, kick, time, deviation = recorded_case()
    difference = bench.worst_difference(time, deviation, lambda t: scale * buffer.kick(model, t, **kick))
    assert difference > LIMIT


# COMPARISON

def bump(time, where, height, width=1e-9):
    return height * np.clip(1 - np.abs(time - where) / width, 0, None)


def record():
    time = np.linspace(0, 60e-9, 1201)
    return time, 0.5e-3 * np.exp(-time / 12e-9) * np.cos(2 * np.pi * time / 40e-9)


def test_comparison_known_answer():
    time, deviation = record()
    exact = bench.worst_difference(time, deviation, lambda t: np.interp(t, time, deviation))
    assert exact == pytest.approx(0, abs=1e-12)

    model = lambda t: np.interp(t, time, deviation) + bump(t, 23e-9, 0.2e-3)  # noqa: E731
    assert bench.worst_difference(time, deviation, model) == pytest.approx(0.2e-3, rel=1e-9)


def test_comparison_finds_the_worst_in_both_orders():
    time, deviation = record()
    for early, late in ((0.1e-3, -0.3e-3), (-0.3e-3, 0.1e-3)):
        model = lambda t: (np.interp(t, time, deviation)  # noqa: E731
                           + bump(t, 12e-9, early) + bump(t, 37e-9, late))
        assert bench.worst_difference(time, deviation, model) == pytest.approx(0.3e-3, rel=1e-9)


def test_comparison_window_edges():
    time, deviation = record()
    at_end = lambda t: np.interp(t, time, deviation) + bump(t, 40e-9, 0.2e-3, width=0.05e-9)  # noqa: E731
    assert bench.worst_difference(time, deviation, at_end) == pytest.approx(0.2e-3, rel=1e-9)
    outside = lambda t: (np.interp(t, time, deviation)  # noqa: E731
                         + bump(t, 8e-9, 1e-3, width=1.5e-9) + bump(t, 42e-9, 1e-3, width=1.5e-9))
    assert bench.worst_difference(time, deviation, outside) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("case", ["missing", "empty", "nan", "unequal", "falling", "short", "model_nan",
                                  "model_shape"])
def test_comparison_refuses_bad_input(case):
    time, deviation = record()
    model = lambda t: np.interp(t, time, deviation)  # noqa: E731
    if case == "missing":
        deviation = None
    elif case == "empty":
        time, deviation = np.array([]), np.array([])
    elif case == "nan":
        deviation = deviation.copy()
        deviation[600] = np.nan
    elif case == "unequal":
        deviation = deviation[:-1]
    elif case == "falling":
        time = time[::-1]
    elif case == "short":
        time, deviation = time[:700], deviation[:700]  # ends at 35 ns
    elif case == "model_nan":
        model = lambda t: np.full_like(t, np.nan)  # noqa: E731
    elif case == "model_shape":
        model = lambda t: np.zeros(3)  # noqa: E731
    with pytest.raises(bench.BenchError):
        bench.worst_difference(time, deviation, model)


# MODEL PROPERTIES

def test_open_loop_single_pole():
    # No loop and a nulling resistor so large that only go and cl are left at VREF.
    open_loop = replace(TYPICAL, gm1=0, gm2=0, cgd=0, rz=1e18)
    frequency = np.logspace(3, 9, 13)
    resistance, capacitance = 1 / open_loop.go, open_loop.cl
    expected = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    assert buffer.output_impedance(open_loop, frequency) == pytest.approx(expected, rel=1e-6)


def test_closed_loop_dc_impedance():
    b = TYPICAL
    expected = 1 / (b.go + b.gm1 * b.gm2 / b.g1)
    assert buffer.output_impedance(b, 1e-3)[0].real == pytest.approx(expected, rel=1e-6)
    assert buffer.input_gain(b, 1e-3)[0].real == pytest.approx(1 / (1 + b.go * b.g1 / (b.gm1 * b.gm2)), rel=1e-6)


def test_charge_response_steps_by_the_load():
    # Without cgd the zero node has only cc, so it follows VREF and a charge sees cl alone.
    b = replace(TYPICAL, cgd=0)
    response = buffer.charge_response(b)
    assert response(np.array([0.0]))[0] == pytest.approx(-1 / b.cl, rel=1e-9)
    assert np.all(np.isfinite(response(np.linspace(0, 1e-6, 11))))
    with pytest.raises(ValueError):
        response(np.array([-1e-9]))


def test_kick_draws_cs_times_vref():
    # A capacitor far below the load barely changes it, so the kick is its charge Cs VREF times
    # the response to one coulomb, during the phase and after it.
    capacitance, vref = 1e-18, 0.6
    time = np.linspace(0, 60e-9, 61)
    kick = buffer.kick(TYPICAL, time, vref, capacitance, phase=22e-9)
    expected = capacitance * vref * buffer.charge_response(TYPICAL)(time)
    assert kick == pytest.approx(expected, rel=1e-5, abs=1e-6 * np.max(np.abs(expected)))

    b = replace(TYPICAL, cgd=0)
    first = buffer.kick(b, np.array([0.0]), vref, 0.5e-12, phase=22e-9)[0]
    assert first == pytest.approx(-vref * 0.5e-12 / (b.cl + 0.5e-12), rel=1e-9)


def test_parameters_from_ac_of_a_known_buffer():
    b = TYPICAL
    frequency = np.logspace(3, 9, 61)
    admittance = [buffer.matrices(b)[1] + 2j * np.pi * f * buffer.matrices(b)[0] for f in frequency]
    free_of_vref = [buffer.STAGE1, buffer.ZERO, buffer.FIRST]
    free_of_stage = [buffer.ZERO, buffer.VREF, buffer.FIRST]
    stage_v, vref_hold_i, vref_v, stage_hold_i = [], [], [], []
    for matrix in admittance:
        # 1 A into stage1 with VREF held; the hold takes what the devices push into VREF.
        state = np.linalg.solve(matrix[np.ix_(free_of_vref, free_of_vref)], [1, 0, 0])
        stage_v.append(state[0])
        vref_hold_i.append(-matrix[buffer.VREF, free_of_vref] @ state)
        # 1 A into VREF with stage1 held.
        state = np.linalg.solve(matrix[np.ix_(free_of_stage, free_of_stage)], [0, 1, 0])
        vref_v.append(state[1])
        stage_hold_i.append(-matrix[buffer.STAGE1, free_of_stage] @ state)
    ac = {"frequency": frequency, "stage_v": np.array(stage_v), "vref_hold_i": np.array(vref_hold_i),
          "vref_v": np.array(vref_v), "stage_hold_i": np.array(stage_hold_i)}

    found = buffer.from_simulation(b.rz, b.cc, ac)
    for name, value in vars(b).items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-6, abs=0), name


def test_phase_margin_of_a_dominant_pole_loop():
    # With a large cc, rz at 1/gm2 and no other delay, the loop gain near its crossing is
    # gm1 gm2 / (s cc (gm2 + go + s cl)).
    b = replace(TYPICAL, tau1=1e-15, cc=1e-9, c1=1e-18, cgd=0, rz=1 / TYPICAL.gm2)
    frequency, margin = buffer.phase_margin(b)
    crossing = b.gm1 * b.gm2 / (2 * np.pi * b.cc * (b.gm2 + b.go))
    assert frequency == pytest.approx(crossing, rel=1e-3)
    lag = np.degrees(np.arctan(2 * np.pi * crossing * b.cl / (b.gm2 + b.go)))
    assert margin == pytest.approx(90 - lag, abs=0.1)


def test_bad_parameters_are_refused():
    with pytest.raises(buffer.ModelError):
        replace(TYPICAL, cl=-1e-12)
    with pytest.raises(buffer.ModelError):
        replace(TYPICAL, tau1=0)
    with pytest.raises(buffer.ModelError):
        replace(TYPICAL, gm2=np.nan)


# NOISE

def test_noise_of_a_flat_density():
    frequency = np.logspace(3, np.log10(20e6), 201)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrated(frequency, density) == pytest.approx(10e-9 * np.sqrt(20e6 - 1e3), rel=1e-9)


def test_noise_of_a_flicker_density():
    frequency = np.logspace(3, np.log10(20e6), 2001)
    density = 1e-6 / np.sqrt(frequency)  # integrates to 1e-12 ln(f2 / f1)
    assert noise.integrated(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(2e4)), rel=1e-4)


def test_noise_shaping_at_low_frequency():
    frequency = np.array([1e3])
    only_core = noise.vref_density(frequency, np.array([1e-6]), np.array([0.0]), np.array([0.0]),
                                   rf=3e6, cf=5e-12, buffer=TYPICAL)
    filter_gain = abs(noise.filter_gain(1e3, 3e6, 5e-12))
    assert only_core[0] == pytest.approx(1e-6 * filter_gain, rel=1e-3)
    only_buffer = noise.vref_density(frequency, np.array([0.0]), np.array([0.0]), np.array([2e-6]),
                                     rf=3e6, cf=5e-12, buffer=TYPICAL)
    assert only_buffer[0] == pytest.approx(2e-6, rel=1e-12)


@pytest.mark.parametrize("case", ["empty", "nan", "negative", "falling", "narrow"])
def test_noise_refuses_bad_input(case):
    frequency = np.logspace(3, np.log10(20e6), 201)
    density = np.full_like(frequency, 10e-9)
    if case == "empty":
        frequency, density = np.array([]), np.array([])
    elif case == "nan":
        density[5] = np.nan
    elif case == "negative":
        density[5] = -1e-9
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "narrow":
        frequency = frequency * 2  # starts at 2 kHz
    with pytest.raises(buffer.ModelError):
        noise.integrated(frequency, density)


# BENCH PIECES

def test_compose_drops_the_cells_that_signoff_gives(tmp_path):
    (tmp_path / "blocks.spice").write_text(
        "* blocks\n.subckt core A B\nr1 A B 1k\n.ends core\n.subckt load A\nc1 A 0 1p\n.ends\n")
    (tmp_path / "deck.sp").write_text("Title line\n.include blocks.spice\nx1 a b core\nx2 a load\n.end\n")
    (tmp_path / "cells.spice").write_text(".SUBCKT core A B\nr1 A B 2k\n.ENDS\n")
    text = bench.compose(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == [".include header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert "r1 A B 1k" not in lines
    assert ".subckt load A" in lines and "c1 A 0 1p" in lines


def test_compose_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("Title line\n.include nowhere.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(bench.BenchError):
        bench.compose(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice")


def test_printed_values():
    log = "Doing analysis\nrz_ohm = 11818.6\ncc_f = 1.80128E-12\n"
    assert bench.printed(log, ["rz_ohm", "cc_f"]) == {"rz_ohm": 11818.6, "cc_f": 1.80128e-12}
    for bad in ("rz_ohm = 11818.6\n", "rz_ohm = 1\nrz_ohm = 2\ncc_f = 1\n", "rz_ohm = abc\ncc_f = 1\n",
                "rz_ohm = nan\ncc_f = 1\n"):
        with pytest.raises(bench.BenchError):
            bench.printed(bad, ["rz_ohm", "cc_f"])


def kick_record(kicks=(50.5e-9,), plate=0.0):
    time = np.linspace(0, 250e-9, 2501)
    phase = np.zeros_like(time)
    for start in kicks:
        phase += 1.2 * np.clip((time - start) / 0.2e-9, 0, 1) * np.clip((start + 22e-9 - time) / 0.2e-9, 0, 1)
    vref = 0.6 - 3e-3 * (time > kicks[0] + 0.1e-9) * np.exp(-(time - kicks[0]) / 5e-9)
    return {"time": time, "vref": vref, "phk": phase, "top": np.full_like(time, plate)}


def test_isolated_kick_found_at_half_swing():
    record = kick_record()
    kick_time, deviation, phase = bench.isolated_kick(record)
    assert record["time"][0] - kick_time[0] == pytest.approx(50.6e-9, abs=1e-15)
    assert phase == pytest.approx(21.8e-9, rel=1e-6)
    assert np.interp(10e-9, kick_time, deviation) == pytest.approx(-3e-3 * np.exp(-(10e-9 + 0.1e-9) / 5e-9),
                                                                   rel=1e-3)


@pytest.mark.parametrize("record", [kick_record(kicks=(50.5e-9, 100.5e-9)), kick_record(plate=0.1)],
                         ids=["two kicks", "charged capacitor"])
def test_isolated_kick_refuses_a_bad_run(record):
    with pytest.raises(bench.BenchError):
        bench.isolated_kick(record)
