Design notes
============

These notes keep each failure met while building the design, with its cause and fix, and the
results of the recorded runs that are make targets rather than bench rows. The figures in the
failure notes come from the bench named in the note, or else from operating points and short
scratch runs made while designing, on the schematic, and they were not repeated on the final
netlist. The figures of the recorded runs name their make target or bench and say whether they
come from the schematic or from the extracted core.

Buffer and filter
-----------------

- Mirror currents in the buffer bias came out 30 % high. A single 2.5 um finger used as the bias
  diode had a threshold 34 mV above the wider tail fingers (narrow-width effect). We now use one
  5 um finger as the unit throughout the bias.
- A single 40 um PMOS finger carried 1.8 uA where a 16 um device carried 5.9 uA at the same bias.
  Very wide single fingers give wrong currents in the kit's model, so every finger is kept at
  10 um or less.
- The first replica arrangement for the nulling resistor ruined its tracking. Stacked over the
  gate diode, the replica PMOS ran in triode (Vds 0.14 V against a saturation voltage of 0.22 V),
  so its gate sat up to 47 mV away from the first-stage output. The replica is now a diode of its
  own, fed by a weak PMOS source, with the NMOS gate diode stacked on its gate node.
- The buffer offset moved 1.65 mV from -20 to 85 C at tt. The mirror at L = 1 um and the 0.13 um
  output PMOS have different gate-voltage temperature coefficients. A 0.5 um mirror brought the
  spread to 0.56 mV.
- The first-stage gain is only about 27. The pair's output conductance stays near 10 uS at 25 uA
  whatever its length, because L = 4 um barely beats 0.5 um in this model. This is accepted for
  the first cut.
- With VREF at VDD in power-down, 160 nA flowed through the output sink stack. Narrowing the sink
  switch from 160 um to 40 um cut it to 48 nA.
- The first replica arrangement left Rz times gm2 at 40.2, 48.9 and 63.4 at slow, tt and fast
  (-18 % and +30 %), worse than a plain rppd of the same value, which measured 53.0, 48.8 and
  45.3. The replica's Vsd equals its Vsg and differs from the output device's VDD - VREF, and
  the resistor had only 60 mV of overdrive. We dropped the replica. The gate diode now sits on
  the output gate itself and its 5 uA is returned by an NMOS sink, and the triode device uses the
  same 2.4 um finger as the diode. Rz times gm2 is now 53.5, 51.5 and 51.5 (loop bench, slow, tt
  and fast), so the MOS resistor stays. The plan's wording of a scaled replica no longer
  describes the cell.
- Changing the triode device's width moved Rz by about 3 times for a 2.2 times change in width,
  through the width dependence of its threshold. Matching its finger to the diode's fixed this.
- Narrowing the output sink's switch to cut leakage dropped gm2 from 4.43 to 3.83 mS, because the
  switch degenerates the 2 um sink. The sink switch stays at 40 um, and every other mirror switch
  was made as dense (10 uA/um).
- A 90 uA first-stage tail gave 30 dB of supply rejection, but the operating point of the kick
  bench then failed at tt, so the first cut kept 70 uA. The folded buffer below runs 105 uA and
  its kick bench converges at every corner.
- The operating point of the whole analog top level failed at the slow corner with every buffer
  version, in the kick bench and in the wake bench's reference, and ngspice fell back to a
  transient operating point with VF near 0.24 V. A 1 Tohm shunt on every node (``rshunt``) in
  those two decks lets it converge.
- The wake bench missed the hold row at fast by 0.76 mV. The input pair's gate current (48 um
  by 4 um, thin oxide) drew about 0.3 nA through Rf at ff, so VF sat 0.80 mV below VBG in the
  settled state (0.21 mV at tt). When the short opens VF starts at VBG and falls to that drop with
  the Rf Cf time constant of about 14 us, long after READY. The pair is now 24 um by 2 um, the
  same W/L in a quarter of the area, which leaves 0.22 mV at fast. The wake error at fast fell
  from 0.76 to 0.19 mV, and the phase margin rose to 74 deg or more.
- The kick figure first compared the first kick with the unkicked period before it, so it
  always equalled the isolated-kick residue and could not see the periodic error. A kick is now
  compared with the kick before it, from the second kick on, and the first kick is reported
  alone as the isolated-kick residue.

- The buffer set VREF's line sensitivity (VREF - VF moved 4.6 to 7.1 mV/V). An output cascode
  with its gate a fixed offset below VDD only brought the slope to 3 to 4 mV/V, because the
  output PMOS was pushed to a Vsd of 0.16 V and the cascode's own Vsg moved with VDD. It was
  dropped.
- A folded-cascode first stage with its mirror at the bottom still gave 1.9 mV/V. The output
  node follows VDD but the NMOS mirror's input does not, so the cascode's 0.7 uS output
  conductance saw the whole supply swing. With the mirror at the top both sink drains follow
  VDD and their conductances cancel. The DC loop gain rose from 46.5 to 71.1 dB at tt, and the
  input pair was left at 24 um by 2 um.
- The cascode bias first came from an always-on PMOS pseudo-resistor, whose gate moved 0.39 V/V
  and the bias current 27 %/V. The NMOS cascode gate now comes from a PMOS copy of the mirror
  gate, with a small start-up device that is off in power-down.
- At the hot corners the feed of the Rz gate diode sat near triode and lost 12 to 15 %/V of its
  current, the largest remaining line term. The diode current was cut from 5.5 to 1.1 uA and the
  output PMOS lengthened to 0.16 um. Rz times gm2 is very sensitive to that feed's width (0.50 to
  0.42 um moved slow from 55 to 58).
- Supply rejection at ss, 1.14 V and 85 C was 26.2 dB. The tail went to 105 uA and Cc to
  1.8 pF, and the mirror length from 0.5 to 0.3 um to win back the phase lost to its pole.
- Cascodes of 5 um starved the sinks and the top mirror (line excursion 0.35 to 0.40 mV,
  rejection 26.2 dB). They are 10 um.
- The loop bench's first direct Newton step reached NaN at ss, -20 C with fast passives, and
  the operating point at slow stalled for over ten minutes once the core was extracted (a
  singular matrix at an npn13G2 emitter node). The bench starts with gmin stepping, shunts every
  node with 1 Tohm and solves with KLU.

Bandgap core
------------

- Drift at fast reached 106 ppm/C. A single start-up NMOS (2 um by 0.3 um) leaked 30 nA at 85 C
  with its gate near 0 V and put 0.8 mV of offset on the amplifier. Two stacked NMOS at 0.13 um
  fixed it. In this process the 0.3 um device leaks more than the 0.13 um one.
- With its inputs at the branch nodes the amplifier's tail had only about 0.13 V at fast and
  85 C. The inputs now come from taps at 0.7 of each R2.
- R2/R1 settled at 7.56, not near 6 as planned, once the taps, M3's Vsd and the buffer load were
  in. At 9.5 the drift is 314, 324 and 305 ppm/C at tt, slow and fast (``make
  record-drift-ratio``), about five times the limit.
- The first cut missed the mismatch row at 1.31 % (8 and 64 units, 2 um mirror, 150 um2 pair,
  1 um rppd). Per term (40 seeds, bgr alone) the HBTs gave 4.8 mV, the MOS 5.7 mV (amplifier 3.7,
  M1 to M2 3.0, M3 1.6) and the resistors 3.5 mV. We moved to 2 um rppd, a 4 um mirror, a
  400 um2 pair, and 16 and 128 units, as the review allows above 1.0 %.
- Enlarging the amplifier's load moved its mirror pole near the crossover, and the core's phase
  margin fell to 36 to 39 deg. A 17/8 load and a 5.4 pF compensation capacitor restored it.
- A plain rppd above R3 could not match M3's Vsd to M1's, because VA runs from 0.553 V (fast)
  to 0.71 V (slow) and crosses VBG with temperature. The mirror is now self-cascoded (tops of
  450 um by 1 um, 33 times M1's W/L), so M1 to M3 all sit at a Vsd of 0.13 to 0.17 V whatever
  their drain. A 15 um rppd (R4) lifts M3's cascode drain about 13 mV toward VA.
- The amplifier's load left its two drains 5 to 14 mV apart over the corners, which moved with
  the supply. The load is self-cascoded as M1's pair scaled to half the tail current.
- After the mirror change the drift rose to 56, 68 and 47 ppm/C at tt, slow and fast. R2/R1 was
  retuned to 7.35 with the drift bench, and the amplifier taps moved from 0.7 to 0.8 of R2 for
  tail headroom when hot.
- With the comparator fed straight from VBG, its switching kicked VBG by about 1.9 mV for 1 to
  2 us on a supply ramp (supply_ramp bench, extracted core, 0.34 mV error at tt), and core_ok
  glitched during VBG's start-up overshoot. The comparator now reads VBG through an RC (136 kohm
  and 2 pF), which cut the kick to about 10 uV on the schematic.
