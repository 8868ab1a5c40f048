.. ---------------------------------------------------------------------------
.. datasheet.rst   picket-therm temperature sensor datasheet
.. ---------------------------------------------------------------------------

=====================================
picket-therm temperature sensor macro
=====================================

1. Description
==============

Picket-therm is a ratiometric temperature-to-digital converter in SKY130 for
placement beside the pixel array of an image sensor. A substrate pnp pair
(Q1 of 10 and Q2 of 80 units of pnp_05v5_W3p40L3p40) gives VBE and ΔVBE. The
PTAT converter forces ΔVBE across R1 and makes I_P = ΔVBE/R1, about 1 uA at
27 C. The CTAT converter forces VBE across R2 through a follower and makes
I_C = VBE/R2. R1 and R2 are strings of one res_high_po unit, so their ratio
α = R2/R1 is a count of units.

The temperature VCO runs on I_P. The reference VCO takes I_R = I_P + I_C,
but a second diode equal to its own input diode takes half of it, so both
rings run at one current and one rate at 27 C. This equal-rate reference
cancels the bend of the rings' f(I) at 27 C at every supply and corner. The
counter counts temperature cycles over 4096 reference cycles and halves the
count, so the code is 4096 mu with

   mu = I_P / I_R = αΔVBE / (VBE + αΔVBE) = f_T / (2 f_R)

in which the resistor value, the VCO gain and the supply cancel. mu is near
0.5 at 27 C and rises by about 1/600 per C.

The drawn core holds both converters, R1, R2 and the two rings with the
split diode. The pnp pair, the bias cell and the level buffers are
schematic.

.. image:: layout.png

The picture above is drawn by ``scripts/plot_layout.py`` from the core's GDS,
which ``layout/core.py`` writes (314 x 730 um, 0.230 mm^2).

2. Pins
=======

The macro has the pins below. The analog part is ``picket_analog`` and the
logic is ``picket_counter``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     - 1
     - 1.62 to 1.98 V
   * - clk
     - in
     - 1
     - 10 MHz clock
   * - en
     - in
     - 1
     - enable, active high and asynchronous; low aborts and resets
   * - trim
     - in
     - 8
     - signed offset in LSB of the 4096 window, static
   * - code
     - out
     - 12
     - clamp(count/2 + trim, 0, 4094); reads 0 while en is low
   * - done
     - out
     - 1
     - high from capture until en falls

3. Operation
============

en must be held low for at least two clock cycles after VDD is valid,
because it is the only reset of the counter. code and done read 0 while en is
low. When en rises, the bias, both converters and both VCOs start, and the
counter waits 512 clock cycles (51.2 us). It then opens a window on a
reference edge and closes it exactly 4096 reference edges later, about 1 ms
at 4 MHz. The temperature counter counts while a two-flop synchronised copy
of the window is high, so both ends carry the same latency. The clock domain
captures the count once the window has closed and the synchronised
temperature gate has been seen high and then low, and then raises done. The
code holds until en falls.

If no capture has happened 65536 clock cycles (6.55 ms) after en rose, the
code is 4095 and done rises. A dead or stuck VCO of either kind therefore
reads as 4095, a code that a working sensor never gives.

4. Reading and trim
===================

The reading in C is

   T = 27 + (code - C0)/S + Q (code - C0)^2

with C0, S and Q fitted at the typical corner (tt, 1.8 V) by
``scripts/fit_reading.py``, which writes them to
``picket/reading_constants.py``. The values below are from the schematic
trim bench at tt.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - C0
     - 2061.12
     - code at 27 C
   * - S
     - 6.6523 LSB/C
     - slope at 27 C (one LSB is 0.150 C)
   * - Q
     - -6.57e-6 C/LSB^2
     - curvature

The trim is a single conversion at a known 27 C:

1. Set trim to 0, hold the die at 27 C and run one conversion.
2. Compute trim = round(C0 - code), held to -128 to 127.
3. Drive the trim pins with that value for every later conversion.

One trim step is one LSB, 0.150 C. The error rows below take the code as
4096 mu from the frequency benches and include the rounding of the trim. A
product reading adds one count of quantisation at the trim and one at the
reading, about 0.3 C together.

5. Characteristics
==================

