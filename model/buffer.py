from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm

# Every AC parameter is read at REFERENCE, inside the band of a kick's response from 10 to 40 ns,
# except the first stage's output conductance, which needs a frequency where Cc carries nothing.
REFERENCE = 10e6
LOW = 1e3

STAGE1, ZERO, VREF, FIRST = range(4)  # state: three node voltages and the first stage's current


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Buffer:
    gm1: float  # first stage, S
    tau1: float  # lag of the first stage's output current behind its input, s
    g1: float  # conductance at stage1, S
    c1: float  # stage1 to ground, F
    gm2: float  # output device with its power-down switch, S
    go: float  # conductance at VREF, S
    cgd: float  # stage1 to VREF, F
    rz: float  # nulling resistor, ohm
    cc: float  # Miller capacitor, F
    cl: float  # VREF to ground with the decoupling, F

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{field.name} = {value} must be finite and not negative")
        for name in ("tau1", "c1", "rz", "cc", "cl"):
            if getattr(self, name) == 0:
                raise ModelError(f"{name} is zero")


# NODE EQUATIONS
# C dx/dt = -G x + (current into VREF) e_VREF - gm1 VF e_FIRST, with FB tied to VREF:
#   stage1  c1 v1' + cgd (v1' - vo') = -g1 v1 - (v1 - vz)/rz + i1
#   zero    cc (vz' - vo') = (v1 - vz)/rz
#   VREF    cl vo' + cc (vo' - vz') + cgd (vo' - v1') = -gm2 v1 - go vo + i
#   first   tau1 i1' = gm1 (vo - vf) - i1

def matrices(buffer):
    b = buffer
    capacitance = np.array([
        [b.c1 + b.cgd, 0, -b.cgd, 0],
        [0, b.cc, -b.cc, 0],
        [-b.cgd, -b.cc, b.cl + b.cc + b.cgd, 0],
        [0, 0, 0, b.tau1],
    ])
    conductance = np.array([
        [b.g1 + 1 / b.rz, -1 / b.rz, 0, -1],
        [-1 / b.rz, 1 / b.rz, 0, 0],
        [b.gm2, 0, b.go, 0],
        [0, 0, -b.gm1, 1],
    ])
    return capacitance, conductance


def unit(index):
    vector = np.zeros(4)
    vector[index] = 1
    return vector


def solve(buffer, frequency, drive, feedback=True):
    capacitance, conductance = matrices(buffer)
    if not feedback:
        conductance[FIRST, VREF] = 0
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    return np.array([np.linalg.solve(conductance + 2j * np.pi * f * capacitance, drive) for f in frequency])


def output_impedance(buffer, frequency):
    """Closed-loop impedance at VREF, decoupling included."""
    return solve(buffer, frequency, unit(VREF))[:, VREF]


def input_gain(buffer, frequency):
    """VREF over VF."""
    return solve(buffer, frequency, -buffer.gm1 * unit(FIRST))[:, VREF]


def loop_gain(buffer, frequency):
    """Loop gain with the loop broken at FB."""
    return -solve(buffer, frequency, buffer.gm1 * unit(FIRST), feedback=False)[:, VREF]


def phase_margin(buffer):
    """Unity-gain frequency and phase margin in degrees."""
    frequency = np.logspace(3, 10, 7001)
    gain = loop_gain(buffer, frequency)
    above = np.abs(gain) >= 1
    if not above[0] or above[-1]:
        raise ModelError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    last = np.nonzero(above)[0][-1]
    level = np.log(np.abs(gain[last:last + 2]))
    fraction = level[0] / (level[0] - level[1])
    crossing = frequency[last] * (frequency[last + 1] / frequency[last]) ** fraction
    phase = np.angle(loop_gain(buffer, crossing)[0], deg=True)
    return crossing, 180 + phase


# TIME RESPONSE

def evolve(system, start, time):
    """x(t) = exp(A t) x(0) at each time."""
    time = np.asarray(time, dtype=float)
    return np.array([expm(system * t) @ start for t in time.ravel()]).reshape(time.shape + (len(start),))