- That RC and the first compensation capacitor slowed VBG's recovery after the wake, and the
  hold row failed at 0.89 mV. The start-up pull-down was lengthened to 2 um and the amplifier's
  compensation capacitor shrunk from 5.4 to about 3.5 pF.
- Timestep too small in the replica npn at slow, -20 C, when core_ok fell on a supply ramp-down.
  The NOR gate's overlap capacitance kicked the saturated replica's collector. The detector output
  is now buffered by two inverters before the NOR.

Supply detector
---------------

The detector compares a divided supply with VBG. The divider has 18 unit segments above its tap
and 22 below, so the rising trip is 1.83 times VBG. One more segment below the tap is shorted
while the supply is low and opened once it passes, which puts the falling trip about 20 mV below
the rising one. The comparator's second stage is a copy of its load, so the trip sits where its
two load nodes are equal and carries no built-in offset. The divider is switched off in
power-down, and the comparator output is held low until the core-up detector passes, so the
detector cannot pass while VBG is still low.

The trip window is budgeted from the trip bench (DC sweep up and down, schematic):

========================================  =====================  =====================
Term                                      Rising trip            Falling trip
========================================  =====================  =====================
Nominal at tt                             1.099 V                1.079 V
VBG over corners and crossings            1.095 to 1.105 V       1.075 to 1.085 V
VBG and comparator mismatch, 3 sigma      plus or minus 31 mV    plus or minus 31 mV
Hysteresis                                20.2 to 21.0 mV
Window                                    up to 1.137 V          down to 1.044 V
========================================  =====================  =====================

The highest rising trip stays below the 1.14 V supply minimum, and the lowest falling trip stays
above the supply where the buffer still holds VREF (about 1.03 V at ss and 85 C). The mismatch
term is the measured sigma of 40 seeds at tt (10.4 mV rising, 10.2 mV falling). Of that, VBG's
own 5.4 mV sigma gives plus or minus 30 mV at the trip, and the comparator offset and divider
plus or minus 9 mV.

- The first second stage was an inverter and read 26 mV high. It was replaced by the copy of the
  comparator's load.
- A 20 and 24 segment divider put the highest 3-sigma rising trip near 1.145 V. It is 18 and 22.
- A falling DC sweep that started on its own started on a false operating point at one seed
  (54 mV of hysteresis). A slow transient instead failed with timestep too small in the HBTs at
  3 of 40 seeds. The bench now takes the supply up and down in one DC sweep, so each point
  continues from the one before.

Drawn core
----------

- The first DRC run gave 62 M1.d and 124 M2.b errors. Without gate vias, short devices had bare
  gate pads under the metal1 area rule, and the gate vias' metal2 sat 0.145 um from the
  generator's source and drain metal2. Devices are now drawn without vias, with the script's own
  source and drain vias and both gate pads widened to 0.43 um.
- Sparse stalled on the extraction's temperature sweep (unfinished after 10 minutes for six
  points). The drift benches solve with KLU, which gives the same drift to 0.01 ppm/C, and the
  whole-macro drift bench also shunts every node, because its operating point went singular at
  the slow corner on a floating node of the extraction.
- On the extracted core the wake bench missed its hold row (0.567 mV at tt and 0.909 mV at fast,
  clean-clone run of ce36785), where the schematic core read 0.071 mV at tt. Scratch runs of
  tafra_analog alone, with the short driven from a source and no kicks, showed the cause: VBG
  overshot to 0.83 V after the release (0.66 V on the schematic core), charged Cf through the
  short, and was still 0.49 mV high when the short opened at tt. Copies of the extraction with
  groups of wire capacitances removed put it on the coupling of the detector node DET to its two
  inverters and to the amplifier's bias and input: DET then stayed between 0.5 and 0.1 V for about
  0.5 us, and the start-up pull-down it drives pulled the gate line low for that long. A filter
  short of 4 and 6 um devices at 0.13 um, tried first in a scratch run, left the tail unchanged
  and raised the step that the short's charge puts on VF when it opens (0.16 mV on the schematic
  core), so the short kept its 0.5 um devices. Driving the pull-down from the buffered detector
  instead made the overshoot worse (0.96 V), since the pull- down then stayed fully on until DET
  crossed the inverter's threshold. The amplifier could not pull the gate line back fast enough:
  its tail, a copy of 0.31 of M1's current, slewed the gate line's mirror gates and the 3.5 pF
  compensation capacitor. The tail reference M5, the tail mirror and the load are now doubled at
  the same current density (M5 17 um, tail mirror 20 um, loads 17 um and 140 um), which took the
  core loop from 0.48 to 0.77 MHz at tt (phase margin 74 to 61 deg, 57 deg at slow, core_loop on
  the schematic). In a scratch run with M5 and the load doubled, before the tail mirror was
  widened to match, VBG was 0.16 mV high at tt when the short opened at the old count. The
  sequencer now opens the short at count 64 and raises READY at count 72 (they were 52 and 60),
  which gives the core 0.6 us more before the short opens and puts READY about 4.2 us after the
  release, within the 5 us limit. In the clean-clone run of c3d732e READY rises 4.18, 4.23 and
  4.07 us after the release at tt, slow and fast, the hold error is 0.159, 0.036 and 0.301 mV, and
  VF - VBG is 0.098, 0.103 and -0.097 mV when the short opens.
  The counts moved again to 68 and 76 for the wake hold at ff MOS with wcs passives, 1.32 V and
  85 C (under Crossed corners).
- In the same run the wake bench's reference (tafra_analog from its operating point) did not
  converge at slow, nor did the power-down bench at fast, on floating nodes of the extraction.
  An operating-point guess of 0.6 V on VREF, VBG and VF lets the reference converge at slow.
  The power-down operating point converges with gmin stepping first, but not with VREF held at
  0 V or VDD by an initial condition. The power-down bench now starts from the free operating
  point and sets VREF through a switch from 10 to 110 ns, then lets it float; the current from
  2 to 3 us is within 1 nA of the current from 1 to 2 us (225 nA at fast, VREF at 0 V,
  ``signoff sim signoff/tafra.toml pd --corner fast``).
- The planted start-up fault patched only the schematic, and its context no longer matched once
  the start-up pull-down was lengthened. With the core simulated from its extraction a schematic
  patch cannot reach the benches, so the fault now patches the schematic and the layout script
  alike and rebuilds both. It is caught (VBG about 20 uV after both ramps at tt).
- The trip bench's operating point at 0.9 V did not converge on the extracted core at tt and fast
  with Sparse, nor with KLU and a 1 Tohm shunt. KLU with gmin stepping first converges at every
  corner and crossing run.
- The clean-clone run of ce36785 took about 32 minutes to the end of the tafra sign-off, over
  the 30-minute aim. The wake bench on the extracted core (about 25 minutes a corner) and the
  40 start-up runs of the mismatch row set most of it. The clean-clone run of c3d732e, with the
  wake bench's trtol kept at 7 and six mode-change runs at the lowest priority beside it, took
  2137 s (35.6 minutes) in all, 1657 s of it in the tafra benches; it is still over the aim.
  The two sign-off configurations ran one after the other, and bgr's (about 6 minutes) added to
  the total while the last wake runs of tafra left most cores idle. They now run side by side.
  The clean-clone run of 2bdd92a took 1460 s (24.3 minutes), with three recorded runs at the
  lowest priority beside it, and that of 8ab387f 1624 s (27.1 minutes) alone.
- The clean-clone run of 505ca5f failed on the drift bench at tt: its operating point on the
  extracted core with the doubled amplifier tail failed gmin and source stepping, with an HBT's
  temperature limiting receiving NaN. The drift bench now steps gmin first and guesses the
  reference at 0.6 V, as the wake and psrr benches do; it then reads 7.1, 13.7 and 16.8 ppm/C at
  tt, slow and fast.
- The first tail change doubled M5 and the load but left the tail mirror (MNB, MT) as it was, so
  the mirror ran at twice its current density, NB rose and the detector's comparator, biased from
  NB, drew twice its current. The line bench then read 0.382 mV at fast (signoff run on the
  working tree that became 02ebf0d, extracted core). The tail mirror is now doubled too, so NB and
  the comparator's bias are as before; the line bench then read 0.148, 0.081 and 0.284 mV at tt,
  slow and fast.
