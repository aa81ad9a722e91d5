Tafra datasheet
===============

Tafra is a buffered 0.6 V bandgap reference for the 10-bit pipelined ADC of an SG13G2 receiver.
It supplies VREF to the ADC's switched-capacitor stages, carries 100 pF of decoupling on the
macro, and powers down between bursts. After power-down is released it raises READY within
5 us, and from then on VREF stays within 0.5 mV of its kicked steady state, also after a PD
pulse of 100 ns during a wake (recorded mode-change runs at tt and slow).

The bandgap core (bgr) is drawn, and every figure of a bench that includes it comes from its
extraction. The filter, buffer, decoupling and the wires between the blocks are still schematics
with estimated wire loads. Figures are taken by ``signoff run signoff/tafra.toml`` (and
``signoff/bgr.toml`` for the core alone) in the CI run named in the README, unless the row names
another run. The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -20 C, resistor, capacitor
and HBT wcs) and fast (ff, 1.32 V, 85 C, bcs).

Circuit
-------

The currents, hysteresis and thresholds quoted in this section come from operating points and
scratch runs made while designing, on the schematic, not from the sign-off run.

- **Core (bgr).** A current-mode (Banba) core with a self-cascoded PMOS mirror (M1 to M3 of
  55 um by 4 um under tops of 450 um by 1 um, so M1 to M3 sit at one Vsd whatever their drain),
  Q1 of 16 and Q2 of 128 separate npn13G2 units, and R1, two R2 and R3 of rppd. R2/R1 is 7.35,
  set by the drift bench, and a 15 um rppd lifts M3's cascode drain toward VA. An NMOS-input
  error amplifier (400 um2 pair, a tail of 0.62 of M1's current, self-cascoded load, about
  3.5 pF of compensation to the mirror's source rail) holds the two branch taps at 0.8 of R2 equal. A mirror leg gives IBUF,
  which follows 1/R.
- **Start-up and core_ok.** A replica npn13G2 fed from the gate line judges whether Q1 carries
  its share of the branch current. Until it does, a stacked NMOS pulls the gate line low. core_ok
  is high only when the core is up and the supply detector passes. The detector compares a
  divided supply (18 and 22 unit segments, 1.83 times VBG) with VBG through an RC, has about
  20 mV of hysteresis, is off in power-down and is held off until the core is up. Its rising trip
  is 1.096 to 1.103 V and its falling trip 1.075 to 1.082 V over the three corners (trip bench).
- **Layout.** bgr is drawn by one Magic Tcl script: a 12 by 12 common-centroid npn13G2 array
  with Q1's 16 units symmetric about its centre inside a ring of dummies, one interleaved block
  of unit rppd segments for R1 to R3, and the mirror and input pair in common-centroid order with
  dummies. It measures about 501 by 283 um.
- **Filter.** Rf of about 3 Mohm (rppd) and Cf of 5 pF (cap_cmim), with a transmission gate of
  0.5 um devices across Rf. The gate is closed in power-down, and an NMOS on VBG then empties Cf
  through it.
- **Buffer.** A unity-gain two-stage Miller amplifier. The NMOS input pair (24 um by 2 um,
  105 uA tail) feeds a folded cascode whose PMOS mirror sits at the top, so both cascoded sinks
  follow VDD and the DC loop gain is 67 to 72 dB. The output stage is a PMOS common source
  (56 um by 0.16 um) with an NMOS sink, and Cc is 1.8 pF of cap_cmim. The nulling resistor is an
  NMOS in triode between the first-stage output and Cc. Its gate comes from an NMOS diode stacked
  on the output PMOS's gate, so Rz follows 1/gm2 and Rz times gm2 stays between 47 and 56 at
  every corner.
- **Decoupling.** Twelve cap_cmim units of 74.48 um square, 100 pF in 66,600 um2.
- **Sequencer.** tafra_seq, in SystemVerilog. PD or a low core_ok resets it asynchronously. A
  two-flop synchroniser releases a 7-bit counter on the gated 20 MHz clock. The short opens at
  count 68 and READY rises at count 76. READY also stops the clock at the macro's NAND gate. The
  sequencer sits behind its own power switch, and its outputs are held by PD or a low core_ok.

Pins
----

=====  =========  ==============  =====================================================
Pin    Direction  Level           Function
=====  =========  ==============  =====================================================
VDD    supply     1.14 to 1.32 V  the one supply, shared with the baseband logic
VSS    ground     0 V             substrate and ground
PD     input      VDD logic       power-down, active high, asynchronous
CLK    input      VDD logic       ADC clock, 20 MHz, runs the sequencer
VREF   output     0.6 V           buffered reference, 100 pF on the macro
READY  output     VDD logic       high once VREF is within 0.5 mV of its settled value
=====  =========  ==============  =====================================================

Wake-up
-------

============================  =============================  ===========================
Event                         Time after PD falls (tt)       Note
============================  =============================  ===========================
core_ok rises                 not measured in this run       counting starts two clocks later
short opens                   3.98 us                        count 68, 8 clocks before READY
READY rises                   4.38 us                        count 76, limit 5 us
============================  =============================  ===========================

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - VREF, settled, whole macro
     - 0.57 to 0.63 V (0.594 to 0.606 V at tt)
     - 0.6002 V
     - 0.6024 V
     - 0.5976 V
     - wake
   * - Kick error 40 ns after each 0.5 pF kick at 20 MS/s, against the settled period
     - at most 0.5 mV
     - 0.012 mV
     - 0.022 mV
     - 0.005 mV
     - kick
   * - Isolated-kick residue 40 ns after the first kick, which follows a dump phase
     - none
     - -0.121 mV
     - -0.130 mV
     - -0.109 mV
     - kick
   * - Supply rejection at VREF, DC to 1 MHz (least, at 1 MHz)
     - at least 26 dB
     - 32.6 dB
     - 32.0 dB
     - 33.0 dB
     - psrr
   * - READY after PD release
     - at most 5 us
     - 4.38 us
     - 4.43 us
     - 4.27 us
     - wake
   * - VREF error 40 ns after each kick from READY on
     - at most 0.5 mV
     - 0.140 mV
     - 0.025 mV
     - 0.286 mV
     - wake
   * - Active power, clock and kicks running
     - at most 1.0 mW at tt
     - 0.808 mW
     -
     - 0.978 mW
     - wake
   * - Power-down current, clock running, worst of VREF at 0 V, 0.6 V and VDD
     - at most 500 nA at fast
     -
     -
     - 254 nA
     - pd
   * - Drift, box method, -20 to 85 C at 1.2 V
     - at most 60 ppm/C
     - 7.2 ppm/C
     - 13.7 ppm/C
     - 17.5 ppm/C
     - drift
   * - VBG drift of the core alone, -20 to 85 C at 1.2 V
     - at most 60 ppm/C
     - 8.4 ppm/C
     - 11.6 ppm/C
     - 15.0 ppm/C
     - core_drift
   * - Untrimmed VREF sigma over mean, 40 fixed seeds
     - at most 1.2 %
     - 1.193 %
     -
     -
     - mismatch
   * - Buffer phase margin with 70, 100 and 130 pF
     - at least 50 deg
     - 61.7, 65.6, 66.3 deg
     - 60.1, 65.2, 66.9 deg
     - 62.8, 65.4, 65.1 deg
     - loop
   * - Buffer DC loop gain
     - none
     - 71.1 dB
     - 72.4 dB
     - 67.5 dB
     - loop
   * - Rz times gm2 at the operating point
     - none
     - 51.2
     - 56.3
     - 47.3
     - loop
   * - Core loop phase margin (schematic core)
     - at least 45 deg
     - 61.2 deg
     - 57.1 deg
     - 64.8 deg
     - core_loop
   * - VBG 20 us after a 100 ns and a 1 ms supply ramp
     - 0.57 to 0.63 V
     - 0.598, 0.600 V
     - 0.599, 0.602 V
     - 0.596, 0.598 V
     - startup
   * - VREF excursion, DC supply sweep 1.03 to 1.32 V
     - project, at most 0.3 mV
     - 0.148 mV
     - 0.081 mV
     - 0.284 mV
     - line
   * - Supply detector rising and falling trip
     - project, at most 1.14 V and at least 1.03 V
     - 1.099, 1.078 V
     - 1.103, 1.082 V
     - 1.095, 1.075 V
     - trip
   * - VREF at core_ok on a 1 ms supply ramp, against its final value
     - project, at most 0.3 mV
     - 0.151 mV
     - 0.171 mV
     - 0.107 mV
     - supply_ramp
   * - Integrated VREF noise, 1 kHz to 20 MHz, estimated from .noise (stretch)
     - at most 100 uVrms
     - 105.0 uVrms
     - 93.2 uVrms
     - 121.7 uVrms
     - noise
   * - Model against transistors, worst VREF difference over an isolated kick's response from 10
       to 40 ns (model against the extracted core)
     - at most 0.15 mV
     - 0.105 mV
     - 0.083 mV
     - 0.108 mV
     - model
   * - Transistors' largest VREF deviation from 10 to 40 ns after an isolated kick
     - none
     - 0.557 mV
     - 0.431 mV
     - 0.590 mV
     - model
   * - Model SNDR loss of a 10-bit pipeline replay, full-scale tone (model, stretch)
     - at most 0.5 dB
     - -0.029 dB
     - -0.027 dB
     - -0.023 dB
     - model

Every figure comes from the clean-clone run of ``.ci/run`` on commit 2fbedf9, with the drawn core
extracted, the rows' figures from that run's spec/values.csv. The isolated-kick residue, the
loop gain, Rz times gm2, the transistors' kick deviation and the active power at fast are printed
by the same benches in that run. The model's figures come from the model, with its parameters
taken from that run's own block simulations at each corner. The noise figure is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

Power-down current is judged at fast only and active power at tt only, as the specification
states them. Drift is taken at 1.2 V at every process corner.

Limits of this cut
------------------

- The core loop's phase margin is shown on the core's schematic, because the drawn core joins
  the amplifier output and the gate line in one net and the loop cannot be broken there.
- The logic bench, the reset test and the sequencer's flow are not built.
- The model's SNDR loss reads slightly below zero at every corner. That is below the replay's
  resolution: a coherent tone's quantization error moves by a few hundredths of a dB with any
  small change of the transfer.
- The integrated noise misses the stretch figure of 100 uVrms at tt and fast. The folded
  buffer's top mirror added about 15 uVrms to the core's noise through the filter.
- The wake bench takes about 20 minutes of CPU at one corner against a 3-minute target.
- At two crossed corners the line excursion misses its project bar of 0.3 mV (0.365 mV at ss,
  1.14 V, 85 C and 0.354 mV at sf, 1.32 V, 85 C; ``make record-crossings``, extracted core,
  circuit of c3d732e). At ss MOS with bcs passives, 1.14 V, -20 C the
  operating point of the psrr bench and of the wake bench's reference does not converge. The
  wake hold is met at the other eight crossings, at worst 0.443 mV at ff MOS with wcs passives,
  1.32 V, 85 C, and READY comes at most 4.63 us after the release (wake bench, extracted core,
  commit 2bdd92a). The design notes give the
  figures at every crossing.
- The untrimmed sigma is 1.193 % at tt (CI row), 1.07 % at slow and 1.34 % at fast over 40 seeds
  (``make record-mismatch-corners``, extracted core, circuit of 9014bbe, and 1.066 and 1.339 %
  again on 2bdd92a): the specification's 1.2 % is missed at fast and met with
  almost no margin at tt. The HBT term through Q1's 16 units sets most of it.
- PD pulsed high for 100 ns at 2 us into a wake gives READY 4.28 us (tt) and 4.73 us (slow)
  after the last release (``make record-modes``, extracted core, commit 2bdd92a), since Cf is
  emptied in power-down. Before that change it gave 5.63 and 7.48 us.
- On a 100 us supply ramp of the whole macro with the kicks running (``make record-ramp``,
  schematic core) READY rises and every kick from READY on holds within 0.5 mV at tt (0.472 mV)
  and slow (0.118 mV), both on commit 78c15aa. At fast (commit 2756d18) READY rises at 87 us
  while the supply still climbs, and VREF is then 1.05 mV from its settled value (1.195 mV at
  worst). Short runs of tafra_analog on the schematic core show the supply slope lifting VBG by
  about 0.68 mV until the ramp ends.
