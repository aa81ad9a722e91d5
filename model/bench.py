import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from model import buffer, noise, pipeline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

WINDOW = (10e-9, 40e-9)  # judged after the kick
STEP = 0.1e-9
BEFORE = 0.5e-9  # VREF's reference is read this long before the kick
EMPTY = 10e-3  # the plate of an emptied capacitor keeps the dump switch's few mV of charge injection
CASE_SPAN = (5e-9, 45e-9)  # the recorded response kept for the tests


class BenchError(Exception):
    pass


# DECKS

def expand(path, parents=()):
    """The deck's lines with every .include written out in place."""
    path = Path(path).resolve()
    if path in parents:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{path}: an .include names no file")
            lines += expand(path.parent / words[1].strip("'\""), parents + (path,))
        else:
            lines.append(line)
    return lines


def subckt_names(lines):
    return {line.split()[1].lower() for line in lines if re.match(r"\s*\.subckt\s+\S", line, re.I)}


def without_subckts(lines, names):
    kept = []
    dropping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() in names:
            dropping = True
        elif dropping:
            dropping = keyword != ".ends"
        else:
            kept.append(line)
    return kept


def compose(deck, header, netlist):
    """The deck on the corner's header and cells; the cells replace the deck's own copies."""
    lines = expand(deck)
    cells = subckt_names(Path(netlist).read_text().splitlines())
    body = without_subckts(lines[1:], cells)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with exit status {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.I) or "aborted" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return log