- The first clean-clone run of this change stopped at the GDS step: the EXTBlock step ran with
  ``$(PYTHON_EXE)``, which is set in the working shell but not under an empty environment, so
  make tried to execute the script itself. It now runs with the project's ``$(PYTHON)``.
- The mode-change runs, twice as long as the wake bench, ran over the 30-minute time-out at tt
  with the kicks running (killed at about 26 minutes of CPU each). tools/records.toml, which
  gates nothing in CI, now sets ``patience = 3``.
- With the doubled amplifier tail the untrimmed sigma reads 1.09 % over the same 40 seeds
  (0.82 % before), against 1.2 %. The extraction now holds more device instances, so the seeds
  may fall on other devices; the change was not analysed further.
- The core loop bench breaks the loop between the amplifier output and the gate line. The drawn
  core joins them in one net, so that bench runs the core's schematic leaves, and the row
  core_phase_margin is shown on the schematic.

Sequencer and top level
-----------------------

- With a random start state, Verilator kept READY high under a held reset until the first clock
  edge. Both outputs are now forced from the reset itself, and every flop resets to 0.
- d_cosim holds its outputs at 0 until its first evaluation, which would open the filter short
  in the operating point. The short is carried inverted across the bridge and a kit inverter
  restores it.
- The gate-level sequencer added 318 nA of leakage at fast. It now sits behind a 16 um PMOS
  header with a pull-down on its switched rail, and FSHORT and READY pass isolation gates held
  by PD or a low core_ok. A first isolation by PD alone let the short open for a few ns while the
  rail came up.
- The wake bench's operating point in power-down does not converge with the d_cosim bridges in
  the circuit. The run starts from 0 V everywhere (``uic``), which is also the state after a long
  power-down.
- ngspice wrote repeated time points into the wake table at its default precision, which broke
  the measurement. The deck sets ``numdgt`` to 15.
- Any XSPICE instance, even one bridge on a static node, raises the accepted time points of a
  transient by about 1.8 times. With the kick load, which sets most time points, this keeps the
  wake bench at about 8 minutes of CPU against the 3-minute target.
- The cause of the 1.8 times is ngspice itself: with any XSPICE device in the circuit it lowers
  trtol, the truncation-error factor of its time-step control, from 7 to 1 for the whole
  circuit. On the extracted core with the doubled amplifier tail and the counts 64 and 72 the
  wake bench then ran over its 30-minute time-out at all three corners. The wake and mode-change
  decks now keep the default with ``set xtrtol=7``, as every other transient bench runs. At tt
  that run took 19.1 minutes of CPU against 54.8 minutes at trtol 1, and gave a hold error of
  0.159 against 0.162 mV, READY at 4.17503 against 4.17502 us and the same 0.808 mW.
- The ADC starts converting at READY in the wake and mode-change benches: a kit flop clocked on
  the falling clock edge, reset while READY is low, gates the kick phase and keeps the sampling
  capacitor emptied until then. The clock keeps running throughout. The hold row judges only the
  kicks from READY on, so the kicks before READY only cost time points; the first kicks after
  READY now also carry the start of the kicked steady state.
- The kick load's own non-overlapping phase generator (kit NOR gates and delay inverters) cost
  about half as much CPU again as phases from the bench with kit inverters as switch drivers, with the
  same number of time points. The bench phases are used now.
- A PD pulse of 100 ns at 2 us into a wake put READY 5.63 us (tt) and 7.48 us (slow) after the
  last release (mode 2 of ``make record-modes`` on 51a6a44). Runs of tafra_analog alone with
  the short held closed, extracted core, commit 4128a05, showed the cause. The short is closed
  in power-down, so Cf kept 0.43 V through the pulse while the core had not emptied. The
  restarted core overshot VBG to 0.87 V (0.80 V from a long power-down) and charged Cf to
  0.82 V, which then fell back through R3 over about 1 us. The supply detector's reference
  follows VBG through its filter, rose above the divided supply, and dropped core_ok again
  1.1 us after it had risen, so the count began again (tt); at slow core_ok did not rise again
  before 6 us. Fix: a thick-oxide NMOS (sg13_hv_nmos, 2/0.45 um) empties Cf in power-down, so
  every wake starts from an empty filter. A thin-oxide device leaks 8.9 nA at ff and 85 C with
  0.6 V across it, 26 mV over the 3 Mohm filter resistor; the thick-oxide one leaks 8.5 pA a um
  of width (about 51 uV with 2 um) and sinks 62 uA at ss and -20 C, enough to empty the 5 pF in
  the 100 ns pulse. With it the same runs raise core_ok again 0.42, 0.84 and 0.34 us after the
  second release at tt, slow and fast, and it stays up.
- Tried first on copies of the extraction: a second detector replica on DET and a longer M6, so
  that the start-up pull-down lets go sooner (DET falls on a net 120 nA into about 250 fF at tt,
  which takes about 1 us). core_ok then stayed up in mode 2 at tt, but a plain wake at slow left
  VF 1.41 mV low when the short opens (0.09 mV before), since the slow release is what damps the
  core's approach to VBG. It was not kept.
- The thick-oxide discharge device broke the specification's rule that every MOS device is
  sg13_lv. A thin-oxide NMOS cannot sit on VF: the smallest off-leakage found at ff and 85 C with
  0.6 V across it was 0.52 nA (0.5 by 0.13 um), 1.6 mV over Rf, and longer or stacked devices
  leaked more. The device (sg13_lv_nmos, 1 by 0.13 um) now sits on VBG and empties Cf through the
  short, which is closed in power-down. Its leakage of about 1 nA at ff and 85 C meets only the
  core's output resistance. A scratch run at ss and -20 C empties 5 pF from 0.85 V to 0.5 mV in
  100 ns. With VBG at 0 V in power-down the pd bench's second operating point failed with KLU,
  so that bench now runs the default sparse solver (254 nA at fast, as before). The wake bench at
  slow reads READY 4.23 us and a hold of 0.055 mV, as before.
- The reset test first started one sequencer released from before time zero, with no clear
  ever applied. Its flops stay unknown in Icarus, and so do both outputs, until the first PD
  pulse (12038 unknown outputs from 0.001 to 6009 ns, ``bash tools/logic_bench.sh reset``, RTL,
  commit ec49255). The sequencer has no state without a clear, and the macro
  always gives one, because core_ok is low while the sequencer's switched supply comes up. The
  specification's start released at time zero is now a clear applied and released within time
  zero, and it gives no unknown output. The start that is never cleared stays in the test,
  counted apart as never_cleared_unknown, and is on the open list.
- The logic bench's release case finds the short open on the 70th and READY on the 78th clock
  edge after the release (two to fill the synchroniser, then counts 68 and 76). In the macro these
  are falling edges of CLK. At 20 MHz with the release 10 ns after an edge, the short opens
  3.49 us and READY rises 3.89 us after the release. A clock stopped for 10 us at edges 1, 40 and
  77 leaves READY low, and the count resumes with the clock.
- The logic bench misses two broken copies of the RTL in which READY or the short is no longer
  gated by the clear, because in Icarus the asynchronous clear empties the flops in the same
  instant. The reset test's starts held from before time zero catch both (128 unknown outputs
  each, scratch copies on top of 8dd3d90), since only that gating defines the outputs there before a clock edge.
- Clock range. The wake bench's macro clock now has its own source, so that ``make
  record-clock-range`` can move it while the ADC's kicks stay at 20 MS/s, and the run ends as much
  later as READY does. At first that source stayed in the reference run too: at 18 and 25 MHz its
  edges, out of step with the kicks, left the reference's last five kicks 7 to 13 uV apart, so the
  reference never counted as settled and no run gave a figure. The reference has no macro clock
  now. The first 18 MHz run at slow also ended with 57 kicks after READY, before the run's end
  followed the clock. On ec49255 (extracted core) READY reads 4.884 and 4.717 us at 18 MHz and
  3.660 and 3.500 us at 25 MHz at slow and fast, and the hold 0.046, 0.284, 0.170 and 0.393 mV,
  so the datasheet gives 18 to 25 MHz.
- The flow's stock power grid stops with PDN-0185 on a core narrower than about 54 um, so the
  sequencer's core is 60 by 60.48 um at 28 % utilisation. Fill cells are placed before detailed
  routing, so that the router's violation count covers them. The flow synthesises the RTL itself
  (the same slang front end as ``rtl/synth.ys``); both netlists hold 11 flops, with different
  gates.

Benches and measurements
------------------------

