# Tafra

Tafra is a buffered 0.6 V bandgap reference macro for the 10-bit pipelined ADC of an SG13G2
receiver, built on the IHP SG13G2 open PDK. A current-mode (Banba) core with npn13G2 transistors
at 1:8 and a self-cascoded mirror makes 0.6 V across its output resistor. An rppd and cap_cmim
low-pass removes the core's noise, and a two-stage Miller buffer with a folded-cascode first
stage and a PMOS output stage drives VREF and its 100 pF of on-macro cap_cmim decoupling. The
buffer's nulling resistor is an NMOS in triode whose gate follows the output stage, so that its
zero keeps cancelling the output pole at every corner. The macro powers down between bursts. A
SystemVerilog sequencer shorts the filter resistor while the core settles and raises READY within
5 us of power-down release. A supply detector holds READY low while VDD is below about 1.1 V.

The bandgap core (bgr: core, amplifier, start-up and detectors) is drawn in Magic, and every
bench that includes it simulates its extraction. The filter, buffer and decoupling are still
schematics with estimated wire loads, and so are the wires between the blocks.

```
            VDD ──┬───────────────────┬──────────────────────┬─────────
                  │                   │                      │
 PD ──►┌──────────┴─────┐  VBG   ┌────┴─────────┐  VF   ┌────┴────────┐ VREF
       │ bgr            ├───────►│ vref_filter  ├──────►│ vref_buf    ├──┬──► ADC
       │ core, amp,     │        │ Rf 3 MΩ rppd │       │ Miller, Cc, │  │
       │ start-up,      │        │ Cf 5 pF cmim │       │ tracking Rz │ ═╪═ vref_decap
       │ core-up and    │        │ short switch │       └──────▲──────┘  │  100 pF cmim
       │ supply detect  │        └──────▲───────┘              │        VSS
       └──┬─────────┬───┘               │                      │
          │ core_ok └───────────────────┼──────────────────────┘ IBUF
 CLK ──►[NAND3B]──►┌────────────────────┴┐
 PD  ──►           │ tafra_seq (SV)      ├──► READY
                   └─────────────────────┘
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.32 V | the one supply, shared with the baseband logic |
| VSS | ground | 0 V | substrate and ground |
| PD | input | VDD logic | power-down, active high, asynchronous |
| CLK | input | VDD logic | the ADC clock, 20 MHz, runs the sequencer |
| VREF | output | 0.6 V | buffered reference, 100 pF on the macro |
| READY | output | VDD logic | high once VREF is within 0.5 mV of its settled value |

## Results

All figures are from the schematic with estimated wire loads, from one run of
`signoff run signoff/tafra.toml` (verdict SIGNOFF OPEN: every failure is an item of
`signoff/pending`). Nothing is drawn or extracted yet, and no figure comes from the model.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Kick settling, VREF error 40 ns after each kick | at most 0.5 mV | 0.036 | 0.098 | 0.027 | kick |
| Supply rejection, DC to 1 MHz | at least 26 dB | 29.2 | 28.6 | 29.6 | psrr |
| READY after PD release | at most 5 us | 3.53 | 3.63 | 3.42 | wake |
| VREF error from READY on | at most 0.5 mV | 0.100 | 0.066 | 0.187 | wake |
| Power-down current | at most 500 nA at fast | | | 207 | pd |
| Drift, -20 to 85 C at 1.2 V | at most 60 ppm/C | 12.2 | 23.0 | 5.0 | drift |
| Untrimmed VREF sigma over mean, 40 seeds | at most 1.2 % | 0.85 % | | | mismatch |
| Active power | at most 1.0 mW at tt | 0.710 | | | wake |
| Settled VREF, whole macro | 0.594 to 0.606 V at tt, 0.57 to 0.63 V | 0.5986 | 0.5994 | 0.5985 | wake |
| Buffer phase margin, 70 / 100 / 130 pF | at least 50 deg | 75.7 / 76.3 / 75.2 | 76.3 / 77.2 / 76.4 | 74.9 / 75.4 / 74.2 | loop |
| Core phase margin | at least 45 deg | 63.2 | 61.0 | 65.2 | core_loop |
| VBG 20 us after a 100 ns / 1 ms ramp | 0.57 to 0.63 V | 0.598 / 0.600 | 0.600 / 0.603 | 0.596 / 0.598 | startup |
| Integrated VREF noise, 1 kHz to 20 MHz (stretch, .noise estimate) | at most 100 uVrms | 91 | 81 | 105 | noise |
| Model agreement, SNDR loss, logic bench, reset test, flow | | not built | | | |

The planted start-up fault (`tests/faults/startup_gate.patch`) is caught by the faults check of the
same run. A scratch run of the patched copy while designing showed the start-up row failing at
every corner and on both ramps.

![VREF and READY after power-down release at tt, from the wake bench of that run (schematic)](doc/wake_tt.png)

## Using it

The project needs the EDA tools of this machine's image on PATH (ngspice 45 with d_cosim,
xschem, Verilator, Yosys, Icarus Verilog), the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the list of open items, `signoff/pending`.

Two commands set up a fresh machine and use it:

```
make wake     # main job: the wake bench at the typical corner, its figures and build/wake_tt.png
make test     # builds everything, runs signoff on each configuration and the project's own tests
```

Both install what they need first (`tools/setup.sh`: Debian's make and patch, and the Python
packages of `requirements.txt`). `CORNER=slow make wake` runs another corner. `.ci/run` calls
`make test`.

The wake bench takes about 8 minutes of CPU on one thread at one corner (481 s at tt, from
`signoff sim signoff/tafra.toml wake --corner tt` with other runs sharing the machine), against a
target of 3 minutes. The kick load sets most of its time points, and the d_cosim bridges raise
their count by about 1.8 times. One whole run of `.ci/run` on a clean clone took 595 s (about 10 minutes) of wall
time on 8 cores, and 742 s in a second run that shared the machine with the recorded runs.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bgr_core, bgr_amp, bgr_startup, vref_filter, vref_buf, vref_decap |
| `layout/` | the Magic Tcl script that draws bgr, and the step that marks its rppd for LVS |
| `spice/` | hand-written levels above them: bgr, tafra_analog, tafra, and the sequencer's d_cosim view |
| `rtl/` | the sequencer, its d_cosim wrapper and its synthesis script |
| `benches/` | ngspice testbenches, one per figure group |
| `tools/` | measurement, netlist and layout scripts, the recorded runs of the design review, and the crossed-corner and record configurations |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the project's own scripts, their inputs, and planted faults |
| `doc/` | datasheet, design notes and the design review table |
