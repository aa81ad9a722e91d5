#!/usr/bin/env python3
import argparse
import os
import random
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
LEAVES = ["bgr_core", "bgr_amp", "bgr_startup", "vref_filter", "vref_buf", "vref_decap"]
STATE_BITS = 11  # sync, count, released, settled
HOLD_MV = 0.5

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.14, "temp": -20},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": 85},
}

BENCH = """\
* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {ramp:g} {vdd})

* CLOCK AND KICK PHASES
* They swing to the ramping supply, as the ADC's own clock tree and phase generator would.
vphase phase 0 pulse(0 1 0 200p 200p 24.8n 50n)
bclk clk_source 0 v = v(vdd) * v(phase)
rclk clk_source clk 50
vkickphase kick_phase 0 pulse(0 1 0.5n 200p 200p 21.8n 50n)
bkick kick_source 0 v = v(vdd) * v(kick_phase)
rkick kick_source kick_in 50
vdumpphase dump_phase 0 pulse(1 0 25.5n 200p 200p 21.8n 50n)
bdump dump_source 0 v = v(vdd) * v(dump_phase)
rdump dump_source dump_in 50
xk vdd 0 kick_in dump_in vref phk kick_load

* MACRO WITH PD LOW
rpd pd 0 1k
xdut vdd 0 pd clk vref ready tafra

.control
* ngspice would lower trtol to 1 for the d_cosim sequencer; the benches keep the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vref) v(ready) v(vdd) v(phk)
tran 5n {stop:g}
wrdata ramp.txt v(vref) v(ready) v(vdd) v(phk)
.endc

.end
"""


class CheckError(Exception):
    pass


# POWER-UP STATES

def power_up_states(seeds):
    states = [("zero", None), ("ones", (1 << STATE_BITS) - 1)]
    for seed in seeds:
        states.append((f"seed{seed}", random.Random(seed).getrandbits(STATE_BITS)))
    return states


def is_current(target, sources):
    """True when target exists and is no older than any of its sources."""
    if not target.exists():
        return False
    return all(target.stat().st_mtime >= source.stat().st_mtime for source in sources)


def build_library(folder, state):
    """A d_cosim library whose sequencer starts in the given state (None keeps Verilator's zeros)."""
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "tafra_seq_cosim.so"
    sources = [ROOT / "rtl/tafra_seq_cosim.sv", ROOT / "rtl/tafra_seq.sv"]
    if is_current(library, sources):
        return library

    # A library left from older RTL would run the old sequencer, so it is built again.
    library.unlink(missing_ok=True)
    shutil.rmtree(folder / "tafra_seq_cosim_obj_dir", ignore_errors=True)
    vlnggen = Path(shutil.which("ngspice")).resolve().parent.parent / "share/ngspice/scripts/vlnggen"
    source = folder / "tafra_seq_cosim.v"
    if not source.exists():
        source.symlink_to(ROOT / "rtl/tafra_seq_cosim.sv")
    define = [] if state is None else [f"-DTAFRA_SEQ_STATE={state}"]
    command = ["ngspice", "-b", str(vlnggen), "--", "--default-language", "1800-2017",
               "--top-module", "tafra_seq_cosim", *define, source.name, str(ROOT / "rtl/tafra_seq.sv")]
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not library.exists():
        raise CheckError(f"Verilator build failed, see {folder / 'vlnggen.log'}")
    return library


# DECK

def write_deck(folder, corner, library, ramp, settle):
    settings = CORNERS[corner]
    models = KIT / "libs.tech/ngspice/models"
    cosim = (ROOT / "spice/tafra_seq_cosim.spice").read_text()
    cosim = cosim.replace("$ROOT/build/cosim/tafra_seq_cosim.so", str(library))
    (folder / "tafra_seq_cosim.spice").write_text(cosim)

    lines = [
        f"Tafra supply ramp with PD low, {corner} corner",
        f".lib {models}/cornerMOSlv.lib {settings['mos']}",
        f".lib {models}/cornerRES.lib {settings['res']}",
        f".lib {models}/cornerCAP.lib {settings['cap']}",
        f".lib {models}/cornerHBT.lib {settings['hbt']}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".option reltol=1e-4 method=gear klu",
    ]
    for leaf in LEAVES:
        netlist = ROOT / "build/xschem" / f"{leaf}.spice"
        if not netlist.exists():
            raise CheckError(f"{netlist} is missing: run make netlist")
        lines.append(f".include {netlist}")
    lines += [".include tafra_seq_cosim.spice", f".include {ROOT / 'spice/tafra.spice'}", kick_load_cell(), ""]
    deck = "\n".join(lines) + BENCH.format(ramp=ramp, vdd=settings["vdd"], stop=ramp + settle)
    (folder / "run.sp").write_text(deck)

    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def kick_load_cell():
    """The ADC's sampling load from the kick bench, without that bench's fixed-swing sources."""
    text = (ROOT / "benches/kick_load.inc").read_text()
    start, end = text.find(".subckt kick_load"), text.find(".ends kick_load")
    if start < 0 or end < 0:
        raise CheckError("benches/kick_load.inc holds no kick_load cell")
    return text[start:end + len(".ends kick_load")] + "\n"