- The kick figure compared each kick with the kick before it, so a tail that moved VREF 20 uV a
  kick for 60 kicks read 0.02 mV, not 1.2 mV. Every kick is now compared with the settled
  period, the last kick of a run whose last five kicks agree within 5 uV (1 % of the limit), and
  a run that has not settled fails. The wake bench's reference is held to the same test. On the
  first cut's circuit the new kick figure read 0.041, 0.116 and 0.031 mV at tt, slow and fast,
  against 0.036, 0.098 and 0.027 mV by the old one.
- The first supply ramp bench found core_ok's rise at 0.2 ns, where the supply and core_ok are
  both noise. core_ok must now pass half the supply by 0.2 V. Its dip search started at the
  rounded time of the rise and read the edge itself as a dip at slow, so it starts 1 us later.
- VREF at the very end of a 1 ms ramp carries about 0.11 mV of the ramp's displacement
  currents (tt), which go within a few us. The ramp's reference is VREF 10 us after the ramp.
- The supply rejection bench's operating point failed at tt after the buffer and core changes
  (gmin and source stepping ran for over 20 minutes). It shunts every node with 1 Tohm now.
- Sparse keeps the pivot order of the first Newton matrix, which at 85 C and on the extracted
  core's HBT nodes gives a huge fill-in. Every bench but noise solves with KLU, since KLU breaks
  .noise.
- With the filter's discharge device the psrr and drift benches lost their operating point at
  slow (clean-clone run of .ci/run on 54a1b01: gmin stepping, source stepping and the transient
  start all failed). Newton iteration first, or 100 gmin and source steps, did not help; the
  default sparse solver converges at tt, slow and fast with the same figures as before (single
  runs: 32.55, 31.97 and 32.99 dB; 7.26, 13.72 and 17.53 ppm/C). Those two benches now run
  without KLU.
- The kick bench's first kick was not a whole kick. Both switches of the sampling capacitor are
  off at the operating point, so the capacitor floated where the leakages put it, and the first
  kick came at 0.5 ns, before any dump phase. At slow it dropped VREF by 1.0 mV against 2.2 mV for
  a kick of the settled period (CI run of a9b23c7), so the printed first residue was the response
  to a partial kick. The kick phase now starts at 50.5 ns, after the first dump. On 61e3b70
  (``signoff sim signoff/tafra.toml kick --corner tt``, extracted core) the first kick drops
  VREF by 2.845 mV against 2.853 mV for the last kick of the run, its residue at 40 ns is
  -0.121 mV, and the periodic figure reads 0.012 mV against 0.025 mV before. The partial first
  kick is the likely cause of the difference; this was not checked further.
  The run took 3.8 minutes of CPU.
- CI time of the three longest benches. In the CI run of 2fbedf9 the wake bench at tt took
  27,471 time points over 8 us: about 120 a clock period before READY and 237 after it, when
  the kicks run. On 1.5 us of that deck at tt (scratch copies of the run's folder, extracted
  core) the transient took 83 s of CPU, 44 s with CLK held still, 63 s with the kick and dump
  phases held, and 50 s at reltol 1e-3. The clock's edges through the bridges and kit gates thus
  set about half the time points before READY and the ADC's phases a quarter. The pd bench spends
  four fifths of its time loading the devices (2,400 time points and 6,460 iterations a 3 us
  transient), so KLU gained only 5 %.
- The wake, kick and pd benches now run at ngspice's default reltol of 1e-3 instead of the
  configuration's 1e-4. On the same folders (CI run of 2fbedf9, extracted core, run side by side
  on 8 cores) CPU fell from 760 to 420 s for the wake at tt, from 290 to 168 s for the kick at tt
  and from 362 to 287 s for pd at fast. The figures moved by at most 0.8 % of their limits:

  ============================  ==============================  ==============================
  Figure                        reltol 1e-4 (tt / slow / fast)  reltol 1e-3 (tt / slow / fast)
  ============================  ==============================  ==============================
  wake_hold, mV                 0.1400 / 0.0246 / 0.2864        0.1392 / 0.0234 / 0.2869
  wake_ready, us                4.37503 / 4.42517 / 4.27491     4.37502 / 4.42518 / 4.27492
  active_power, mW (tt)         0.80800                         0.80784
  function, V                   0.60019 / 0.60236 / 0.59755     0.60019 / 0.60237 / 0.59756
  kick_settling, mV             0.0121 / 0.0217 / 0.0055        0.0128 / 0.0220 / 0.0078
  first kick residue, mV        -0.1207 / -0.1299 / -0.1090     -0.1204 / -0.1285 / -0.1089
  powerdown_current, nA (fast)  253.9                           257.8
  ============================  ==============================  ==============================

  The largest moves are the power-down current (3.9 nA, 0.8 % of 500 nA) and the kick at fast
  (2.4 uV, 0.5 % of 0.5 mV). The wake bench still takes about 7 minutes of CPU a corner against
  the project's 3-minute target.
- The wake bench's VF minus VBG at the instant the short opens read 0.098 and -0.102 mV at tt and
  fast at reltol 1e-4, and 0.055 and -0.286 mV at 1e-3 (scratch copies of the wake folders of the
  CI run of b0b5876, extracted core). 1, 5, 20 and 100 ns later the two tolerances agreed within
  8 uV, and within 1 uV at 100 ns: VF swings by up to 0.25 mV within nanoseconds as the switch
  opens, so the reading at the crossing depends on where the time steps fall. The bench now reads
  the residue 100 ns after the short opens (0.037 and -0.013 mV at tt and fast at both
  tolerances), long before Rf Cf moves it. The hold and READY figures did not move.
- The clean-clone CI run of b0b5876 took 1372 s on 8 cores against 1524 s for 2fbedf9, with the
  logic benches, the flow (99 s) and the datasheet added. Its wake runs took 578, 534 and 627 s
  at tt, slow and fast, the kick runs 274, 232 and 292 s and the pd run 405 s (wall, eight jobs
  on 8 cores), against 871, 938 and 978 s, 360, 376 and 398 s and 438 s in the run of 2fbedf9.
  Its figures moved from that run's by at most 0.79 % of their limits (the power-down current,
  253.9 to 257.8 nA), as in the table above. The run of 51fa5fb, which only moved the residue's
  reading, took 1325 s and gave the same figure in every row.

Model
-----

The model (``model/buffer.py``) treats the buffer as three nodes, stage1, the nulling
resistor's node (zero) and VREF, with FB tied to VREF. A fourth state is the first stage's output
current, which lags its input by tau1 and stands for the folding and mirror nodes. The model bench
(``python3 -m model.bench``, bench ``model`` of signoff/tafra.toml) takes every parameter from its
own decks at the same corner:

- rz and cc come from the operating point of the macro (gds of XM15, capacitance of XC1).
- The other parameters come from two AC runs of the macro. A 1 A AC current drives stage1 or
  VREF while the other node is held at AC ground by 1 F behind a 0 V source, which reads its
  current. The current of the Miller branch (rz in series with cc) is taken out of each reading.
- They are read at 10 MHz, inside the band of a kick's response, except g1, which is read at
  1 kHz where cc carries almost nothing.
- The kick is the emptied sampling capacitor (Cs read from the kick deck) switched onto VREF at
  its operating point. Cs loads VREF for the measured kick phase and then leaves with its charge.
  Each phase is a matrix exponential.

The transistor kick (``benches/model_kick.sp``) runs the macro with kick_load.inc gated by a
READY that we drive from the deck. The capacitor is held empty until the first falling clock
edge, dumped once, kicked once at 50.5 ns and held empty again when READY falls at 74 ns. The
bench fails unless the kick phase rises and falls exactly once and the capacitor's plate is within
10 mV of ground when the kick starts. The deviation is VREF less its value 0.5 ns before the kick,
and model.agree_mv is the largest difference from 10 to 40 ns on a 0.1 ns grid, 40 ns included.

The noise estimate takes three .noise runs of the macro with the filter short open. The core's
density is read at VBG, the filter's own at VF with VBG held, and the buffer's own at VREF with
VF held. The model passes the core's noise through Rf Cf (Rf from the rppd's r_ac) and its own
VF-to-VREF gain, the filter's own through that gain, and adds the buffer's own, then integrates
from 1 kHz to 20 MHz. At tt the three parts are 54.2, 27.1 and 85.1 uVrms, so the buffer's own
noise, which includes its bias from IBUF, is the largest.

Results of the model bench (``signoff sim signoff/tafra.toml model --corner X``, working tree on
top of 2d3aaad, drawn core extracted, filter, buffer and decoupling on the schematic). The
clean-clone CI run of 2fbedf9 printed the same figures to the digits given. The
transistor figures are from the schematic with the extracted core, the others from the model.

