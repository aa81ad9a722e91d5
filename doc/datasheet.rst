Tafra datasheet
===============

Tafra is a buffered 0.6 V bandgap reference for the 10-bit pipelined ADC of an SG13G2 receiver.
It supplies VREF to the ADC's switched-capacitor stages, carries 100 pF of decoupling on the
macro, and powers down between bursts. After power-down is released it raises READY within
5 us, and from then on VREF stays within 0.5 mV of its kicked steady state.

The bandgap core (bgr) is drawn, and every bench that includes it simulates its extraction. The
filter, buffer, decoupling and the wires between the blocks are still schematics with estimated
wire loads.

Block diagram
-------------

::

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

Operating conditions
--------------------

==========================  ==================================================================
Condition                   Value
==========================  ==================================================================
Supply                      1.14 to 1.32 V
Temperature                 -20 to 85 C
Clock                       20 MHz (see Clock frequency range)
Load on VREF                the ADC's 0.5 pF sampling capacitor, emptied and switched onto VREF
                            at 20 MS/s
Decoupling                  100 pF of cap_cmim on the macro, and the buffer is stable with 70 to
                            130 pF
Supply detector             READY is held low while VDD is below about 1.1 V
==========================  ==================================================================

The sign-off runs its benches at three corners:

======  =======  ======  ===========  ===================================
Corner  Process  VDD     Temperature  Resistors, capacitors and HBT
======  =======  ======  ===========  ===================================
tt      tt       1.2 V   27 C         typical
slow    ss       1.14 V  -20 C        wcs
fast    ff       1.32 V  85 C         bcs
======  =======  ======  ===========  ===================================

Circuit
-------

The currents, hysteresis and thresholds quoted in this section come from operating points and
scratch runs made while designing, on the schematic, unless a run is named.

