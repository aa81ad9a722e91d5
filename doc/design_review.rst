Design review
=============

The plan was reviewed twice before the first cut was built. Those reviews worked by calculation
from the process specification and the kit's model files, and simulated no circuit. The first
cut was then reviewed with scratch simulations, and the drawn core, the crossings and the records
once more after they landed. Each fault below was worked as a
concrete case, and the design carries its fix or the table says what is still open. The last
column names the bench row or the make target that covers the case on the present design, or
says that nothing covers it yet. Results of the make targets are kept in the design notes, each
with the commit that it ran on.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Banba core with a 0.7 % mirror error or an amplifier offset of the wrong sign holds a
       low-current state up to a branch voltage of 0.40 to 0.68 V, depending on the corner. A
       start-up that lets go at a fixed 0.4 V then leaves VBG near 0.19 V.
     - blocks start-up, function, mismatch and wake
     - The start-up leg lets go only when Q1 carries its share of the branch current, judged
       against a replica npn13G2 fed from the gate line. That detector also gives core_ok.
     - startup row at every corner and both ramps; startup_mismatch row (10 seeds at slow and
       fast); ``make record-startup-skew`` on 2d3aaad (40 seeds at tt, extracted core, all
       start; mirror skewed 2 % each way on the schematic core, one point gives no figure and is
       listed in signoff/pending); the mismatch bench settles from power-up
   * - R2
     - With R2/R1 of 9.5 the kit's npn13G2 (dVbe/dT near -1.13 mV/K) gives about 550 ppm/C at
       every corner.
     - blocks drift
     - R2/R1 near 6, set by the drift bench with M3's Vsd counted.
     - drift row; ``make record-drift-ratio`` on 2d3aaad (9.5 against the drawn ratio,
       schematic core)
   * - R3
     - The kit draws a 10 % emitter-area error for every npn13G2 instance, whatever its Nx. A
       single-unit Q1 alone moves VREF by about 2.3 %.
     - blocks mismatch
     - Q1 of 8 and Q2 of 64 separate instances, never merged by Nx or m.
     - mismatch row; ``make record-mismatch-terms`` on 2d3aaad (HBT mismatch alone, then all,
       schematic core); ``make check-npn`` counts the units of the extraction
   * - R4
     - The plan's own mismatch terms reach 1.2 % without any HBT term, because the amplifier
       offset of a 40 um2 pair and any M1 to M2 error land whole on the output.
     - blocks mismatch
     - Input pair about 150 um2 each and M1 to M3 about 110 um2 each, budget rebuilt to a 1.0 %
       target.
     - ``make record-mismatch-terms`` on 2d3aaad (one device group at a time, schematic core)
   * - R5
     - At the slow corner Cf starts empty and R3 times Cf grows to 0.28 us, so a short that opens
       at a fixed 2.9 us leaves 0.7 to 0.9 mV on Cf, which then decays through Rf times Cf.
     - blocks wake hold
     - Counting starts at core_ok. The first cut opened the short at count 52, nine time
       constants of (R3 + Ron) Cf at slow, with READY at count 60. The extracted core's start-up
       overshoot and the input pair's gate current through Rf moved them to counts 68 and 76
       (design notes, drawn core and sequencer).
     - wake_hold row at every corner; the wake bench also prints the VF error 100 ns after the
       short opens and at READY (vf_err_open, vf_err_ready)
   * - R6
     - Pole-zero cancellation leaves the output pole in the output impedance, so an isolated kick
       leaves about 0.2 mV at 40 ns. The periodic figure cannot see it, and a nulling resistor
       sized for 50 pF fails no row.
     - cannot be verified as planned
     - The model is compared with the transistors over an isolated kick's whole response from 10
       to 40 ns, which holds the residue at 40 ns. The planted nulling-resistor fault is sized
       for about 400 pF (third review, T4).
     - model_agreement row at every corner (model bench); the kick bench prints the isolated
       residue (first_residual_mv) with no row; the nulling_resistor faults
   * - R7
     - A PMOS triode nulling resistor biased from an output-stage replica would need a gate near
       or below 0 V at slow. With its gate at VSS it is off, and the margin falls to about 47 deg
       at 70 pF.
     - cannot be built as planned
     - An NMOS in triode on the first-stage side of Cc, its gate from an NMOS diode stacked on a
       PMOS replica's gate node. The first cut went further and stacks the diode on the output
       PMOS's own gate, because the replica tracked worse than a plain rppd.
     - loop bench prints Rz times gm2 and the device's overdrive at every corner; loop row at
       slow with 70 pF
   * - R8
     - With the core's dominant-pole capacitor returned to VSS, supply ripple reaches VREF through
       the core and filter at -26 to -32 dB and adds to the buffer's own -27 dB at 1 MHz.
     - blocks supply rejection
     - The capacitor goes to the mirror's source rail, and the buffer's GBW is raised to about
       28 MHz.
     - psrr bench at every corner, probing VBG, VF and VREF
   * - R9
     - A sequencer in d_cosim draws no supply current, so its leakage never reaches the
       power-down figure, and a short-channel output PMOS alone leaks about 0.23 uA at fast.
     - cannot be verified as planned
     - The pd bench runs the synthesised gate netlist on the kit's cell SPICE with VREF at 0 V,
       0.6 V and VDD. Every path from VDD to VSS crosses two off devices or one narrow one.
     - pd row at fast; one run with the d_cosim sequencer in place of the gates, kept in the
       design notes
   * - R10
     - With PD as its only reset, a READY flop that powers up high asserts READY at 0 V, and READY
       rises as a pure timer even when the core is stuck.
     - erodes margin
     - A low core_ok holds the sequencer in reset.
     - logic_bench row (core_ok low at every count from 0 to 82, RTL in Icarus, CI run of
       51fa5fb); the 100 us ramp with zeroed states (``make record-ramp``, design notes); the 1 ms
       ramp with randomised states was never run to its end and is listed in signoff/pending
       (record_ramp_1ms_states)