=================================================  =======  =======  =======
Figure                                             tt       slow     fast
=================================================  =======  =======  =======
model.agree_mv (at most 0.15 mV)                   0.105    0.083    0.108
model.residue_mv, model at 40 ns                   0.138    0.141    0.125
model.tran_residue_mv, transistors at 40 ns        0.124    0.133    0.113
model.tran_peak_mv, transistors, 10 to 40 ns       0.557    0.431    0.590
model.tran_drop_mv, transistors, first 10 ns       2.84     2.33     3.03
model.pm_deg, model loop at 100 pF                 67.0     66.5     67.0
model.ugf_mhz                                      28.9     30.2     27.6
model.zout_error_pct, 1 kHz to 100 MHz             3.2      3.0      3.5
model.noise_uvrms, 1 kHz to 20 MHz                 104.5    92.9     120.9
model.sndr_loss_db (stretch, at most 0.5 dB)       -0.029   -0.027   -0.023
Wall time of the bench                             63 s     73 s     63 s
=================================================  =======  =======  =======

The model's loop agrees with the loop bench (PM 65.6, 65.2 and 65.4 deg at 100 pF, UGF
29.3 MHz at tt), and its noise with the noise bench (105.0, 93.2 and 121.7 uVrms, clean-clone
run of 2bdd92a).

- In scratch runs of the model at tt, three nodes with the operating point's gm of XM7
  (0.574 mS) as gm1 gave 0.17 mV, with the output impedance 20 % low from 100 kHz to 30 MHz.
  About a fifth of M7's signal current goes into the fold node's own conductances (M9 and M7,
  about 56 uS against the cascode's 0.25 mS), so the first stage delivers 0.46 mS. With gm1 read
  by AC with stage1 held, the impedance matched up to 10 MHz, but it was 8 to 15 % low from 25
  to 60 MHz and the agreement fell to 0.25 mV. The folding and mirror nodes delay the first
  stage's current by about 0.7 ns. The lag tau1, read from the phase of the measured gm1, brings
  the impedance within 3.5 % of the transistors' up to 100 MHz at every corner.
- What remains is mostly the kick's large-signal behaviour. At tt an ideal 0.3 pC current
  impulse on VREF differs from the model by up to 0.135 mV at 10 ns, and a 0.03 pC impulse,
  scaled up ten times, by 0.047 mV (scratch runs of the macro at tt, outside the bench). During
  a kick stage1 swings 14 mV and the nulling resistor's Vds reaches 11 mV against its 16 mV of
  overdrive (8.6 mV at slow, 31 mV at fast), so rz does not stay at its operating point. The
  model stays linear.
- The emptied capacitor holds -3.8 mV when the kick starts, from the dump switch's charge
  injection as it opens at 47.5 ns. The bench's first 1 mV check failed on it, and it now
  accepts 10 mV. The model draws Cs VREF.
- The isolated kick's drop is 2.836 mV at tt, against 2.843 mV for every kick from the third on
  of a 1 us kick train with the same load (scratch run with kicks_from_ready=0), so the first
  kick now starts from the same charge as the later ones.
- Rerunning the transistor kick at tt with reltol 1e-5 and 0.02 ns steps moved the response by
  at most 1 uV from 10 to 40 ns (scratch run).
- A ``save`` line in a .noise deck drops onoise_spectrum, so the noise deck saves nothing. An
  @-vector saved before a transient becomes one value a time point, so the kick deck reads Cs
  after the run without saving it.
- ngspice's ``dec 50 1k 20meg`` sweep ends at 19.95 MHz. The noise deck sweeps to 25 MHz and
  the model integrates to 20 MHz exactly.

- Under the planted nulling-resistor fault (tests/faults/nulling_resistor.patch, M15 at one of its
  four fingers), the model bench on a patched copy (working tree on top of 2d3aaad, ``signoff sim
  signoff/tafra.toml model --corner tt,slow,fast``) gives agree_mv 0.628, 0.419 and 0.510 mV at
  tt, slow and fast, so model_agreement fails at every corner. The model's residue at 40 ns moves
  from 0.138, 0.141 and 0.125 mV to 0.250, 0.277 and 0.211 mV, the transistors' from 0.124, 0.133
  and 0.113 mV to 0.442, 0.369 and 0.396 mV, and the transistors' peak from 10 to 40 ns from
  0.557, 0.431 and 0.590 mV to 2.28, 2.08 and 2.09 mV. The model's phase margin at 100 pF falls
  to 18.4, 17.0 and 20.4 deg, against 14.9, 13.7 and 16.5 deg from the loop bench on the patched
  copy, and its output impedance differs from the transistors' by up to 22 %. With the loop this
  close to ringing, those few degrees give differences of several tenths of a mV. The SNDR loss
  moves from -0.029, -0.027 and -0.023 dB to -0.017, -0.015 and -0.017 dB, within the replay's
  resolution: the residues see VREF 22 ns after each draw, and the ringing's error there is a
  fraction of an LSB. The fault has a second entry for the model_agreement row.
- The SNDR loss reads slightly below zero at every corner. The reference error of a decision
  mostly scales the stage's reference, and the quantization error of a coherent tone moves by a
  few hundredths of a dB with any small change of the transfer, so a loss this small is below
  what the replay resolves. A reference error a hundred times the model's costs 7.6 dB (tests).

Recorded runs
-------------

These are the runs of the design review that are make targets rather than bench rows. Each
script edits copies of the netlists in its own folder under build/, never the product.

- R1, ``make record-startup-skew CORES=3`` on the working tree on top of 2d3aaad (25 minutes).
  The skewed variants edit M1 in the leaf netlist, which cannot reach the drawn layout, so they
  run on the schematic core. With M1 widened by 2 % the core starts at every corner and on both
  ramps, with VBG from 0.602 to 0.608 V. With M1 narrowed by 2 % it starts at the five points
  that ran, with VBG from 0.589 to 0.595 V, but the 1 ms ramp at tt gives no figure. Its
  transient stops at 0.906 ms on a time step too small in an npn13G2 (gear, reltol 1e-4), so the
  target fails. The unpatched schematic runs that ramp (VBG 0.5999 V, ``signoff sim`` of startup
  at tt with ``--schematic`` on a copy of the same tree), and a scratch copy of the failing deck
  with the trapezoidal rule in place of gear read 0.5932 V. Over 40 mismatch seeds at tt on the
  extracted core all 80 ramps start, with VBG from 0.586 to 0.618 V (sigma 6.4 mV).
- R2, ``make record-drift-ratio CORES=3`` on the working tree on top of 2d3aaad (50 s). The
  variant scales R2's lengths in the leaf netlist, so both ratios run on the schematic core. With
  R2/R1 at 9.5 the drift is 353.9, 368.8 and 343.7 ppm/C at tt, slow and fast, and VREF sits
  between 0.516 and 0.520 V. With the ratio of the drawn lengths, 7.351 (end resistance left
  out), it is 5.3, 16.8 and 14.9 ppm/C against the specification's 60 ppm/C.
- R3 and R4, ``make record-mismatch-terms CORES=3`` on the working tree on top of 2d3aaad
  (8.5 minutes), 40 seeds a group at tt. The groups switch mismatch off in the leaf netlists,
  which the drawn core cannot follow, so every group runs on the schematic core, the all-on group
  too so that the four compare.

  ====================  ==========  ================
  Mismatch on           VREF sigma  Sigma over mean
  ====================  ==========  ================
  npn13G2 only          3.61 mV     0.60 %
  MOS only              3.47 mV     0.58 %
  rppd only             1.05 mV     0.18 %
  all                   5.80 mV     0.97 %
  ====================  ==========  ================

  The three groups add in quadrature to 5.12 mV, and 40 seeds give each sigma to about 11 %. The
  kit's standard cells keep their MOS mismatch on in every group, and cap_cmim is on only in the
  all-on group. The core's leaf netlists hold 145 npn13G2 instances (16 for Q1, 128 for Q2 and
  the detector's replica). On the extracted core CI's mismatch row reads 1.193 % over its own
  40 seeds (clean-clone run of 2bdd92a), so the schematic's 0.97 % is not the product's figure.
- R5, wake bench. VF minus VBG is 0.037, -0.007 and -0.012 mV 100 ns after the short opens and
  0.043, -0.021 and -0.017 mV at READY at tt, slow and fast (clean-clone CI run of 51fa5fb,
  extracted core), against 0.1 mV budgeted for the Cf residue. The first cut read 0.147 mV at
  slow, at the instant the short opened.
- R6, kick and model benches (clean-clone CI run of 51fa5fb, extracted core). The periodic error
  is 0.013, 0.022 and 0.008 mV at tt, slow and fast, and the isolated kick, which now follows a
  dump phase, leaves -0.120, -0.128 and -0.109 mV at 40 ns. A negative residue means VREF is
  above its pre-kick value 40 ns after the kick. The model's agreement over 10 to 40 ns is 0.105,
  0.083 and 0.108 mV (section Model).
- R7, loop bench (clean-clone CI run of 2fbedf9, extracted core). The resistor device is in
  triode at every corner, with Vds near zero against an overdrive of 16.1, 8.6 and 31.1 mV at
  tt, slow and fast, and Rz times gm2 is 51.2, 56.3 and 47.3. At slow with 70 pF the phase margin
  is 60.1 deg.
- R8, psrr bench (clean-clone CI run of 2fbedf9, extracted core). The least rejection from DC to
  1 MHz is 32.6, 32.0 and 33.0 dB at VREF, 44.1, 45.4 and 42.5 dB at VF, and 11.4, 11.1 and
  12.0 dB at VBG, at tt, slow and fast. The filter removes the core's share, so the buffer sets
  the figure at 1 MHz.
- R9, pd bench at fast (clean-clone CI run of 51fa5fb, extracted core). With the gate-level
  sequencer the macro draws 257.8 nA with VREF at 0 V, 251.8 nA at 0.6 V and 227.9 nA at VDD.
  The side-by-side run with the d_cosim sequencer in place of the gates was made once, on the
  first cut's schematic (commit bffa721 and before): 196 nA against 199 nA for the gates, so the
  gate-level logic behind its power switch added only a few nA, and before the switch was added
  the gates alone drew 318 nA. It was not repeated on the present design.
- R10 and the second review's slow-ramp case, ``make record-ramp``. The 1 ms ramp takes about
  2.5 hours of CPU for each power-up state, so it was stopped unfinished. A 100 us ramp
  (``make record-ramp RAMP=1e-4``, PD low, clock running, states zeroed, all ones and one
  seeded) was run at tt and slow. In every state READY stays low until core_ok and rises at the
  same time, so no power-up state of the flops reaches READY. The hold check fails, though. At tt
  READY rises at 82.9 us with VDD at 0.995 V and VREF 1.42 mV below its settled value. At slow it
  rises at 93.2 us with VDD at 1.062 V and VREF within 0.05 mV, but VREF later moves 0.74 mV
  while the supply finishes its ramp. The supply detector trips at 0.87 to 1.03 V over the
  corners, because it follows VBG plus a PMOS Vsg, and a DC sweep shows VREF moving about
  4.7 mV/V at tt and 6 mV/V at fast (1.05 mV from 1.14 to 1.32 V at fast). A higher threshold
  alone would cross the 1.14 V supply minimum at slow, so the fix needs a detector with less
  spread and better line regulation of VREF. Those figures are from the first cut.
- The same 100 us ramp with the kicks running and every kick from READY on judged against the
  settled period (``make record-ramp``, schematic core, states zeroed) ran on commit 78c15aa,
  before the filter's discharge device, which is off with PD low. It took about 70 to 85
  minutes of CPU a corner.

  ======  ==========  =============  ===================  =============  ========================
  Corner  READY (us)  VDD at READY   Error at READY (mV)  Worst (mV)     Result
  ======  ==========  =============  ===================  =============  ========================
  tt      95.63       1.148 V        0.357                0.472          pass
  slow    100.78      1.140 V        0.118                0.118          pass
  fast    87.03       1.149 V        no value             no value       fails: not settled
  ======  ==========  =============  ===================  =============  ========================

  At fast VREF had not settled 12 us after the ramp: its last five kicks spread by 7.2 uV
  against the 5 uV test, and it still fell about 1.9 uV a kick in a straight line over the last
  30 kicks. A straight line over 1.5 us points to a time constant far longer than the run's
  tail, such as the filter's 3 Mohm and 5 pF (15 us), through which VF follows VBG once the short
  is open; this was not checked. The VDD at READY at fast is computed from the ramp, since the
  check printed no row. The tt figure is within 0.03 mV of the limit.
- The fast corner was run again with 50 us after the ramp (``make record-ramp RAMP_CORNERS=fast
  RAMP_SETTLE=50e-6``, commit 2756d18, the same core and buffer). VREF settles, and the check
  fails: READY at 87.03 us (1.149 V), 1.050 mV from the settled period at READY, 1.195 mV at
  worst. VREF sits near 0.5983 V while the supply still rises and falls by 1.2 mV over about
  30 us once it stops at 100 us. Short runs of tafra_analog at fast (schematic core) with the
  supply ramped from 1.15 to 1.32 V at the same 13.2 V/ms show VBG 0.68 mV high during the ramp,
  twice as much as at half the slope, with the core amplifier's input 98 uV off. With the mirror
  cascodes MC1 to MC3 at half their width the input moved 51 uV and VBG 0.33 mV, so most of it
  scales with the cascodes' size, likely through their capacitance to the ramping supply (their
  n-well is on VDD); the path was not separated further. VF - VBG and VREF - VF add about 0.12 mV
  each. No fix has been tried yet.