- **Core (bgr).** A current-mode (Banba) core with a self-cascoded PMOS mirror (M1 to M3 of
  55 um by 4 um under tops of 450 um by 1 um, so M1 to M3 sit at one Vsd whatever their drain),
  Q1 of 16 and Q2 of 128 separate npn13G2 units, and R1, two R2 and R3 of rppd. R2/R1 is 7.35,
  set by the drift bench, and a 15 um rppd lifts M3's cascode drain toward VA. An NMOS-input
  error amplifier (400 um2 pair, a tail of 0.62 of M1's current, self-cascoded load, about
  3.5 pF of compensation to the mirror's source rail) holds the two branch taps at 0.8 of R2
  equal. A mirror leg gives IBUF, which follows 1/R.
- **Start-up and core_ok.** A replica npn13G2 fed from the gate line judges whether Q1 carries
  its share of the branch current. Until it does, a stacked NMOS pulls the gate line low. core_ok
  is high only when the core is up and the supply detector passes. The detector compares a
  divided supply (18 and 22 unit segments, 1.83 times VBG) with VBG through an RC, has about
  20 mV of hysteresis, is off in power-down and is held off until the core is up.
- **Layout.** bgr is drawn by one Magic Tcl script. It holds a 12 by 12 common-centroid npn13G2
  array with Q1's 16 units symmetric about its centre inside a ring of dummies, one interleaved
  block of unit rppd segments for R1 to R3, and the mirror and input pair in common-centroid
  order with dummies. It measures about 501 by 283 um.
- **Filter.** Rf of about 3 Mohm (rppd) and Cf of 5 pF (cap_cmim), with a transmission gate of
  0.5 um devices across Rf. The gate is closed in power-down, and an NMOS on VBG then empties Cf
  through it.
- **Buffer.** A unity-gain two-stage Miller amplifier. The NMOS input pair (24 um by 2 um,
  105 uA tail) feeds a folded cascode whose PMOS mirror sits at the top, so both cascoded sinks
  follow VDD. The output stage is a PMOS common source (56 um by 0.16 um) with an NMOS sink, and
  Cc is 1.8 pF of cap_cmim. The nulling resistor is an NMOS in triode between the first-stage
  output and Cc. Its gate comes from an NMOS diode stacked on the output PMOS's gate, so Rz
  follows 1/gm2. In the loop bench of the CI run of 51fa5fb (extracted core) the DC loop gain is
  67 to 72 dB and Rz times gm2 is 47 to 56 over the three corners.
- **Decoupling.** Twelve cap_cmim units of 74.48 um square, 100 pF in 66,600 um2.
- **Sequencer.** tafra_seq, in SystemVerilog. PD or a low core_ok resets it asynchronously. A
  two-flop synchroniser releases a 7-bit counter on the gated clock, which opens the short and
  then raises READY. The sequencer sits behind its own power switch, and its outputs are held by
  PD or a low core_ok.

Wake-up
-------

While PD is high the core, filter and buffer are off, the filter short is closed and Cf is
emptied through it. Once PD falls the core starts, and core_ok rises when the core is up and the
supply passes the detector. The sequencer then counts edges of the clock, which reaches it through
the NAND gate while READY is low:

=======================  ==========================================  ==============================
Event                    When                                        Note
=======================  ==========================================  ==============================
PD falls                 start of the wake                           core, filter and buffer start
core_ok rises            once the core is up and VDD is in range     the sequencer leaves reset
synchroniser releases    2 clock edges after core_ok                 the counter starts
short opens              70 clock edges after core_ok (count 68)     VF follows VBG through Rf
READY rises              78 clock edges after core_ok (count 76)     the clock is gated off
=======================  ==========================================  ==============================

At 20 MHz the short opens about 3.5 us and READY rises about 3.9 us after core_ok. The ADC may
start converting at READY. A low core_ok at any time, for example a supply dip below the falling
trip, resets the sequencer and drops READY, and the next wake starts from its beginning. Because
Cf is emptied in power-down, a short PD pulse during a wake also restarts from an empty filter.
With PD high for 100 ns at 2 us into a wake, READY rose 4.28 us (tt) and 4.73 us (slow) after the
last release (``make record-modes``, extracted core, commit 2bdd92a).

Clock frequency range
---------------------

The sequencer counts clock edges, not time, so the wake rows hold only over a range of clock
frequency. A faster clock opens the short before the core has brought VF to VBG through R3 and
Cf, and what is left on Cf then decays only with Rf times Cf (about 15 us), long after READY, so
the hold error grows. A slower clock moves READY later, and below some frequency READY comes
more than 5 us after the release. The wake bench runs at 20 MHz alone.

If CLK stops during a wake, the counter stops with it. The short keeps its state, READY stays
low, and counting resumes where it stopped when the clock returns. Once READY is high the NAND
gate holds the sequencer's clock off, so CLK has no effect on the macro until the next power-down.
The logic bench stops the clock for 10 us at three points of a wake (1, 40 and 77 edges after
the release) and finds READY low throughout and the count resumed with the clock.

CLK may run from 18 to 25 MHz. At both ends, with the ADC's kicks kept at 20 MS/s, both wake
rows are met at slow and fast (``make record-clock-range``, extracted core, commit ec49255):

=========  ======  ==============  ===========  =====================
Clock      Corner  READY (us)      Hold (mV)    VF minus VBG at open
=========  ======  ==============  ===========  =====================
18 MHz     slow    4.884           0.046        0.096 mV
18 MHz     fast    4.717           0.284        -0.287 mV
25 MHz     slow    3.660           0.170        0.073 mV
25 MHz     fast    3.500           0.393        -0.313 mV
=========  ======  ==============  ===========  =====================

At 18 MHz READY at slow is 0.12 us inside its limit, so the lower end has little room. At
25 MHz the hold at fast is 0.393 mV against 0.5 mV, and it grows with the clock. The typical
corner was not run at either end.

Results
-------

The table is generated from a sign-off run by ``make datasheet``, which reads the run's
spec/values.csv and report.json and the limits in signoff/. For each row it gives the figure at
each corner (least to greatest where a row has several decoupling values, ramps or samples),
the least and greatest over all corners, and the source:

- **extracted core:** bgr from its extraction, with the filter, buffer, decoupling and the wires
  between the blocks on the schematic with estimated wire loads. The core_drift row of the bgr
  configuration runs the extracted core alone.
- **schematic:** the core's own schematic leaves. The core loop is broken between the amplifier
  output and the gate line, which the drawn core joins in one net.
- **model:** the Python model (``model/``), with every parameter read at the same corner from
  operating points and AC runs of the macro. The agreement row compares it with the extracted
  core's kick response from 10 to 40 ns after one isolated kick.
- **RTL** and **routed netlist:** the logic bench and the reset test run the sequencer's RTL
  in Icarus, once. The flow rows come from the kit's stock OpenROAD flow, run once, and give
  the worst of its slow and fast Liberty corners with a 5 % derate, so their one column is not
  the tt corner.

A row on the open list (signoff/pending) reads pending, and a row whose figure is not in the
run reads not measured. Power-down current is judged at fast and active power at tt, as the
specification states them, and drift is taken at 1.2 V at every process corner. The noise
figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

.. include:: datasheet_table.rst

The model is a small-signal description of the buffer, and it treats the kick as the charge that
the emptied 0.5 pF load draws from VREF. The model's SNDR loss comes from a replay of 2^14
samples of a full-scale tone through a 10-bit pipeline of 1.5-bit stages. It reads slightly
below zero at every corner, which is below the replay's resolution, since the quantization error
of a coherent tone moves by a few hundredths of a dB with any small change of the transfer.

Every plot is made by ``make datasheet`` from the run's folder and names its run in its
footnote.

.. figure:: datasheet_wake.png

   Wake-up after PD release at each corner (wake bench, extracted core). The middle panel shows
   VREF against the settled period of the bench's reference run. The kicks start at READY, and
   from then on it shows VREF 40 ns after each kick.

.. figure:: datasheet_drift.png

   VREF against temperature at 1.2 V (drift bench, extracted core).

.. figure:: datasheet_psrr.png

   Supply rejection at VREF from 1 Hz to 1 MHz (psrr bench, extracted core).

.. figure:: datasheet_kick.png

   VREF after one isolated kick, from the transistors (extracted core) and the model, and their
   difference against the agreement limit from 10 to 40 ns (model bench).

.. figure:: datasheet_mismatch.png

   VREF over the mismatch bench's fixed seeds at tt (extracted core).

.. figure:: datasheet_layout.png

   The drawn core (bgr) as the bgr sign-off extracted it.

Recorded runs that miss
-----------------------

These runs are make targets or crossed corners rather than rows of the sign-off run, so their
figures are written here with the run and commit that made them. The design notes give their
causes and the attempts made.

- **100 us supply ramp at fast.** The whole macro on a 100 us ramp with PD low and the clock and
  kicks running (``make record-ramp``, schematic core) meets its 0.5 mV at tt (0.472 mV) and slow
  (0.118 mV) on commit 78c15aa. At fast (commit 2756d18) READY rises at 87.0 us, while the supply
  still climbs, with VREF 1.050 mV from its settled period, and 1.195 mV at worst. The supply
  slope lifts VBG by about 0.68 mV until the ramp ends. No fix has been tried yet.
- **VREF's spread at fast.** Over 40 seeds the untrimmed sigma over mean is 1.34 % at fast and
  1.07 % at slow against the specification's 1.2 % (``make record-mismatch-corners``, extracted
  core, circuit of 9014bbe, and 1.339 % and 1.066 % again on 2bdd92a). CI runs the row at tt
  alone. The HBTs give about 4.3 mV of it through Q1's 16 units. Of three attempts, the one that
  keeps the 1:8 ratio and the 12 by 12 array still read 1.27 %.
