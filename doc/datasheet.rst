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
α = R2/R1 is a count of units. The temperature VCO runs on I_P, the reference
VCO on I_P + I_C, and the counter counts temperature cycles over 4096
reference cycles. The code is therefore 4096 mu with

   mu = αΔVBE / (VBE + αΔVBE)

in which the resistor value, the VCO gain and the supply cancel. mu is near
0.5 at 27 C and rises by about 1/600 per C.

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
     - enable, active high and asynchronous; low aborts, resets and holds
       done low
   * - trim
     - in
     - 8
     - signed offset in LSB of the 4096 window, static
   * - code
     - out
     - 12
     - clamp(count + trim, 0, 4094), held until the next conversion
   * - done
     - out
     - 1
     - high from capture until en falls

3. Operation
============

en must be held low for at least two clock cycles after VDD is valid, because
it is the only reset of the counter. When en rises, the bias, both converters
and both VCOs start, and the counter waits 512 clock cycles (51.2 us). It then
opens a window on a reference edge and closes it exactly 4096 reference edges
later, about 1 ms at 4 MHz. The temperature counter counts while a
two-flop synchronised copy of the window is high, so both ends carry the same
latency. The clock domain captures the count once the window has closed and
the synchronised temperature gate has been seen high and then low, and then
raises done. The code holds until en falls and rises again.

If no capture has happened 65536 clock cycles (6.55 ms) after en rose, the
code is 4095 and done rises. A dead or stuck VCO of either kind therefore
reads as 4095, a code that a working sensor never gives.

4. Reading and trim
===================

The reading in C is

   T = 27 + (code - C0)/S + Q (code - C0)^2

with C0, S and Q fitted at the typical corner (tt, 1.8 V) on the schematic by
``scripts/fit_reading.py``, which writes them to
``picket/reading_constants.py``:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - C0
     - 2057.30
     - code at 27 C
   * - S
     - 6.4791 LSB/C
     - slope at 27 C (one LSB is 0.154 C)
   * - Q
     - -8.98e-6 C/LSB^2
     - curvature

At the typical corner the fitted curve reads within 0.24 C of the true
temperature from -20 to 85 C.

The trim is a single conversion at a known 27 C:

1. Set trim to 0, hold the die at 27 C and run one conversion.
2. Compute trim = round(C0 - code), held to -128 to 127.
3. Drive the trim pins with that value for every later conversion.

The error rows below take the code as 4096 mu from the frequency benches and
include the rounding of the trim. A product reading adds one count of
quantisation at the trim and one at the reading, about 0.3 C together.

5. Characteristics
==================

The table below gives every row of the specification and the design's own
rows. Each figure is from the schematic, with junction areas and estimated
wire loads, simulated by ``signoff run signoff/picket_therm.toml`` on a
clean clone (the runs of 2026-12-23 on commit 7cde941 and its parent, whose
benches differ only in the conversion deck, which the later run supplies). A
row that misses stays open in ``signoff/pending``. Nothing here is from an
extracted layout, because the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 10 26

   * - Row
     - Limit
     - Worst
     - Unit
     - Where, and status
   * - Error after one-point trim at 27 C, -20 to 85 C
     - ±3.0
     - 5.97
     - C
     - ff_hot; 0.24 at tt, 1.79 at ss_cold; missed
   * - Error before trim, 10 mismatch seeds a corner
     - ±15
     - 14.63
     - C
     - ss_cold, seed 5; met
   * - Reading shift from 1.62 to 1.98 V at 27 C
     - 1.5
     - 6.44
     - C
     - tt; 4.86 at ss_cold, 6.27 at ff_hot; missed
   * - Conversion with a 128-cycle window, code against 128 mu
     - ±1
     - 0.59
     - LSB
     - ss_cold (0.29 at tt, 0.23 at ff_hot); met
   * - Conversion at the typical corner
     - ±1
     - 0.29
     - LSB
     - tt; met
   * - Phase margin of the PTAT loop, loaded by its VCOs
     - ≥ 55
     - 79.5
     - deg
     - ff_hot, 85 C; met
   * - Phase margin of the CTAT loop, loaded by its VCO
     - ≥ 55
     - 87.1
     - deg
     - ff_hot, 85 C; met
   * - Supply power during conversion, transistors only
     - 340
     - 98.0
     - uW
     - tt, 1.8 V, 27 C; met
   * - Start-up from en, every current within 1 %
     - 40
     - 25.1
     - us
     - ss_cold, -20 C; met
   * - Model agreement with the extracted transistors
     - 1.0
     -
     - C
     - not built yet
   * - Error after trim, stretch
     - ±1.5
     - 5.97
     - C
     - ff_hot; missed
   * - Quantisation step, 4096 window, stretch
     - 0.15
     -
     - C
     - not built yet (0.154 C from S above)
   * - Error after trim for each of 10 mismatch seeds
     - ±3.0
     - 13.5
     - C
     - ff_hot, seed 8; 3.36 at ss_cold, 2.21 at tt; missed
   * - N_T:N_R copy ratio change over ictl and supply
     - 0.2
     - 0.031
     - %
     - ss_cold; met
   * - Follower gate headroom below the A2 output limit
     - ≥ 0.1
     - 0.364
     - V
     - ss_cold; met
   * - Follower M5 drain-source voltage
     - ≥ 0.1
     - 0.239
     - V
     - ss_cold; met
   * - Front-end current ratio change, 1.62 to 1.98 V
     - 5e-4
     - 1.15e-4
     -
     - ff_hot, 85 C; met
   * - VCO f0/f_R at -20, 27 and 85 C
     - 0.001
     - 0.032
     -
     - ss_cold, -20 C; 0.00044 at tt, 27 C; missed

The analog power at ff_hot, 1.98 V and 85 C is 149.3 uW in the same
conversion bench. The logic draws no current in co-simulation, so the counter's power is
left to its flow estimate, which is not run yet.

The two plots below are drawn by ``scripts/plot_curves.py`` from the trim
bench of the earlier run.

.. image:: mu_vs_temperature.png

.. image:: trim_error.png

6. Verification status
======================

Every bench named above was run at tt, ss_cold and ff_hot, with the
temperatures and the 10 mismatch seeds that its row names, on the schematic.
The front end's own current ratio agrees across corners within 4e-4, so the
rows that miss are set by the VCO pair. Its f0 is 0.04 % of f_R at tt and
27 C but reaches 3.2 % at ss_cold. Its gain ratio has a sigma of 2.05 %
(``signoff sim signoff/picket_therm.toml vco_mismatch --corner tt --samples
12``, outside CI).

Not run yet: the real-number model, the counter's flow, its reset test and
self-checking bench on the model, the drawn and extracted core, the planted
faults, and the runs at the crossings of the specification's ranges. Each is
listed in ``signoff/pending``. The trim row of the specification is taken on
the extracted core, which does not exist yet, so its figure here is the
schematic's.

