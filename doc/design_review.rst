.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reviewers who took part in neither
the plan nor the design. The table below keeps every failing case that they
showed, with its fix and the bench or run that covers it. Numbers in the first
column follow the review. R1 to R3 are the cases of a second review of the
plan, which read the plan and the specification without simulation. W1 to W3
were found by simulation while the blocks were designed. E0 to E4 come from a
review of the equal-rate reference, which read the landed ring's f(I) curves
through both schemes. L1 to L17 come from a review of the landed project,
which read its netlists, benches, documents and runs on a clean clone.
Those not yet repaired are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - One pnp unit at 1 uA gives VBE 0.676 V, a slope of 1/659 per C and a
       trim step of 0.16 C, and 0.76 V of VBE at ss_cold.
     - serious
     - Q1 is 10 units and Q2 80 units, near 0.1 uA each. alpha is set from the
       simulated VBE.
     - ``pnp_pair`` deck: VBE of 0.717, 0.619 and 0.494 V at -20, 27 and
       85 C and a slope of 1/594 per C (``signoff sim signoff/picket_therm.toml
       pnp_pair --corner tt``, schematic); trim bench slope
   * - 2
     - Uncascoded copies N_T and N_R see 0.36 V more Vds at 1.98 V than at
       1.62 V, which moves the copy ratio 0.9 to 2.5 % (1.3 to 3.8 C).
     - serious
     - Cascoded copies with replica-biased cascodes.
     - ``supply`` row at every corner; ``copy_ratio`` deck
   * - 3
     - An f0 of 1 % of f_R is 3 C by itself. An unstarved enable stage acts
       as f0.
     - serious
     - f0 under 0.1 % of f_R, every stage starved on both edges.
     - ``vco_fi`` deck (f0/f_R at -20, 27, 85 C); trim row
   * - 4
     - About 100 um^2 per mirror device gives sigma(K_T/K_R) of 1.7 to 2.5 %,
       12 to 18 C before trim for the worst of 30 draws.
     - serious
     - About 400 um^2 per diode and starver, for sigma(K_T/K_R) of 0.8 % or
       less. Swapping the VCO roles between half windows is the next step if
       the untrimmed row misses.
     - ``untrimmed`` row (10 seeds a corner); ``vco_mismatch`` deck, see W2
   * - 5
     - M5 with its body at vss needs about 1.45 V of gate at ss_cold, at the
       edge of the A2 output swing.
     - serious
     - M5 with its body tied to its source (isolated p-well).
     - ``follower_margin`` deck; ``loop`` and ``startup`` rows at ss_cold
   * - 6
     - 660 um^2 input devices for 0.6 mV of offset put poles near 1 MHz at x
       and e1, inside a 1 to 2 pF Miller design's crossover.
     - moderate
     - sigma(Vos) of 1.0 mV or less (about 240 um^2), crossover near 0.3 MHz.
     - ``loop`` rows at three corners and three temperatures; ``untrimmed``
       row
   * - 7
     - A gated count is the floor or ceiling of 128 f_T/f_R, so quantisation
       takes the whole 1 count of the conversion row.
     - moderate
     - See R3, which replaced the same-window comparison.
     - ``convert`` bench
   * - 8
     - The start-up budget equalled the 40 us limit and left out A1 slewing
       into its Miller capacitor.
     - moderate
     - Budget of 25 us, itemised.
     - ``startup`` row at every corner, -20 and 85 C
   * - 9
     - With fout_t stuck and fout_r alive, the window closes, so a timeout on
       the window never fires and the code lies between 0 and 127.
     - moderate
     - Timeout counted from en rising. Capture only after the synchronised
       temperature gate has been seen high and then low.
     - ``logic`` bench on the VCO model: fout_t held at 0 and at 1 and
       fout_r held, each ending in code 4095 at cycle 65536
   * - 10
     - With en high from power-up, the counter's flops start at random.
     - moderate
     - en must be low for two clock cycles after VDD is valid. The ramp case
       of the start-up bench judges the analog blocks alone.
     - ``startup`` bench ramp case; ``reset`` test in Icarus
   * - 11
     - The power table did not add up, and d_cosim draws no current.
     - moderate
     - The transistors' power is the row, on the extracted core. The logic's
       share, from the flow's power report on the routed counter at the
       typical corner, is stated beside it in the datasheet (section 8).
     - ``power`` row (transistors only); ``flow`` bench
   * - 12
     - The trim budget left out product quantisation and trim rounding.
     - moderate
     - Trim rounding is in the row. Product quantisation is stated in the
       datasheet.
     - ``trim`` row
   * - R1
     - The trim row runs on the schematic, while the specification takes it
       from the extracted core. Wiring that loads one ring 2 % more moves the
       error at 85 C by 1.2 C.
     - serious
     - ``picket_core`` matches the drawn core and passes DRC and LVS. Every
       sensor row now runs on the extracted core, with the pnp pair, the bias
       and the level buffers from their schematics. The ring was sized for
       its drawn wiring (design note 5.3).
     - ``signoff/picket_core.toml``; the core's ``layout`` key in
       ``signoff/picket_therm.toml``
   * - R2
     - The trim budget leaves out mismatch, whose temperature-dependent part
       a 27 C trim does not remove (about 0.7 C sigma at 85 C).
     - serious
     - Each mismatch seed of the untrimmed bench is also trimmed at 27 C and
       held to 3.0 C.
     - ``untrimmed.trimmed_error_c``, own row ``trim_error_mismatch``
   * - R3
     - The conversion row compared the code with mu from the edges of the
       same window, so a wrong settled state of the loops reads as no error.
     - serious
     - The code is compared with 128 mu from a frequency run that starts
       from the operating point in the same bench. The same-window figure is
       kept as a diagnostic of the counter.
     - ``convert.code_error_lsb`` against ``convert.code_error_window_lsb``
   * - W1
     - A starved stage switches where its input device can carry the
       starving current, a threshold that moves with ln(I). In the first
       ring f0/f_R ran from -3.6 % to +8.8 % at tt (hand runs of the
       ``vco_fi`` deck), and the reading moved 53.6 C from 1.62 to 1.98 V
       (``signoff sim`` of the ``supply`` bench at tt), both schematic.
     - serious
     - A single threshold, with the high level clamped at vdd/2 and the low
       level following a replica at the stage current. In the sign-off run
       f0/f at 1 uA, from a line over 0.5 to 1.5 uA, is at most 2.7 % at tt
       and 6.9 % at ss_cold (schematic ring), which still misses the 0.1 %
       of the plan, so the rows stay open. The equal-rate reference cancels
       the bend at 27 C, and the supply row is met.
     - ``vco_f0_cold``, ``vco_f0_room``, ``vco_f0_hot`` rows; ``supply`` row
   * - W2
     - sigma(K_T/K_R) is 2.05 % over 12 mismatch samples at tt, against the
       0.8 % of the plan. The replica and the ictl diode are common to all
       five stages, so their offsets do not average.
     - serious
     - The common devices (ictl diode, starver bias, replica and swing
       reference) were enlarged, and each stage's pull-up is a long source
       under a self-cascode. sigma(K_T/K_R) is 0.49 % over 12 samples at tt
       with the input split included (design notes 2.14, 2.17 and 5.3).
     - ``signoff sim signoff/picket_therm.toml vco_mismatch --corner tt
       --samples 12`` (schematic, outside CI); ``untrimmed`` and
       ``trim_error_mismatch`` rows
   * - W3
     - M3 drained into the NMOS diode stack with 0.39 V of Vsd at 1.62 V while
       M1 and M2 had 1.0 V, so the PTAT copy moved 0.57 % with the supply
       and the front end's current ratio moved 0.0014 (0.85 C) at tt.
     - serious
     - Drain cascodes on M1, M2 and M3 that hold their drains at one voltage.
       The ratio now moves under 0.0002 at every corner and temperature.
     - ``front_end_supply_change`` row at -20, 27 and 85 C
   * - E0
     - With the reference ring at 2 uA and the temperature ring at 1 uA, an
       f0 that moves 2 % of f with the supply moved the reading 6.4 C from
       1.62 to 1.98 V, and left about 6 C after a 27 C trim at ff_hot.
     - serious
     - Equal-rate reference. A split diode equal to the ring's own input
       diode takes half of I_R, so both rings run at one current at 27 C,
       the counter halves its temperature count and the posts take mu as
       f_T/(2 f_R). On the extracted core the supply shift is at most
       0.14 C and the error after trim at most 2.39 C (ss_cold).
     - ``supply`` and ``trim`` rows at every corner
   * - E1
     - The split alone puts both rings near 2 MHz, so the 12 us spans and the
       conversion run held too few reference periods.
     - serious
     - The ictl diode is one bias unit, so the copies take about 3.5 times
       the share of ictl that the first ring gave them. The extracted
       reference now runs at 3.3 to 3.4 MHz at ss_cold, 3.7 MHz at tt and
       4.1 to 4.25 MHz at ff_hot (design notes 5.1, 5.3 and 2.20). Every span
       holds 16 reference periods at the slowest corner after 1 us of
       settling.
     - Every frequency bench at ss_cold; ``conversion`` rows
   * - E2
     - f0 and K were fitted over 0.5 to 3 uA, where the rings no longer run.
     - moderate
     - The ``vco_fi`` deck fits over 0.5 to 1.5 uA, around the 1 uA that each
       ring carries at 27 C, and takes f0 as a share of f at 1 uA. The f0 rows
       keep their limit and stay open. The model bench fits the extracted
       rings over 0.5 to 1.5 times their own 27 C current at -20, 27 and
       85 C.
     - ``vco_f0_cold``, ``vco_f0_room`` and ``vco_f0_hot`` rows;
       ``model_agreement`` row
   * - E3
     - Two rings at one rate can pull into lock through coupling, which would
       flatten the reading around 27 C.
     - moderate
     - The drawn rings have no parallel runs between their nodes, a vss line
       between them and their own supply straps. The extracted netlist holds
       no capacitor between the ring nodes of the two rings. Over 400 us at
       rates 0.2 % apart the ratio is 1.00211, the same in each third, with
       3 slips (datasheet, section 11).
     - ``make pulling`` (extracted rings, 25.7 C)
   * - E4
     - code had no reset, so it was unknown in Icarus until the first capture.
     - moderate
     - code and done clear while en is low, and code reads 0 then.
     - Counter testbench (``tests/test_counter.py``); ``reset`` test in
       Icarus
   * - L1
     - The README's example failed, because make exports TEMP and Icarus
       reads it as its temporary folder.
     - moderate
     - The variable is TEMPERATURE.
     - ``tests/test_readme.py`` runs the README's first command as written
   * - L2
     - The README had no set-up step, and numpy 1.24 lacks np.trapezoid.
     - minor
     - ``make convert`` and ``make test`` install requirements.txt first,
       which asks for numpy 2.0.
     - ``make test``
   * - L5
     - The core's loop bench fed ideal bias currents and loaded the rings with
       bare gates.
     - moderate
     - The bench holds the bias cell, the level buffers and their buf_2
       loads.
     - ``core_phase_margin`` row
   * - L6
     - The split diode fault cost three trim reruns, and no circuit fault moves
       a figure of the model.
     - moderate
     - The split diode fault is aimed at LVS of the drawn core. The circuit
       fault is not built yet.
     - ``split_unit_dummy`` in ``picket_core.toml``
   * - L9
     - A patch backup was committed, and the layout drew a core with no rings
       when rings.py was missing.
     - minor
     - The backup is deleted, and rings.py is imported plainly.
     - ``make gds``
   * - L12
     - The flow claimed an equivalence check that has no command, and the
       logic bench never held fout_r low.
     - minor
     - The claim is dropped, and the bench holds fout_r low.
     - ``logic_bench`` row
   * - L16
     - Antenna violations left after repair were not counted.
     - moderate
     - flow.violations adds the nets of the final antenna check.
     - ``route_violations`` row; ``tests/test_flow.py``