- **Line excursion at two crossings.** The line bench reads 0.365 mV at ss, 1.14 V, 85 C with wcs
  passives and 0.354 mV at sf, 1.32 V, 85 C against the project's 0.3 mV (``make
  record-crossings``, extracted core, circuit of c3d732e). A fix met 0.3 mV at all nine
  crossings (commit f4560b1), but the clean-clone CI run on it lost the operating points of the
  kick bench at slow and of the wake and pd benches at fast, so it was reverted.
- **A crossing that does not converge.** At ss MOS with bcs passives, 1.14 V, -20 C, the
  operating point of the psrr bench and of the wake bench's reference transient does not converge
  on the extracted core, so those runs give no supply-rejection or hold figure there. The wake
  itself runs and READY rises at 4.43 us (commit 2bdd92a).
- **Noise, a stretch row.** The integrated VREF noise is 105.0, 93.2 and 121.7 uVrms at tt, slow
  and fast against 100 uVrms (noise bench, extracted core, clean-clone runs of 2bdd92a and
  2fbedf9), so it is missed at tt and fast. The folded buffer's top mirror added about 15 uVrms to
  the core's noise through the filter. Rf halved for more wake-hold margin raised it to 123.9,
  110.5 and 143.0 uVrms (noise bench, extracted core, on that attempt's copy).

Three recorded runs gave no figure. The start-up run with M1 narrowed by 2 % stopped at 0.906 ms
of its 1 ms ramp at tt on a time step too small (schematic core, working tree on top of 2d3aaad).
The supply dip at slow (``make record-modes``, commit 2bdd92a) ends with 56 kicks after READY,
against the 60 that the hold measurement needs. The 1 ms supply ramp with the sequencer's flops
in randomised states was never run to its end.

Limits of this cut
------------------

- The core loop's phase margin is shown on the core's schematic, because the drawn core joins
  the amplifier output and the gate line in one net and the loop cannot be broken there.
- The wake bench takes 7 to 8 minutes of CPU at one corner against the project's 3-minute target.
- The wake hold is met at the eight crossings that give a figure, with the least margin at ff MOS
  with wcs passives, 1.32 V, 85 C (0.443 mV, ``make record-crossings``, extracted core, commit
  2bdd92a).