The table below gives every row of the specification and the design's own
rows at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).
Every figure is from the schematic, with junction areas, taken from the run of ``.ci/run`` on a clean clone of commit 7e1876b on 2026-12-23 (``signoff run signoff/picket_therm.toml``, SIGNOFF OPEN).
The last row is from the extracted core, in the same run of
``signoff run signoff/picket_core.toml`` (SIGNOFF PASS). Rows that miss stay
open in ``signoff/pending``. The extracted sensor figures are in section 8.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 9 7 21

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Status
   * - Error after one-point trim at 27 C, -20 to 85 C
     - ±3.0
     - 0.06
     - 1.94
     - 0.83
     - C
     - met
   * - Error before trim, 10 mismatch seeds a corner
     - ±15
     - 5.85
     - 7.55
     - 6.90
     - C
     - met
   * - Reading shift from 1.62 to 1.98 V at 27 C
     - 1.5
     - 0.11
     - 0.11
     - 0.09
     - C
     - met
   * - Conversion with a 128-cycle window, code against 128 mu
     - ±1
     - 0.41
     - 0.06
     - 0.65
     - LSB
     - met
   * - Phase margin of the PTAT loop, loaded by its VCOs (worst of -20, 27, 85 C)
     - ≥ 55
     - 81.0
     - 82.6
     - 79.5
     - deg
     - met
   * - Phase margin of the CTAT loop, loaded by its VCO
     - ≥ 55
     - 89.2
     - 90.8
     - 87.1
     - deg
     - met
   * - Supply power during conversion, transistors only
     - 340
     - 115.2
     - 
     - 
     - uW
     - met at tt
   * - Start-up from en, every current within 1 % (worst of -20 and 85 C)
     - 40
     - 32.8
     - no value
     - 24.2
     - us
     - missed at ss_cold, -20 C
   * - Model agreement with the extracted transistors
     - 1.0
     - 
     - 
     - 
     - C
     - not built yet
   * - Error after trim, stretch
     - ±1.5
     - 0.06
     - 1.94
     - 0.83
     - C
     - missed at ss_cold
   * - Quantisation step, 4096 window, stretch
     - 0.15
     - 
     - 
     - 
     - C
     - not built yet (0.150 C from S)
   * - Error after trim for each of 10 mismatch seeds
     - ±3.0
     - 1.59
     - 2.55
     - 3.93
     - C
     - missed at ff_hot
   * - N_T:N_R copy ratio change over ictl and supply
     - 0.2
     - 0.024
     - 0.031
     - 0.019
     - %
     - met
   * - Follower gate headroom below the A2 output limit
     - ≥ 0.1
     - 0.685
     - 0.364
     - 1.035
     - V
     - met
   * - Follower M5 drain-source voltage
     - ≥ 0.1
     - 0.702
     - 0.261
     - 1.183
     - V
     - met
   * - Front-end current ratio change, 1.62 to 1.98 V
     - 5e-4
     - 1.1e-4
     - 1.1e-4
     - 1.1e-4
     - 
     - met
   * - VCO f0/f at 1 uA, worst of -20, 27 and 85 C
     - 0.001
     - 0.017
     - 0.056
     - 0.0065
     - 
     - missed
   * - Phase margin of the worse loop, extracted core alone
     - ≥ 55
     - 80.7
     - 81.9
     - 79.8
     - deg
     - met (extracted)

The analog power is 80.3 uW at ss_cold and 174.0 uW at ff_hot in the same
conversion bench. The logic draws no current in co-simulation, so the
counter's power is left to its flow estimate, which is not run yet.

The two plots below are drawn by ``scripts/plot_curves.py`` from the trim
bench of the same run.

.. image:: mu_vs_temperature.png

.. image:: trim_error.png

6. Crossings
============

Each block's shortest bench was run once at the crossings of the
specification's ranges, on the schematic, by ``make crossings``
(``scripts/crossings.py``, which runs ``signoff sim`` on a copy of the
configuration with these corners alone). The table gives the figures.

The crossings are ss at -20 C and 1.98 V with the passives high, ff at 85 C
and 1.62 V with the passives low, each extreme corner with its passives
swapped, and sf and fs at 27 C and 1.8 V. The supply shift is taken at 27 C,
as its row is, and every other bench at the crossing's own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dmu/dT at 27 C (1/C)
     - Copy ratio change (%)
     - Follower gate margin, Vds (V)
     - Front-end ratio change
     - Reference at 1 uA (MHz), worst f0/f
     - Phase margin PTAT, CTAT (deg)
     - Supply shift at 27 C (C)
     - Start-up (us)
   * - ss, 1.98 V, -20 C, R and C high
     - 0.001672
     - 0.031
     - 0.727, 0.621
     - 9.3e-5
     - 3.41, 0.012
     - 83.7, 93.2
     - 0.11
     - 31.0
   * - ff, 1.62 V, 85 C, R and C low
     - 0.001698
     - 0.019
     - 0.673, 0.823
     - 1.15e-4
     - 4.91, 0.038
     - 79.6, 86.8
     - 0.09
     - 20.0
   * - ff, 1.98 V, 85 C, R and C high
     - 0.001673
     - 0.020
     - 1.061, 1.202
     - 9.8e-5
     - 3.65, 0.005
     - 82.9, 91.0
     - 0.09
     - 22.3
   * - ss, 1.62 V, -20 C, R and C low
     - 0.001697
     - 0.029
     - 0.343, 0.246
     - 1.10e-4
     - 4.37, 0.060
     - 80.3, 89.2
     - 0.15
     - 32.9
   * - sf, 1.8 V, 27 C
     - 0.001686
     - 0.023
     - 0.714, 0.571
     - 7.9e-5
     - 3.86, 0.024
     - 81.5, 90.9
     - 0.13
     - 32.8
   * - fs, 1.8 V, 27 C
     - 0.001683
     - 0.025
     - 0.657, 0.838
     - 8.1e-5
     - 4.36, 0.044
     - 82.1, 90.2
     - 0.12
     - 24.0