def charge_response(buffer):
    """VREF's change at times t >= 0 after one coulomb is drawn from VREF at t = 0.

    The draw is a delta of current, so the state jumps by C^-1 times the charge and then decays
    with A = -C^-1 G. The response is summed from A's eigenvalues (its poles) and residues.
    """
    capacitance, conductance = matrices(buffer)
    system = -np.linalg.solve(capacitance, conductance)
    start = np.linalg.solve(capacitance, -unit(VREF))
    poles, vectors = np.linalg.eig(system)
    if np.linalg.cond(vectors) > 1e10:
        raise ModelError("the buffer's poles are too close to sum the response from residues")
    residues = vectors[VREF] * np.linalg.solve(vectors, start)

    def response(time):
        time = np.asarray(time, dtype=float)
        if not np.all(np.isfinite(time)) or np.any(time < 0):
            raise ValueError("the response is defined for finite times t >= 0")
        return np.real(np.exp(np.multiply.outer(time, poles)) @ residues)

    return response


def kick(buffer, time, vref, capacitance, phase):
    """VREF's deviation at times t after an empty capacitor is switched onto VREF at t = 0.

    The capacitor shares VREF's charge at once, stays on VREF as load until the end of the phase,
    and then leaves with its charge, so the state runs on without a step.
    """
    if capacitance <= 0 or phase <= 0 or vref <= 0:
        raise ModelError("the kick needs a positive capacitance, phase and VREF")
    nodes, conductance = matrices(buffer)
    loaded = nodes + capacitance * np.outer(unit(VREF), unit(VREF))
    start = np.linalg.solve(loaded, -capacitance * vref * unit(VREF))
    during = -np.linalg.solve(loaded, conductance)
    after = -np.linalg.solve(nodes, conductance)
    end = expm(during * phase) @ start

    time = np.asarray(time, dtype=float)
    if not np.all(np.isfinite(time)) or np.any(time < 0):
        raise ValueError("the kick is defined for finite times t >= 0")
    inside = time <= phase
    deviation = np.empty(time.shape)
    deviation[inside] = evolve(during, start, time[inside])[..., VREF]
    deviation[~inside] = evolve(after, end, time[~inside] - phase)[..., VREF]
    return deviation


# PARAMETERS FROM THE BLOCK SIMULATIONS

def at(frequency, values, where):
    """Complex values interpolated at one frequency on a log axis."""
    if not frequency[0] <= where <= frequency[-1]:
        raise ModelError(f"the AC runs do not reach {where:g} Hz")
    axis = np.log(frequency)
    return np.interp(np.log(where), axis, values.real) + 1j * np.interp(np.log(where), axis, values.imag)


def from_simulation(rz, cc, ac):
    """Buffer parameters from the operating point (rz, cc) and the AC runs of the macro.

    ac holds 'frequency' and four complex columns, each for a 1 A AC current: with stage1 driven
    and VREF held, 'stage_v' (stage1's voltage) and 'vref_hold_i' (current out of VREF into the
    hold); with VREF driven and stage1 held, 'vref_v' and 'stage_hold_i'. Current that the Miller
    branch (rz in series with cc) carries between the two nodes is taken out of each.
    """
    frequency = np.asarray(ac["frequency"], dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the AC frequencies must rise")
    omega = 2 * np.pi * frequency
    branch = 1 / (rz + 1 / (1j * omega * cc))

    # STAGE1 DRIVEN, VREF HELD
    stage = 1 / ac["stage_v"] - branch
    output = branch - ac["vref_hold_i"] / ac["stage_v"]  # gm2 - j w cgd
    omega_ref = 2 * np.pi * REFERENCE
    gm2 = at(frequency, output, REFERENCE).real
    cgd = -at(frequency, output, REFERENCE).imag / omega_ref
    c1 = at(frequency, stage, REFERENCE).imag / omega_ref - cgd
    g1 = at(frequency, stage, LOW).real

    # VREF DRIVEN, STAGE1 HELD
    load = 1 / ac["vref_v"] - branch
    first = ac["stage_hold_i"] / ac["vref_v"] - branch - 1j * omega * cgd  # gm1 / (1 + j w tau1)
    go = at(frequency, load, REFERENCE).real
    cl = at(frequency, load, REFERENCE).imag / omega_ref - cgd
    lag = 1 / at(frequency, first, REFERENCE)
    gm1 = 1 / lag.real
    tau1 = lag.imag * gm1 / omega_ref

    return Buffer(gm1=gm1, tau1=tau1, g1=g1, c1=c1, gm2=gm2, go=go, cgd=cgd, rz=rz, cc=cc, cl=cl)
