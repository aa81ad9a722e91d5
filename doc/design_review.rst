Design review
=============

The plan was reviewed twice before the first cut was built, by hand calculation against the
process specification and the kit's model files, and no circuit was simulated in those reviews.
The first cut was then reviewed with scratch simulations. Each fault below was worked as a
concrete case, and the design carries its fix or the table says what is still open. The last
column names the bench row or the make target that covers the case. Results of the make targets
are kept in the design notes.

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
     - startup row at every corner and both ramps; ``make record-startup-skew`` (mirror skewed
       2 % each way, and 40 mismatch seeds); the mismatch bench settles from power-up
   * - R2
     - With R2/R1 of 9.5 the kit's npn13G2 (dVbe/dT near -1.13 mV/K) gives about 550 ppm/C at
       every corner.
     - blocks drift
     - R2/R1 near 6, set by the drift bench with M3's Vsd counted.
     - drift row; ``make record-drift-ratio`` (9.5 against the chosen ratio)
   * - R3
     - The kit draws a 10 % emitter-area error for every npn13G2 instance, whatever its Nx. A
       single-unit Q1 alone moves VREF by about 2.3 %.
     - blocks mismatch
     - Q1 of 8 and Q2 of 64 separate instances, never merged by Nx or m.
     - mismatch row; ``make record-mismatch-terms`` (HBT mismatch alone, then all, and the
       instance count)
   * - R4
     - The plan's own mismatch terms reach 1.2 % without any HBT term, because the amplifier
       offset of a 40 um2 pair and any M1 to M2 error land whole on the output.
     - blocks mismatch
     - Input pair about 150 um2 each and M1 to M3 about 110 um2 each, budget rebuilt to a 1.0 %
       target.
     - ``make record-mismatch-terms`` (one device group at a time)
   * - R5
     - At the slow corner Cf starts empty and R3 times Cf grows to 0.28 us, so a short that opens
       at a fixed 2.9 us leaves 0.7 to 0.9 mV on Cf, which then decays through Rf times Cf.
     - blocks wake hold
     - Counting starts at core_ok. The short opened at count 52, nine time constants of
       (R3 + Ron) Cf at slow, and READY followed at count 60. On the extracted core the
       start-up overshoot left VBG still settling there, so the short now opens at count 64
       and READY follows at count 72 (design notes, drawn core).
     - wake bench at slow, which prints the VF error when the short opens and at READY
   * - R6
     - Pole-zero cancellation leaves the output pole in the output impedance, so an isolated kick
       leaves about 0.2 mV at 40 ns. The periodic figure cannot see it, and a nulling resistor
       sized for 50 pF fails no row.
     - cannot be verified as planned
     - The kick bench also prints the isolated-kick residue, which the model is compared on. The
       planted nulling-resistor fault is sized for 200 pF.
     - kick bench (err_mv and first_residual_mv) at tt and slow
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
     - ``make record-ramp`` (1 ms ramp, PD low, clock running, Verilator state zeroed and
       randomised)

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
     - The agreement figure is the worst difference over the whole kick response from a few ns
       to 40 ns.
     - not built yet (model bench, listed in signoff/pending)
   * - T4
     - A nulling resistor sized for 200 pF still keeps 58 deg and fails no row.
     - the circuit fault is caught by nothing
     - Plant the resistor at Rz times gm2 near 200.
     - not built yet (fault listed in signoff/pending)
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
