.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed against the requirements before design work began,
and the landed design was reviewed again from its netlists, benches,
documents and runs on a clean clone. The table below keeps every failing case
that the reviews showed, with its fix and the bench or run that covers it.
Numbered rows come from the first review of the plan, R rows from a second
review of the plan, W rows from simulation while the blocks were designed, E
rows from a review of the equal-rate reference, and L rows from the review of
the landed project. Figures are kept in the datasheet, and cases still open
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - One pnp unit at 1 uA gave too little VBE headroom at ss_cold and a
       slope far from the plan's.
     - serious
     - Q1 is 10 units and Q2 80 units near 0.1 uA each, with alpha set from
       the simulated VBE.
     - ``pnp_pair`` deck; ``trim`` row
   * - 2
     - Uncascoded copies N_T and N_R moved the copy ratio by several C over
       the supply range.
     - serious
     - The copies are cascoded with replica-biased cascodes.
     - ``supply`` row; ``copy_ratio_change`` row
   * - 3
     - An f0 of 1 % of f_R costs 3 C by itself, and an unstarved enable stage
       acts as f0.
     - serious
     - Every stage is starved on both edges, and the plan's 0.1 % stays the
       limit of the f0 rows.
     - ``vco_f0_cold``, ``vco_f0_room`` and ``vco_f0_hot`` rows
   * - 4
     - Mirror devices of about 100 um^2 left the untrimmed error near the
       15 C limit.
     - serious
     - Diodes and starvers of about 400 um^2, with the chopped mode as the
       next step.
     - ``untrimmed_error`` row over 10 seeds; ``vco_mismatch`` deck
   * - 5
     - M5 with its body at vss needed a gate at the edge of A2's swing at
       ss_cold.
     - serious
     - M5 has its body on its source in an isolated p-well.
     - ``follower_gate_margin`` and ``follower_vds`` rows
   * - 6
     - Large input devices put poles inside the crossover of a small Miller
       design.
     - moderate
     - The input devices were sized for about 1 mV of offset, with the
       crossover near 0.3 MHz.
     - ``pm_ptat`` and ``pm_ctat`` rows
   * - 7
     - A gated count takes the whole count of the conversion row in
       quantisation.
     - moderate
     - R3 replaced the same-window comparison.
     - ``conversion`` rows
   * - 8
     - The start-up budget equalled the limit and left out A1's slewing.
     - moderate
     - The budget was itemised to a smaller total.
     - ``startup`` and ``startup_enable`` rows
   * - 9
     - With fout_t stuck and fout_r alive, the window closes and no timeout
       fires.
     - moderate
     - The timeout counts from en, and capture waits for the synchronised
       gate to rise and fall.
     - ``logic_bench`` row, with each ring held high and low
   * - 10
     - With en high from power-up, the counter's flops start at random.
     - moderate
     - en must be low for two clock cycles after the supply is valid.
     - ``reset_test`` row; ramp case of the ``startup`` bench
   * - 11
     - The power table did not add up, and d_cosim draws no current.
     - moderate
     - The row is the transistors' power, and the logic's share from the
       flow is stated beside it.
     - ``power`` row; ``flow`` bench
   * - 12
     - The trim budget left out product quantisation and trim rounding.
     - moderate
     - Trim rounding is in the row, and quantisation is stated in the
       datasheet.
     - ``trim_error`` row
   * - R1
     - The trim row ran on the schematic, where wiring that loads one ring
       moves the error at 85 C.
     - serious
     - Every sensor row runs on the extracted core, whose ring was sized for
       its drawn wiring.
     - ``signoff/picket_core.toml``; the core's ``layout`` key in
       ``signoff/picket_therm.toml``
   * - R2
     - The trim budget left out mismatch, which a 27 C trim does not remove.
     - serious
     - Each mismatch seed is also trimmed at 27 C and held to the trim limit,
       a row still open.
     - ``trim_error_mismatch`` row
   * - R3
     - A code compared with mu from its own window reads a wrong settled
       state as no error.
     - serious
     - mu comes from a span that the window does not hold (L3).
     - ``conversion`` rows
   * - W1
     - A starved stage switches at a threshold that moves with ln(I), which
       bent f(I) and moved the reading with the supply.
     - serious
     - One threshold, with the high level clamped and the low level set by a
       replica, while the f0 rows stay open.
     - ``vco_f0_cold``, ``vco_f0_room`` and ``vco_f0_hot`` rows; ``supply``
       row
   * - W2
     - The ring's common devices made sigma(K_T/K_R) far larger than the
       plan's.
     - serious
     - The common devices were enlarged, and each pull-up is a long source
       under a self-cascode.
     - ``vco_mismatch`` deck (outside CI); ``untrimmed_error`` row
   * - W3
     - M3 drained into the diode stack with much less Vsd than M1 and M2, so
       the PTAT copy moved with the supply.
     - serious
     - Drain cascodes hold the drains of M1, M2 and M3 at one voltage.
     - ``front_end_supply_change`` row
   * - E0
     - An f0 that moves with the supply moved the reading by several C with
       the reference at twice the temperature ring's current.
     - serious
     - The equal-rate reference runs both rings at one current at 27 C.
     - ``supply_shift`` and ``trim_error`` rows
   * - E1
     - The split alone put both rings near 2 MHz, too slow for the benches'
       spans.
     - serious
     - The ring's copies take a larger share of ictl, and every span is now
       counted in reference periods (L10).
     - ``reference_rate_low`` row of the drawn core
   * - E2
     - f0 and K were fitted where the rings no longer run.
     - moderate
     - The fits sit around the rings' own currents (L7).
     - ``vco_f0_*`` rows; ``model_agreement`` row
   * - E3
     - Two rings at one rate can pull into lock and flatten the reading near
       27 C.
     - moderate
     - The ring nodes have no parallel runs, a vss line between the rings and
       their own supply straps.
     - ``make pulling`` (outside CI)
   * - E4
     - code had no reset, so it was unknown in Icarus until the first
       capture.
     - moderate
     - code and done clear while en is low.
     - ``reset_test`` row; ``tests/test_counter.py``
   * - L1
     - The README's example failed, because make exports TEMP and Icarus
       reads it as its temporary folder.
     - moderate
     - The variable is TEMPERATURE.
     - ``tests/test_readme.py`` runs the README's first command as written
   * - L2
     - The README had no set-up step, and numpy 1.24 lacks np.trapezoid.
     - minor
     - ``make convert`` and ``make test`` install requirements.txt, which
       asks for numpy 2.0.
     - ``make test``
   * - L3
     - The conversion row took mu from every settled period, the window
       included.
     - serious
     - mu comes from a counted span of reference periods after the window
       closes.
     - ``conversion`` rows; ``tests/test_convert.py``
   * - L4
     - The conversion bench had an ideal clock and no enable sequence.
     - serious
     - A pulse clock drives a kit buffer through 50 Ohm at every corner. The
       product's sequence passes the run time-out, so make convert-transistors
       runs it.
     - ``conversion_typical`` and ``conversion`` rows
   * - L5
     - The core's loop bench fed ideal bias currents and loaded the rings with
       bare gates.
     - moderate
     - The bench holds the bias cell, the level buffers and their loads.
     - ``core_phase_margin`` row
   * - L6
     - The split diode fault cost three trim reruns, and no circuit fault
       moved a figure of the model.
     - moderate
     - The split fault is aimed at LVS, and a larger stage capacitor in both
       views is caught by the reference rate.
     - ``split_unit_dummy`` and ``stage_cap_large`` faults
   * - L7
     - The model was compared with the transistors only where it was fitted.
     - serious
     - The fits follow the rings' own currents over more temperatures, and
       the row adds a temperature that no fit uses.
     - ``model_agreement`` row
   * - L8
     - The model's conversion reset en at time zero, in a race with Icarus's
       start-up.
     - minor
     - en is set after a delay, as in the benches.
     - ``make convert``
   * - L9
     - A patch backup was committed, and the layout drew a core with no rings
       when rings.py was missing.
     - minor
     - The backup is deleted, and rings.py is imported plainly.
     - ``make gds``
   * - L10
     - Spans fixed in seconds held too few periods where the rings run
       slowest.
     - serious
     - The frequency benches stop on a count of reference edges, and the
       trim bench runs at the crossings too.
     - ``trim``, ``untrimmed``, ``supply`` and ``core_rate`` benches;
       ``make crossings``
   * - L11
     - The documents quoted several runs, one of them a failed sign-off.
     - moderate
     - Every figure of the README and the datasheet comes from one named CI
       run, with its commit and verdicts.
     - Datasheet, section 6
   * - L12
     - The flow claimed an equivalence check with no command, and the logic
       bench never held fout_r low.
     - minor
     - The claim is dropped, and the bench holds fout_r low.
     - ``logic_bench`` row
   * - L13
     - The review table held long cells and figures that went stale.
     - minor
     - One sentence a cell, with figures left to the datasheet.
     - This table
   * - L14
     - The start-up record ended shortly after the settling time.
     - moderate
     - The record runs to twice the settling time, and the post fails a
       shorter one.
     - ``startup`` and ``startup_enable`` rows; ``tests/test_startup.py``
   * - L15
     - The integration error of the sensor benches was carried by no
       accuracy figure.
     - moderate
     - Trapezoidal integration at a 2 ns step, with its error stated in the
       datasheet.
     - Design note 4.19
   * - L16
     - Antenna violations left after repair were not counted.
     - moderate
     - flow.violations adds the nets of the final antenna check.
     - ``route_violations`` row; ``tests/test_flow.py``
   * - L17
     - The run-time row measured CI against 45 minutes.
     - minor
     - The row measures against the specification's 30 minutes.
     - ``run_time_budget`` in ``signoff/pending``; datasheet, section 10
   * - L18
     - CI ran past its aim of 30 minutes, and runs came near or past their
       time-out.
     - serious
     - Steps and spans were cut where the figures allow and both
       configurations run side by side, but the aim is still missed.
     - ``run_time_budget`` in ``signoff/pending``; datasheet, section 10
   * - L19
     - From power-up the temperature ring's ictl node started at vdd, and
       start-up took 41.2 us at ss_cold.
     - moderate
     - An injector in each ring pulls ictl down until its starver copy
       carries current.
     - ``startup_enable`` row
   * - L20
     - The datasheet said that every block works at every crossing, though
       the level buffers give no edges at fs, and did not say how a
       simulation must reset the counter.
     - minor
     - Sections 9 and 4 say both.
     - Datasheet, sections 4 and 9