Review of the wake bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If the wake bench's reference is the macro itself, its sequencer starts from reset, closes
       the short and opens it again 2.7 us later. The reference then carries most of the same
       filter charge as the run it judges, and an error of about 1.2 mV reads as 0.4 mV.
     - hides a missed wake hold
     - The reference is tafra_analog with the short held open from its DC operating point.
     - wake bench (second transient)
   * - S2
     - On a 1 ms supply ramp core_ok alone can rise near 0.85 V, and READY then rises about 3 us
       later while the buffer has no headroom to hold 0.6 V.
     - READY true while VREF is wrong
     - core_ok also needs a supply detector, off in power-down, to show enough VDD for the core
       and the buffer.
     - supply_ramp bench (project rows ramp_hold and ramp_chatter); ``make record-ramp``
       (100 us ramp of the whole macro, VREF checked after every kick from READY on)

Review of the first cut
-----------------------

The first cut and the plan for the supply detector, line regulation, crossed corners and the
drawn core were read again, with DC sweeps, operating points and mismatch seeds run on the
schematic in scratch copies. L1 to L3 come from a reading of the netlists, benches and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The buffer sets VREF's line sensitivity. VREF - VF moves 4.6 to 7.1 mV/V (46 dB loop with a
       0.13 um output PMOS), so the buffer alone moves VREF 1.2 to 2.2 mV from 1.06 to 1.32 V.
       VBG moves -5.2 to +2.3 mV/V with M3's Vsd against M1's, and a higher core loop gain alone
       makes slow worse.
     - the supply-ramp case cannot close
     - Folded-cascode first stage with the mirror at the top (71 dB loop at tt, input pair
       unchanged). Self-cascoded core mirror, so M1 to M3 sit at one Vsd, and a self-cascoded
       amplifier load.
     - line bench at every corner (project row line_regulation, 0.3 mV); crossings in
       ``make record-crossings``
   * - T2
     - A trip window of 1.06 to 1.12 V is narrower than VBG's own 3-sigma spread at the trip, and
       a divided VDD against VBG can pass while VBG is still low.
     - the detector fails its own requirement
     - Divided supply (18 and 22 unit segments, trip 1.83 x VBG) against VBG through an RC, 20 mV
       of hysteresis, off in power-down, and held off until the core-up detector passes. The
       window comes from the written trip budget in the design notes.
     - trip bench at every corner; 40 seeds at tt and slow and the crossings, recorded in the
       design notes; supply_ramp bench (project rows ramp_hold and ramp_chatter)
   * - T3
     - A model that predicts nothing meets the agreement row at 40 ns alone, since the
       isolated-kick residue is 0.10 to 0.15 mV.
     - the model row proves nothing
     - The agreement figure is the worst difference over an isolated kick's response from 10 to
       40 ns (third review, L5), where the transistors' response peaks at 0.43 to 0.59 mV.
     - model_agreement row (model bench) at every corner; tests/test_model.py, where a zero, a
       doubled and a sign-flipped model fail on a recorded transistor response
   * - T4
     - A nulling resistor sized for 200 pF still keeps 58 deg and fails no row.
     - the circuit fault is caught by nothing
     - Plant the resistor at Rz times gm2 near 200 (one of M15's four fingers).
     - the nulling_resistor faults of signoff/tafra.toml: buffer_phase_margin and
       model_agreement fail at every corner
   * - T5
     - LVS merges parallel npn13G2 units within 1 %, so a Q2 of 127 or 129 units matches.
     - a silent layout slip
     - The project counts units by collector and emitter net in the extracted netlist (16, 128
       and the replica).
     - ``make check-npn``, tests/test_count_npn.py, the q2_dummy fault of signoff/bgr.toml; the
       gap is a 'tool:' row in signoff/pending
   * - L1
     - The kick figure compared each kick with the kick before, so a tail of 20 uV a kick for 60
       kicks read 0.02 mV instead of 1.2 mV.
     - a missed kick row could pass
     - Every kick is compared with the settled period, the last kick of a run whose last five
       kicks agree within 5 uV (1 % of the limit), and a run that has not settled fails.
     - tests/test_measure.py (drifting and never-settling records); kick and wake benches
   * - L2
     - The loop bench biased the buffer from an ideal current source and an ideal 0.6 V source.
     - the phase-margin row is shown on a circuit that is not the product
     - The loop bench biases the buffer from the drawn core and the filter.
     - loop bench at every corner and decoupling value
   * - L3
     - No run woke the macro from a short power-down with VREF charged, with PD pulsed mid-wake,
       or after a supply dip while READY is high.
     - not shown
     - The recorded run found READY 5.63 and 7.48 us after a 100 ns PD pulse mid-wake: the
       filter kept its charge, the restarted core overshot and the supply detector dropped
       core_ok again. An NMOS on VBG now empties Cf through the closed short in power-down
       (READY 4.28 and 4.73 us on 2bdd92a).
     - ``make record-modes`` at tt and slow, results in the design notes

Third review: the drawn core, the crossings and the records
-----------------------------------------------------------

After the drawn core was signed off and the crossings and mode changes were recorded, the design
was read again from three sides: as an analog design with operating points of the schematic (U),
as a layout with the GDS built, signed off and its drift deck run on a copy of the extraction with
estimated wire resistances (V), and as records and tests run on copies with planted errors (W).
L4 and L5 come from a reading of the kick bench's waveforms. The U and V rows change the circuit
and the layout and are not built yet. Each stands in signoff/pending under its own key, with the
figures that it erodes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - VREF's sigma is 1.193 % at tt over CI's 40 seeds and 1.34 % at fast over 40 recorded
       seeds, against 1.2 %, and 40 seeds give sigma only to about 11 %. The largest term is Q1's
       16 units, each with its own 10 % area draw (4.3 mV).
     - thin at tt, missed at fast
     - Q1 of 32 and Q2 of 256 units at 1:8 in a common-centroid array with a dummy ring.
     - not built (signoff/pending u1_npn_array, record_mismatch_corners)
   * - U2
     - The detector's trip is 1.83 times VBG and its window was budgeted with VBG's sigma at tt.
       At fast and the hot crossings with wcs passives the rising trip's 3 sigma reaches about
       1.147 V, above the 1.14 V minimum supply.
     - READY never rises for some parts at 1.14 V
     - Budget at the worst corner's spread, with fewer magnified terms.
     - not built (signoff/pending u2_detector_budget)
   * - U3
     - The buffer's top mirror (36/0.3 um) has 1.5 to 1.7 times the input pair's gm, so it adds
       about 1.7 mV of input offset and noise.
     - erodes mismatch and noise
     - About 24/0.8 um with its bias rescaled.
     - not built (signoff/pending u3_buffer_mirror)
   * - U4
     - The wake hold reads 0.443 mV at ff, wcs, 1.32 V, 85 C, most of it the pair's gate current
       through the 3 Mohm Rf.
     - thin margin on a binding row at a crossing
     - Rf 1.5 Mohm with Cf 10 pF, READY rechecked.
     - not built (signoff/pending u4_filter_leakage)
   * - U5
     - The 100 us supply ramp at fast misses 0.5 mV (1.195 mV). The mirror cascodes' overlap
       capacitance to the ramping supply lifts VBG.
     - a recorded run that fails
     - The cascodes at the same W/L and shorter L, or a longer wait after a supply event.
     - not built (signoff/pending u5_ramp_cascodes, record_ramp)
   * - U6
     - The line fix of f4560b1 met 0.3 mV at all nine crossings and was reverted for lost
       operating points. psrr and the wake reference give no figure at ss MOS with bcs passives,
       1.14 V, -20 C.
     - two binding rows unshown at one crossing, a project row missed at two
     - References started from a PD release in transient, or nodesets on the cascode sources,
       and the fix re-landed.
     - not built (signoff/pending u6_line_fix, crossing_line_regulation, crossing_convergence)
   * - U7
     - The nulling resistor runs 10 to 33 mV above threshold, so its threshold mismatch against
       the gate diode gives Rz about 6 % sigma, and no loop run includes mismatch.
     - unshown
     - Loop runs over seeds; a longer diode and a wider resistor device if the margin is thin.
     - not run (signoff/pending u7_loop_mismatch)
   * - U8
     - Stale comments on bgr_amp M5, bgr_core M4 and R2B.
     - misleads the next designer
     - Correct them.
     - not done (signoff/pending u8_stale_comments)
   * - V1
     - About 175 to 200 ohm of thin metal2 with single cuts lies in series with R1 on VE's path
       to Q2, and 125 to 150 ohm in R3's return. The extraction gives npn13G2 nets no wire
       resistance, so no bench sees it; inserted by estimate it moves VBG by -4 mV and the drift
       at tt from 8.4 to 27 ppm/C.
     - hidden drift and VBG error
     - Current paths drawn wire by wire, wide, with several cuts, each under 0.1 % of its
       resistor, and a recorded run with GDS-derived wire resistances.
     - not built (signoff/pending v1_wire_resistance)
   * - V2
     - Tracks are ordered by first appearance, so TB couples 13.8 fF to DET against 0.6 fF for
       TA, and VBG couples to H, CORE_OK and switching nodes.
     - transient offsets at start-up and at detector edges
     - TA and TB as a pair with the same neighbours; VBG and the comparator reference shielded
       by VSS.
     - not built (signoff/pending v2_track_coupling)
   * - V3
     - The resistor block is not common-centroid: centroids up to 7.7 um off its centre.
     - gradient mismatch
     - Even unit counts, the second half the exact reverse, and the script stops on a centroid
       error.
     - not built (signoff/pending v3_resistor_centroid)
   * - V4
     - Nothing checks the npn map, so a swapped Q1 and Q2 unit passes LVS and the count. The
       schematic resistor lengths are not whole units (R2A/R1 differs by 1.75 %).
     - silent layout slips
     - A map test that fails on a swapped copy; schematic lengths in whole units.
     - not built (signoff/pending v4_npn_map)
   * - V5
     - The amplifier load devices sit side by side, and their offset reaches VBG with a gain of
       about 5.3.
     - erodes mismatch
     - ABBA units with dummies.
     - not built (signoff/pending v5_amp_load)
   * - V6
     - The script's channel router gives every net one thin track and one cut, whatever its
       current or sensitivity. It is the root of V1 and V2.
     - against the plan
     - Critical nets drawn wire by wire, tracks only for nets that carry no precision.
     - not built (signoff/pending v6_channel_router)
   * - W1
     - Three recorded targets stopped on a missing build/bgr/bgr.spice and still exited 0, and
       three more lost signoff's exit status through tee.
     - a check that cannot run passes
     - The scratch copies get the drawn core's files and rebuild its netlist, the patched
       variants run on the schematic core, and every target fails on a signoff error or a
       missing figure.
     - the three targets run on 2d3aaad (design notes, recorded runs); record-startup-skew now
       fails on one point with no figure, listed in signoff/pending
   * - W2
     - The startup_mismatch row's reason named a 40-seed run of the first cut.
     - false coverage claim
     - The reason names the 40-seed run of ``make record-startup-skew`` on 2d3aaad.
     - the row's reason in signoff/tafra.toml
   * - W3
     - This table named runs that were never made or had gone stale.
     - false coverage claims
     - Each row names what covers it now, or its open item.
     - this table, against the design notes and signoff/pending
   * - W4
     - The open nulling-resistor item was still sized for 200 pF.
     - wrong plan in the open list
     - The fault is planted at about 400 pF and the item is closed.
     - the nulling_resistor and nulling_resistor_model faults
   * - W5
     - The LVS 'tool:' item rested on a reading of the help text.
     - unrecorded evidence
     - LVS was run on the q2_dummy copy and passed.
     - design notes (recorded runs); the lvs_unit_count item names the run
   * - W6
     - Recorded runs that gave no figure were not listed.
     - incomplete open list
     - Listed.
     - signoff/pending (record_modes_slow_dip, record_ramp_1ms_states, record_startup_skew)
   * - W7
     - Recorded runs carried first-cut figures with no commit, and two documents gave two VREF
       figures for one run.
     - stale figures
     - Each entry names its commit and core, and the README and datasheet take their figures
       from the sign-off run's values.
     - design notes (recorded runs), README, datasheet
   * - W8
     - Planted errors in tools/measure.py, tools/ramp_check.py and tools/count_npn.py passed the
       tests.
     - tests that cannot catch a factor or a swapped edge
     - A case for each, shown to fail on a copy with the error. count_npn.py now refuses an
       instance with m or nx other than 1.
     - tests/test_measure.py, tests/test_ramp_check.py, tests/test_count_npn.py
   * - W9
     - The README claimed every binding row at tt, slow and fast, though mismatch runs at tt.
     - overclaim
     - Stated as it is.
     - README
   * - W10
     - A stale wake plot of the first cut was committed and linked by nothing.
     - stale picture
     - Removed; ``make wake`` draws the plot of its own run.
     - none needed
   * - L4
     - The kick bench's first kick came from a floating capacitor before any dump phase.
     - the model's comparison would rest on an undefined charge
     - The first kick follows the first dump. The model bench kicks once from an emptied
       capacitor and fails if the plate is not empty.
     - kick bench at tt on 61e3b70: the first kick drops 2.845 mV against 2.853 mV for a
       settled kick; model bench at every corner
   * - L5
     - An agreement window from a few ns meets a response falling 0.5 mV a ns, so edge timing
       alone would fail a good model.
     - a locked row unreachable for the wrong reason
     - The window runs from 10 to 40 ns.
     - model_agreement row at every corner; tests/test_model.py (zero, doubled and flipped
       models fail)
