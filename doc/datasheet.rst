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
which ``layout/core.py`` writes (321 x 730 um).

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

SEE_TABLE

6. Crossings
============

Each block's shortest bench was run once at the crossings of the
specification's ranges, on the schematic, by ``make crossings``
(``scripts/crossings.py``, which runs ``signoff sim`` on a copy of the
configuration with these corners alone). The table gives the figures.

The crossings are ss at -20 C and 1.98 V with the passives high, ff at 85 C
and 1.62 V with the passives low, each extreme corner with its passives
swapped, and sf and fs at 27 C and 1.8 V. The supply shift is taken at 27 C,
as its row is, by ``signoff sim build/crossings/picket_crossings.toml supply
--at temp=27 --schematic``.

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

SEE_TIMES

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