def printed(log, names):
    """Values that a deck echoed as 'name = number', each exactly once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in names:
            if match[1] in values:
                raise BenchError(f"{match[1]} is printed twice")
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is printed as {match[2]!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(list(values.values()))):
        raise BenchError(f"a printed value is not a number: {values}")
    return values


def complex_columns(table, names):
    return {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}


# KICK

def isolated_kick(table):
    """Time from the kick, VREF's deviation from just before it, and the kick phase's length.

    The kick is the one rise of the kick phase at half its swing; a second kick, or a capacitor
    that is not empty when it joins VREF, voids the run.
    """
    time, vref, phase, plate = table["time"], table["vref"], table["phk"], table["top"]
    swing = phase.max() - phase.min()
    if swing < 0.5:
        raise BenchError(f"the kick phase swings only {swing:.3f} V")
    half = phase.min() + swing / 2
    rises = measure.crossings(time, phase, half)
    falls = measure.crossings(time, phase, half, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise BenchError(f"the kick phase rises {len(rises)} and falls {len(falls)} times, not once each")
    start = rises[0]
    empty = measure.value_at(time, plate, start - BEFORE)[0]
    if abs(empty) > EMPTY:
        raise BenchError(f"the sampling capacitor holds {empty:.4f} V when it is switched onto VREF")
    settled = measure.value_at(time, vref, start - BEFORE)[0]
    return time - start, vref - settled, falls[0] - start


def window():
    return np.linspace(*WINDOW, round((WINDOW[1] - WINDOW[0]) / STEP) + 1)


def worst_difference(time, transistors, model):
    """Largest |model - transistors| over the window, on the window's grid.

    time is measured from the kick and transistors is the recorded deviation at those times;
    model gives the predicted deviation at any times.
    """
    time = np.asarray(time, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if time.ndim != 1 or time.shape != transistors.shape or len(time) < 2:
        raise BenchError("the transistor response needs one value at each of two or more times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(transistors))):
        raise BenchError("the transistor response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the transistor response's time does not rise")
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1]:
        raise BenchError("the transistor response does not cover the window")
    grid = window()
    predicted = np.asarray(model(grid), dtype=float)
    if predicted.shape != grid.shape or not np.all(np.isfinite(predicted)):
        raise BenchError("the model gives no finite value at some time of the window")
    return np.max(np.abs(predicted - np.interp(grid, time, transistors)))


# TEST CASES

def tree():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"the working tree on top of {commit}" if changes else f"commit {commit}"


def write_case(folder, corner, kick_time, deviation, parameters, predicted):
    origin = f"# Written by model/bench.py at {corner} from {tree()}"
    grid = np.linspace(*CASE_SPAN, round((CASE_SPAN[1] - CASE_SPAN[0]) / STEP) + 1)
    response = np.column_stack([grid, np.interp(grid, kick_time, deviation)])
    np.savetxt(folder / "model_case_kick.txt", response, fmt="%.6e",
               header=f"{origin[2:]}: transistor kick response\ntime_s deviation_v")
    np.savetxt(folder / "model_kick_prediction.txt", np.column_stack([grid, predicted(grid)]), fmt="%.6e",
               header=f"{origin[2:]}: model kick response\ntime_s deviation_v")
    lines = [origin + ": block parameters of the same run"]
    lines += [f"{name} = {value:.9e}" for name, value in parameters.items()]
    (folder / "model_case_buffer.txt").write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Buffer and kick parameters from a case file of 'name = value' lines."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}: cannot read {line!r}")
        values[match[1]] = float(match[2])
    return values


# BENCH

def run(folder, header, netlist, corner):
    figures = {}

    # BUFFER
    log = simulate("model_buffer", folder, header, netlist)
    point = printed(log, ["vref_dc", "rz_ohm", "cc_f"])
    columns = ["zout", "stage_v", "vref_hold_i", "vref_v", "stage_hold_i"]
    table = measure.read_table(folder / "model_buffer.txt",
                               ["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")])
    ac = complex_columns(table, columns)
    ac["frequency"] = table["frequency"]
    model = buffer.from_simulation(point["rz_ohm"], point["cc_f"], ac)
    ugf, margin = buffer.phase_margin(model)
    band = ac["frequency"] <= 100e6
    zout = buffer.output_impedance(model, ac["frequency"][band])
    figures["pm_deg"] = margin
    figures["ugf_mhz"] = 1e-6 * ugf
    figures["zout_error_pct"] = 100 * np.max(np.abs(zout / ac["zout"][band] - 1))

    # KICK
    log = simulate("model_kick", folder, header, netlist)
    capacitance = printed(log, ["cs_f"])["cs_f"]
    record = measure.read_table(folder / "model_kick.txt", ["time", "vref", "phk", "top"])
    kick_time, deviation, phase = isolated_kick(record)
    vref = point["vref_dc"]

    def predicted(time):
        return buffer.kick(model, time, vref, capacitance, phase)

    grid = window()
    transistors = np.interp(grid, kick_time, deviation)
    figures["agree_mv"] = 1e3 * worst_difference(kick_time, deviation, predicted)
    figures["residue_mv"] = 1e3 * predicted(np.array([WINDOW[1]]))[0]
    figures["tran_residue_mv"] = 1e3 * transistors[-1]
    figures["tran_peak_mv"] = 1e3 * np.max(np.abs(transistors))
    figures["tran_drop_mv"] = -1e3 * np.min(deviation[(kick_time > 0) & (kick_time < WINDOW[0])])
    write_case(folder, corner, kick_time, deviation,
               {**asdict(model), "vref": vref, "capacitance": capacitance, "phase": phase}, predicted)

    # NOISE
    log = simulate("model_noise", folder, header, netlist)
    filter_values = printed(log, ["rf_ohm", "cf_f"])
    spectra = measure.read_table(folder / "model_noise.txt", ["frequency", "core", "filter", "buffer"])
    density = noise.vref_density(spectra["frequency"], spectra["core"], spectra["filter"], spectra["buffer"],
                                 filter_values["rf_ohm"], filter_values["cf_f"], model)
    figures["noise_uvrms"] = 1e6 * noise.integrated(spectra["frequency"], density)

    # PIPELINE
    figures["sndr_loss_db"] = pipeline.sndr_loss_db(buffer.charge_response(model), vref)
    return figures


def main():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in needed if name not in os.environ]
    if missing:
        sys.exit(f"error: {', '.join(missing)} not set; the bench runs under signoff")
    folder, header, netlist, corner = (os.environ[name] for name in needed)
    try:
        figures = run(Path(folder), header, netlist, corner)
    except (BenchError, buffer.ModelError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