- A second run at fast on the circuit of 2bdd92a read READY at 87.03 us again, 1.009 mV at
  READY and 1.180 mV at worst. READY had not moved with the new counts because tools/ramp_check.py
  reused the sequencer library that an earlier run had built from the RTL with counts 64 and 72,
  so that run had the new filter and the old sequencer. The check now builds the library again
  when the RTL is newer, and a test covers it. The four extra counts would move READY by 0.2 us,
  while VREF falls for about 30 us after the ramp, so the miss stands; a run with the new
  sequencer was not made.
- The supply-ramp case on the analog blocks alone is a CI row now (supply_ramp bench, 1 ms ramp,
  extracted core). core_ok rises at 1.103, 1.106 and 1.100 V at tt, slow and fast, VREF is then
  0.245, 0.248 and 0.202 mV from its final value (limit 0.3 mV), and core_ok never falls again.
  The first cut read 5.18 mV at tt, and a version of the detector fed straight from VBG passed at
  0.881 V at slow with VREF 77 mV off.
- LVS on a Q2 of 127 units. A copy of the working tree on top of 2d3aaad with
  ``tests/faults/q2_dummy.patch`` applied (one Q2 unit wired as a dummy) was built with
  ``make all`` and checked with ``signoff run signoff/bgr.toml --only lvs``. LVS passed, with 207
  devices and 7 ports matched (the run ends SIGNOFF PARTIAL, since only LVS ran). ``make
  check-npn`` on the same copy read 127 units on xcore_ve against 128 and failed. LVS merges the
  parallel units and accepts their summed size within 1 %, so the project's own count stands in.
- The planted nulling-resistor fault (``tests/faults/nulling_resistor.patch``) leaves M15 one of
  its four 2.4 um fingers, which sizes Rz for about 400 pF. On a patched copy of the working tree
  on top of 2d3aaad, built with ``make all``, ``signoff sim signoff/tafra.toml loop`` at tt, slow
  and fast (extracted core, buffer on its schematic) misses 50 deg at every corner and every
  decoupling value:

  ======  ==============  ==================================  =========================
  Corner  Rz times gm2    Phase margin, 70 / 100 / 130 pF     Crossover at 70 pF
  ======  ==============  ==================================  =========================
  tt      204.7           6.7 / 14.9 / 21.1 deg               72.4 MHz
  slow    225.1           5.9 / 13.7 / 19.6 deg               72.3 MHz
  fast    189.2           7.9 / 16.5 / 23.1 deg               72.0 MHz
  ======  ==============  ==================================  =========================

  The design review expected 40 to 42 deg for one finger. The zero moves four times lower, and
  its lead lifts the crossover at 70 pF from 40.4 MHz (the same bench on an unpatched copy, tt,
  61.7 deg) to 72.4 MHz, where the higher poles take the phase. A scratch run with two fingers
  (Rz times gm2 102.4) read 31.5, 41.7 and 48.6 deg at tt, so on this circuit half the resistor
  misses too, against the review's 58 to 60 deg. ``signoff run signoff/tafra.toml --only faults``
  on a copy of the working tree reran the faulted loop at every corner with the same figures; its
  clean reference run, which runs every row of the specification, was stopped unfinished. The
  same command in the working tree on top of 2d3aaad, with both nulling-resistor entries, ran to
  its end in 60 minutes and passed the faults check, 3 of 3 (startup_gate, nulling_resistor and
  nulling_resistor_model).