Every block works at every crossing and each figure meets the row or plan
target that it belongs to, except f0/f, which misses its 0.001 there as at
the locked corners. At the crossing's own temperature (-20 or 85 C) the
reading moves 1.9 to 2.6 C across the supply range, because the bend of
f(I) cancels only at 27 C. The supply row is specified at 27 C. Start-up
reaches 33 us at ss with the passives low and at sf, against the 40 us
limit, set by the temperature ring's ictl node, whose bias devices hold
about 16,000 um^2 of gate.

7. Run times
============

Every simulation run of the sign-off must stay under a third of the tool's
30-minute time-out on one core. The table below gives the longest run of each
bench in the run named under it, from ``scripts/run_times.py``, which reads
the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - Where
   * - convert
     - 3
     - 390
     - ff_hot
   * - startup
     - 6
     - 316
     - ff_hot, -20 C
   * - trim
     - 3
     - 255
     - ff_hot
   * - copy_ratio
     - 3
     - 134
     - ss_cold
   * - untrimmed
     - 30
     - 103
     - ff_hot, seed 6
   * - vco_fi
     - 3
     - 78
     - tt
   * - supply
     - 3
     - 56
     - ff_hot
   * - core_loop
     - 18
     - 26
     - ff_hot, -20 C
   * - loop
     - 9
     - 14
     - ff_hot, -20 C
   * - front_end_supply, follower_margin
     - 12
     - 6
     - tt

These are wall times of the run of ``.ci/run`` on a clean clone of commit 7e1876b on 2026-12-23 (``signoff run signoff/picket_therm.toml``, SIGNOFF OPEN), with up to eight runs at once on
eight cores, so each run had about one core. The whole ``.ci/run`` took 18.8
minutes and 112 CPU-minutes. The longest run, 390 s, is 22 % of the time-out.

8. Verification status
======================

The sign-off runs every row of the specification at tt, ss_cold and
ff_hot, with the temperatures and the 10 mismatch seeds that its row names.
The sensor rows run on the schematic core, with junction areas, and the drawn
core is judged apart: zero DRC errors in KLayout's deck and in Magic's full
rules, an LVS match in netgen, and the phase margin of both converter loops
on its extracted netlist. Its two planted faults (the Miller capacitors at a
quarter of their value, and the via stacks to the capacitors left out) are
each caught, by the phase-margin row and by LVS.

The drawn rings run at 1.9 to 2.6 MHz once extracted, against 3.5 to 5 MHz
on the schematic, because of the wiring on their nodes, so the sensor rows
are not yet taken on the extracted core. A run of the trim and supply benches
on the extracted core, outside CI, gave the figures below (core extracted,
bias, pnp pair and buffers schematic, spans of 10 us after a 3 us skip,
``signoff sim signoff/picket_therm.toml trim --corner tt,ss_cold,ff_hot``
and ``supply --corner tt,ss_cold`` with the core's layout key).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - Error after one-point trim (C), extracted core
     - 0.47
     - 1.38
     - 1.11
   * - Reading shift from 1.62 to 1.98 V at 27 C (C), extracted core
     - 0.09
     - 0.12
     - not run

Outside CI, the gain ratio of the two rings with the input split has a
sigma of 0.53 % over 12 samples at tt and 0.51 % over 10 samples at ff_hot
(``signoff sim signoff/picket_therm.toml vco_mismatch --samples 12``,
schematic).

Not run or not built: the pulling run on the extracted rings, the
real-number model and its agreement row, the counter's self-checking bench,
reset test and flow, and the two planted faults in the model and the logic.
Each is listed in ``signoff/pending`` with its reason, as are the rows that
miss: start-up at ss_cold and -20 C, the error after trim over mismatch
seeds, and the f0 rows.