def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise CheckError(f"ngspice failed, see {folder / 'run.log'}")
    # ngspice goes on with a dead sequencer when d_cosim cannot load its library.
    if "d_cosim failed to load" in (folder / "run.log").read_text(errors="replace"):
        raise CheckError(f"d_cosim could not load the sequencer, see {folder / 'run.log'}")


# JUDGEMENT

def judge(table):
    """READY must rise, and VREF after every kick from then on must lie within HOLD_MV of the settled period."""
    time, vref, ready, supply = table["time"], table["vref"], table["ready"], table["vdd"]
    final_supply = supply[-1]
    rises = measure.crossings(time, ready, 0.5 * final_supply)
    if len(rises) == 0:
        raise CheckError("READY never rises")
    ready_time = rises[0]
    try:
        edges, samples, settled = measure.settled_samples(time, vref, measure.kick_times(table))
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    judged = samples[edges >= ready_time]
    if len(judged) < measure.LEAST_KICKS:
        raise CheckError(f"only {len(judged)} kicks follow READY, fewer than {measure.LEAST_KICKS}")
    error = np.abs(judged - settled) * 1e3
    return {
        "ready_us": ready_time * 1e6,
        "supply_at_ready_v": float(np.interp(ready_time, time, supply)),
        "error_at_ready_mv": float(error[0]),
        "worst_error_mv": float(error.max()),
        "vref_v": float(settled),
        "passed": bool(error.max() <= HOLD_MV),
    }


def read_table(path):
    try:
        return measure.read_table(path, ["time", "vref", "ready", "vdd", "phk"])
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None


def run_case(work, corner, name, state, ramp, settle):
    folder = work / name
    library = build_library(folder, state)
    run_folder = folder / corner
    run_folder.mkdir(exist_ok=True)
    write_deck(run_folder, corner, library, ramp, settle)
    simulate(run_folder)
    return judge(read_table(run_folder / "ramp.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply ramp with PD low and the clock running, "
                                     "from several power-up states of the sequencer.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--seeds", type=int, nargs="*", default=[1, 2, 3, 4])
    parser.add_argument("--states", choices=["all", "zero"], default="all",
                        help="zero runs only the sequencer's Verilator default state")
    parser.add_argument("--ramp", type=float, default=1e-3, help="supply ramp time in seconds")
    parser.add_argument("--settle", type=float, default=12e-6, help="time simulated after the ramp in seconds")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", type=Path, default=ROOT / "build/ramp")
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work.resolve()

    states = power_up_states(arguments.seeds)
    if arguments.states == "zero":
        states = states[:1]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(run_case, arguments.work, arguments.corner, name, state, arguments.ramp,
                               arguments.settle)
                   for name, state in states}

    failures = 0
    print(f"ramp {arguments.ramp:g} s, corner {arguments.corner}, schematic")
    print("| state | power-up value | READY (us) | VDD at READY (V) | error at READY (mV) | worst error (mV) | result |")
    print("|---|---|---|---|---|---|---|")
    for name, state in states:
        value = "Verilator default" if state is None else f"{state:0{STATE_BITS}b}"
        try:
            figures = futures[name].result()
        except CheckError as error:
            failures += 1
            print(f"| {name} | {value} | | | | | error: {error} |")
            continue
        failures += not figures["passed"]
        print(f"| {name} | {value} | {figures['ready_us']:.3f} | {figures['supply_at_ready_v']:.3f} | "
              f"{figures['error_at_ready_mv']:.3f} | {figures['worst_error_mv']:.3f} | "
              f"{'pass' if figures['passed'] else 'FAIL'} |")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