Mismatch at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-mismatch-corners CORES=3``, extracted core, 40 seeds a corner. The start-up half
ran on commit 78c15aa and the VREF half on the circuit of 9014bbe (the filter's discharge
device, off in both benches, is the only difference).

======  ==========================================  =====================================
Corner  Start-up, 100 ns and 1 ms ramps (VBG)       VREF sigma over mean (limit 1.2 %)
======  ==========================================  =====================================
slow    80 of 80 start, 0.589 to 0.618 V            1.07 % (6.42 mV)
fast    80 of 80 start, 0.582 to 0.617 V            1.34 % (8.00 mV), missed
======  ==========================================  =====================================

- VREF's spread misses the specification's 1.2 % at fast. The CI row runs the 40 seeds at tt
  only (1.09 % on c3d732e, 1.19 % on 59a4bf4, 1.193 % on 2bdd92a). The VREF half, repeated on
  2bdd92a (``signoff sim signoff/tafra.toml mismatch --corner slow,fast --samples 40``), gives
  1.066 % at slow and 1.339 % at fast, with VBG's sigma 5.81 and 7.21 mV as before.
- Terms at fast, with the mismatch of one group left on at a time (schematic core, 40 seeds, 20
  for the subgroups): every group 6.37 mV (1.07 %), the HBTs 4.33 mV, the buffer 2.47 mV (its top
  mirror and cascodes 1.85 mV, its pair 0.80 mV), the core amplifier 2.10 mV (pair 1.82 mV, load
  1.50 mV), the core mirror 1.41 mV and the resistors 0.95 mV. The HBT term comes through Q1,
  whose 16 units each carry their own area draw. The schematic reads 1.07 % where the extraction
  reads 1.34 % on the same seeds; the extraction splits fingers and segments, so the draws land
  on other devices, and this was not resolved further.
- Three attempts, extracted core, 40 seeds at fast, on copies of the circuit of 9014bbe:

  ==  ===========================================================  =================================
  #   Change                                                       VREF sigma over mean at fast
  ==  ===========================================================  =================================
  1   buffer top mirror M8, M9 at four times the area (72/0.6 um)   1.27 %, VBG 7.21 mV as before
  2   1, Q2 of 256 units and R1 lengthened by 4/3                   0.90 % (0.80 % at tt), buffer
                                                                    phase margin 51.7 deg at 70 pF
  3   2, with the top mirror at twice the area (51/0.42 um)         0.92 %, phase margin 57.2 deg
  ==  ===========================================================  =================================

  Only the first keeps the specification's 1:8 ratio and the 12 by 12 array of the drawn core,
  and it still misses, so none is kept. Within those bounds the HBT term, set by Q1's 16 units,
  stays at about 4.3 mV of the 1.2 % budget (7.2 mV). The row stays listed with 1.34 %.

Mode changes
~~~~~~~~~~~~

Design review L3, ``make record-modes`` (tools/records.toml, extracted core, tt and slow), run on
the circuit of commit 2bdd92a: Cf is emptied in power-down through the short by an NMOS on VBG,
the short opens at count 68 and READY rises at 76. READY is timed from the last PD release or
supply recovery, and the hold error is judged from READY on against the wake bench's reference.

=======================================  ================  ===============  =================
Mode                                     READY (tt, slow)  Hold (tt, slow)  READY fell
=======================================  ================  ===============  =================
1: 1 us power-down after a settled run   4.28, 4.33 us     0.164, 0.158 mV  once, at PD
2: PD high for 100 ns at 2 us into wake  4.28, 4.73 us     0.214, 0.246 mV  never (still low)
3: supply dip to 1.0 V for 2 us          4.58, 5.48 us     0.118 mV, none   once, in the dip
=======================================  ================  ===============  =================

