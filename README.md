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

Figures are from the clean-clone run of `.ci/run` on commit 2fbedf9 (`signoff run` on
signoff/bgr.toml and signoff/tafra.toml, empty HOME, 8 cores, 1524 s), taken from the run's
spec/values.csv and the benches' own logs. The drawn core is extracted in every bench that
includes it, and the rest is on the schematic with estimated wire loads. That run ended in
SIGNOFF PASS for bgr and SIGNOFF OPEN for tafra. What fails is on the list of open items: the
logic bench, reset test and flow rows, not built yet. The noise stretch row, which gates nothing,
is missed at tt and fast and is listed too.

Every binding row runs at tt, slow and fast in CI and is met there, with three exceptions that
the specification itself sets or that CI cannot carry. Power-down current is judged at fast and
active power at tt, as the specification states them. The mismatch row runs at tt alone, over 40
seeds, and reads 1.193 % against 1.2 %. Over 40 recorded seeds it reads 1.07 % at slow and
1.34 % at fast (`make record-mismatch-corners`, extracted core, 2bdd92a), so the specification's
spread is missed at fast. The whole macro on a 100 us supply ramp at fast also misses its 0.5 mV
hold (recorded, below).

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Kick settling, against the settled period | at most 0.5 mV | 0.012 | 0.022 | 0.005 | extracted core | kick |
| Supply rejection, DC to 1 MHz | at least 26 dB | 32.6 | 32.0 | 33.0 | extracted core | psrr |
| READY after PD release | at most 5 us | 4.38 | 4.43 | 4.27 | extracted core | wake |
| VREF error from READY on | at most 0.5 mV | 0.140 | 0.025 | 0.286 | extracted core | wake |
| Power-down current | at most 500 nA at fast | | | 254 | extracted core | pd |
| Drift, -20 to 85 C at 1.2 V | at most 60 ppm/C | 7.2 | 13.7 | 17.5 | extracted core | drift |
| Core drift, VBG, bgr alone | at most 60 ppm/C | 8.4 | 11.6 | 15.0 | extracted core | core_drift |
| Untrimmed VREF sigma over mean, 40 seeds | at most 1.2 % | 1.193 % | not in CI | not in CI | extracted core | mismatch |
| VBG after both ramps over 10 seeds (project) | 0.57 to 0.63 V | | 0.590 to 0.614 | 0.584 to 0.610 | extracted core | startup |
| Active power | at most 1.0 mW at tt | 0.808 | | | extracted core | wake |
| Settled VREF, whole macro | 0.594 to 0.606 V at tt, 0.57 to 0.63 V | 0.6002 | 0.6024 | 0.5976 | extracted core | wake |
| Buffer phase margin, 70 / 100 / 130 pF | at least 50 deg | 61.7 / 65.6 / 66.3 | 60.1 / 65.2 / 66.9 | 62.8 / 65.4 / 65.1 | extracted core | loop |
| Core phase margin | at least 45 deg | 61.2 | 57.1 | 64.8 | schematic | core_loop |
| VBG 20 us after a 100 ns / 1 ms ramp | 0.57 to 0.63 V | 0.598 / 0.600 | 0.599 / 0.602 | 0.596 / 0.598 | extracted core | startup |
| Model against transistors, isolated kick, 10 to 40 ns | at most 0.15 mV | 0.105 | 0.083 | 0.108 | model against extracted core | model |
| Model SNDR loss, pipeline replay (stretch) | at most 0.5 dB | -0.029 | -0.027 | -0.023 | model | model |
| Integrated VREF noise (stretch, .noise estimate) | at most 100 uVrms | 105.0 | 93.2 | 121.7 | extracted core | noise |
| Line excursion of VREF, 1.03 to 1.32 V (project) | at most 0.3 mV | 0.148 | 0.081 | 0.284 | extracted core | line |
| Detector rising / falling trip (project) | at most 1.14 V / at least 1.03 V | 1.099 / 1.078 | 1.103 / 1.082 | 1.095 / 1.075 | extracted core | trip |
| VREF at core_ok on a 1 ms ramp (project) | at most 0.3 mV | 0.151 | 0.171 | 0.107 | extracted core | supply_ramp |
| Logic bench, reset test, flow | | not built | | | | |

The model (`model/`, Python) is a small-signal description of the buffer, with every parameter
read at the same corner from operating points and AC runs of the macro, and the kick as the
charge that the emptied 0.5 pF load draws from VREF. The transistors' response to one isolated
kick peaks at 0.43 to 0.59 mV between 10 and 40 ns, so a model that predicts nothing misses its
row. The model also sums the noise densities of .noise runs (104.4, 92.9 and 120.9 uVrms against
the noise bench's figures above) and replays 2^14 samples of a full-scale tone through a 10-bit
pipeline of 1.5-bit stages, whose SNDR loss against an ideal reference is below the replay's
resolution of a few hundredths of a dB.

The filter short opens at count 68 and READY rises at count 76 of the 20 MHz clock after the
core is up. Cf is emptied in power-down through the short by a thin-oxide NMOS on VBG, so that a
short PD pulse during a wake restarts from an empty filter. The crossed corners (the line
excursion misses 0.3 mV at two of them, and at one the psrr and wake references do not
converge), the 100 us supply ramp (`make record-ramp`, schematic core: met at tt and slow on
78c15aa, 1.195 mV at fast on 2756d18), the mismatch runs at slow and fast and the mode changes
(extracted core) are in the design notes with the commits that made them.

The planted faults are caught in the same run: the start-up gate (`tests/faults/startup_gate.patch`,
in the schematic and the layout) fails the startup row, the buffer's nulling resistor sized for
about 400 pF (`tests/faults/nulling_resistor.patch`) fails the buffer phase margin and the
model's agreement row at every corner, one Q2 emitter left open (`tests/faults/q2_emitter.patch`)
fails LVS, and one Q2 unit wired as a dummy (`tests/faults/q2_dummy.patch`) fails the project's
own npn count (`make check-npn`).

![Drawn bandgap core, from make layout-png](doc/bgr_layout.png)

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

The wake bench takes about 20 minutes of CPU at one corner with the extracted core, against a
target of 3 minutes (measured on earlier commits; not timed again here). The two sign-off
configurations run side by side. The clean-clone run of `.ci/run` with an empty HOME on 8 cores
took 1524 s (25.4 minutes) on commit 2fbedf9, alone, with the model bench and the
nulling-resistor faults included.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bgr_core, bgr_amp, bgr_startup, vref_filter, vref_buf, vref_decap |
| `layout/` | the Magic Tcl script that draws bgr, and the step that marks its rppd for LVS |
| `spice/` | hand-written levels above them: bgr, tafra_analog, tafra, and the sequencer's d_cosim view |
| `rtl/` | the sequencer, its d_cosim wrapper and its synthesis script |
| `benches/` | ngspice testbenches, one per figure group |
| `model/` | the Python model: the buffer's loop, kick response and noise, the pipeline replay, and the model's command bench |
| `tools/` | measurement, netlist and layout scripts, the recorded runs of the design review, and the crossed-corner and record configurations |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the project's own scripts, their inputs, and planted faults |
| `doc/` | datasheet, design notes and the design review table |