- Mode 3 at slow gives no hold figure: the run ends 2.8 us after READY, so only 56 kicks follow
  it against the 60 that the measurement needs. Over those 56 kicks VREF stays within 0.077 mV
  (read from the run's record with the same functions). A longer run was not made.
- The same target on commit 9014bbe (the thick-oxide device on VF, counts 64 and 72) gave READY
  4.08 and 4.13 us in mode 1, 4.08 and 4.53 us in mode 2 and 4.38 and 5.28 us in mode 3, with
  holds of 0.189, 0.194, 0.271, 0.329, 0.121 and 0.078 mV.
- Before the filter's discharge device (commit 51a6a44, same decks), mode 2 gave READY 5.63 and
  7.48 us, over the 5 us limit, with holds of 0.126 and 0.079 mV; mode 1 gave 4.08 and 4.13 us
  with 0.212 and 0.292 mV. The cause and fix are under Sequencer and top level.
- Mode 3 recovers from the dip with READY 4.58 and 5.48 us after the supply returns. The
  specification times READY from a PD release only, so no limit applies; the slow figure is
  given here for the next review.

Detector trips
~~~~~~~~~~~~~~

The trip bench on the schematic over mismatch seeds (40 at tt, 40 at slow):

======  ========================================  =========================================
Corner  Rising trip, mean, sigma, mean + 3 sigma  Falling trip, mean, sigma, mean - 3 sigma
======  ========================================  =========================================
tt      1.0990 V, 10.4 mV, 1.1300 V               1.0786 V, 10.2 mV, 1.0480 V
slow    1.1018 V, 9.4 mV, 1.1301 V                1.0813 V, 9.2 mV, 1.0535 V
======  ========================================  =========================================

At slow 3 of the 40 seeds gave no figure (two operating points failed gmin stepping and one run
was stopped unfinished), so the slow statistic is over 37 seeds. The hysteresis lies from 20.2
to 21.0 mV in every seed. The 3-sigma statistic at fast was not run.

Crossed corners
~~~~~~~~~~~~~~~

``make record-crossings`` on the final design (the doubled amplifier tail and the sequencer counts
64 and 72), with the drawn core extracted (core_loop runs the core's schematic): core_loop and
trip from a run with ``CROSSING_BENCHES="core_loop trip"`` on commit 3dc1d7e, and the rest from a
run with ``CROSSING_BENCHES="line psrr loop supply_ramp"`` on the working tree that became commit
cd04527. Both have the circuit of c3d732e; the commits between change no part of the circuit. The
rows are the specification's and the project's bars.

========================  ========  =============  ==============  =========  =============  =============
Crossing                  Core PM   Trips          Buffer PM       PSRR       Line           Ramp hold
                          (deg)     (V)            at 70 pF (deg)  (dB)       (mV)           (mV)
========================  ========  =============  ==============  =========  =============  =============
ss, 1.14 V, 85 C, wcs     66.2      1.106, 1.085   65.0            29.2       0.365 (miss)   0.167
ff, 1.14 V, 85 C, bcs     65.3      1.096, 1.075   64.7            32.7       0.284          0.218
ff, 1.32 V, -20 C, bcs    55.7      1.096, 1.075   58.9            35.5       0.065          0.238
ss, bcs, 1.14 V, -20 C    58.3      1.096, 1.075   58.2            no value   0.121          0.168
ff, wcs, 1.32 V, 85 C     64.1      1.106, 1.085   65.8            30.3       0.226          0.134
sf, 1.14 V, -20 C         57.3      1.098, 1.077   59.9            33.5       0.065          0.203
fs, 1.14 V, -20 C         56.1      1.099, 1.078   61.8            33.6       0.067          0.151
sf, 1.32 V, 85 C          65.6      1.098, 1.078   61.5            31.0       0.354 (miss)   0.038
fs, 1.32 V, 85 C          64.9      1.100, 1.079   63.5            31.2       0.238          0.089
========================  ========  =============  ==============  =========  =============  =============

- The buffer column gives the margin with 70 pF. All 27 margins over 70, 100 and 130 pF are over
  50 deg, the lowest 58.2 deg. The loop bench at sf, 1.14 V, -20 C converged once it was given
  the same guess at the reference as the wake bench. The psrr bench's operating point still fails
  at ss MOS with bcs passives, 1.14 V, -20 C: an HBT's temperature limiting received NaN during
  gmin stepping, and source stepping failed as well. Guesses at VA, VG, VR and NB as well did
  not help. Driving the supply node from the ac source, without the bench's 1 ohm, converged
  there (34.5 dB, and 32.55 dB at tt as before), but the run at all nine crossings then failed at
  sf, 1.32 V, 85 C instead (commit f0f3235, reverted in 26982b8).
- The line excursion missed 0.3 mV at ss, 1.14 V, 85 C (0.365 mV) and at sf, 1.32 V, 85 C
  (0.354 mV). VBG alone moved 0.22 and 0.20 mV there, against 0.16 mV before the amplifier's
  tail was doubled for the wake. At ss, 1.14 V, 85 C VF - VBG was flat, VREF - VF a straight
  0.45 mV/V, and VBG bent at the low end (1.2 mV/V below 1.13 V). The core amplifier's DC gain
  was only about 47, and its pair's drains followed the supply (VG sits about 0.52 V below VR),
  so the offset, roughly gds/gm times VG - ND, grew as the pair lost Vds. Three attempts, each on
  copies with the drawn core redrawn and extracted:

  ==  ===========================================================  ================================
  #   Change                                                       Line (extracted core)
  ==  ===========================================================  ================================
  1   tail reference M5 from 17/2 um to 34/4 um                    0.261 and 0.258 mV at the two
                                                                   crossings, but the line bench
                                                                   lost its operating point at sf,
                                                                   both supplies, and psrr at slow
  2   NMOS cascodes on the pair's drains (40/1 um), gates on VA    0.239 and 0.263 mV, but 0.316 mV
                                                                   at fast and 0.301 mV at ff, wcs,
                                                                   1.32 V, 85 C
  3   2, the mirror cascodes MC1 to MC3 each in a well on its own  0.205 and 0.232 mV, 0.286 mV at
      source, and R4 halved to 7.5 um                              fast, every crossing met
  ==  ===========================================================  ================================

  The third met the line bench at every corner and crossing on its own copy. The cascodes hold
  both pair drains at VA less a VGS, so the core loop's DC gain rose from about 33 dB to 51 to
  58 dB. What was left at the hot corners came from the mirror cascodes. Their gate current into
  VG falls from 0.25 nA each to 0 over the sweep, and M3's current fell 3.27 nA against 1.17 nA
  for M1 and M2, since MC3's drain sits 75 mV above VA. With each cascode's body on its source,
  M1 to M3 gain Vsd, and the shorter R4 re-centres M3's drain. Committed as f4560b1, it gave
  0.031 to 0.286 mV at the nine crossings, but the clean-clone run of .ci/run on it lost the
  operating point of the kick bench at slow, of the wake bench's reference at fast and of the pd
  bench at fast (an HBT's temperature limiting received NaN in gmin stepping, and the cascodes'
  source nodes were left singular), so it was reverted (bbc6fdd). Its redrawn NMOS row also
  broke the context of the planted start-up fault's patch, which was regenerated in that commit
  and went back with the revert. The core loop's phase margin
  with it was 55.2, 51.0 and 59.1 deg at tt, slow and fast. The line row at the two hot
  crossings stays listed.
- The ramp hold, which missed at ff, 1.32 V, -20 C on the first cut (0.337 mV), is met at every
  crossing.
- The core loop's phase margin fell from 71 to 77 deg to 56 to 66 deg with the doubled tail,
  the lowest at ff, 1.32 V, -20 C, against the 45 deg bar.
- The kick bench (``signoff sim tools/crossings.toml kick``) gives 0.161, 0.018, 0.020, 0.050,
  0.016, 0.056 and 0.038 mV at ss, 1.14 V, 85 C; ff, 1.14 V, 85 C; ff, 1.32 V, -20 C; ff with wcs
  passives, 1.32 V, 85 C; fs, 1.14 V, -20 C; sf, 1.32 V, 85 C; and fs, 1.32 V, 85 C. The first
  five were read from the run folders with ``tools/measure.py kick`` after the run on the working
  tree of cd04527 was stopped, and the last two come from a run of their own on ad5a6ca, which
  took about 7 minutes of CPU each: the stall at 85 C with sf and fs MOS seen on the first cut is
  gone with KLU. At ss MOS with bcs passives, -20 C, and at sf, 1.14 V, -20 C, its first time
  point failed on one npn13G2 of the extraction (timestep too small). A scratch copy of the kick
  deck with gmin stepping first and the guess of 0.6 V at the reference, as the loop, psrr, drift
  and wake benches now have, gave 0.109 and 0.037 mV there. The kick bench now has that change
  (commit 4128a05): run at those two crossings it reads 0.109 and 0.037 mV, and at tt, slow and
  fast 0.025, 0.078 and 0.017 mV as before.
- The startup bench at the nine crossings (``signoff sim tools/crossings.toml startup``, commit
  9014bbe's circuit, extracted core) starts on both ramps everywhere, with VBG from 0.596 to
  0.604 V. The same run took the startup_mismatch row's 10 seeds a ramp at every crossing; all
  180 start, with VBG from 0.584 to 0.617 V.
- The wake bench at the crossings (same command with wake, commit d33ae89, twice the time-out,
  counts 64 and 72):

  ========================  ===========  ============  ================================
  Crossing                  READY (us)   Hold (mV)     VF minus VBG at open, READY (mV)
  ========================  ===========  ============  ================================
  ss, 1.14 V, 85 C, wcs     4.43         0.189         0.016, -0.119
  ff, 1.14 V, 85 C, bcs     4.17         0.447         0.022, 0.062
  ff, 1.32 V, -20 C, bcs    3.97         0.219         0.033, 0.039
  ss, bcs, 1.14 V, -20 C    no value     no value      reference did not converge
  ff, wcs, 1.32 V, 85 C     4.12         0.559 (miss)  -0.172, 0.141
  sf, 1.14 V, -20 C         4.13         0.249         0.080, 0.172
  fs, 1.14 V, -20 C         4.13         0.073         0.108, -0.030
  sf, 1.32 V, 85 C          no value     no value      reference did not converge
  fs, 1.32 V, 85 C          4.17         0.188         0.063, -0.015
  ========================  ===========  ============  ================================

  The hold missed 0.5 mV at ff MOS with wcs passives, 1.32 V, 85 C. A copy of that run with VBG
  and VF saved showed two terms. VBG was still falling on a tail of about 0.6 us (R3 times Cf
  while the short is closed) and stood 0.14 mV above its final value when the short opened. The
  larger term is the buffer's input pair. Its gate current of about 110 pA at ff and 85 C flows
  through Rf, so in the reference run VF sits 0.36 mV below VBG. Operating points of the
  reference with one device removed at a time gave 0.33 mV for the pair, 0.05 mV for the
  discharge device, then on VF, and -0.03 mV for the short's junctions. The short sets VF to
  VBG, and VF then relaxes by that drop with the 15 us Rf Cf time constant, long after READY.
  Three attempts were run at that crossing (wake bench, extracted core):

  ==  ========================================================  ===========  ==========
  #   Change                                                    Hold (mV)    READY (us)
  ==  ========================================================  ===========  ==========
  1   discharge device moved from VF to VBG (commit 5eaf853)    0.507        4.12
  2   1 and the short opened at count 68, READY at 76            0.443        4.32
  3   1 and Rf halved to 1.5 Mohm                               0.267        4.12
  ==  ========================================================  ===========  ==========

  The second is kept. The third meets the hold with more margin, but the noise estimate rose to
  123.9, 110.5 and 143.0 uVrms at tt, slow and fast (noise bench, extracted core), from 105.0,
  93.2 and 121.7, since the filter's corner doubles.
- The wake bench at the crossings on the kept design (commit 2bdd92a, the same command):

  ========================  ===========  ===========  ================================
  Crossing                  READY (us)   Hold (mV)    VF minus VBG at open, READY (mV)
  ========================  ===========  ===========  ================================
  ss, 1.14 V, 85 C, wcs     4.63         0.130        0.069, -0.074
  ff, 1.14 V, 85 C, bcs     4.37         0.403        0.022, 0.061
  ff, 1.32 V, -20 C, bcs    4.17         0.183        0.032, 0.010
  ss, bcs, 1.14 V, -20 C    4.43         no value     0.134, 0.048
  ff, wcs, 1.32 V, 85 C     4.32         0.443        -0.174, 0.096
  sf, 1.14 V, -20 C         4.33         0.208        0.077, 0.139
  fs, 1.14 V, -20 C         4.33         0.094        0.109, -0.014
  sf, 1.32 V, 85 C          4.37         0.091        -0.154, 0.036
  fs, 1.32 V, 85 C          4.37         0.148        0.062, -0.030
  ========================  ===========  ===========  ================================

  The hold is met at eight crossings. At ss MOS with bcs passives, 1.14 V, -20 C the wake itself
  ran (READY read from its own record), but the reference transient's operating point did not
  converge, as before, so there is no hold figure. At sf, 1.32 V, 85 C the reference converged
  this time. READY comes latest at ss, 1.14 V, 85 C (4.63 us).

