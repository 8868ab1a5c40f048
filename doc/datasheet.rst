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

The temperature VCO runs on I_T = I_P. The reference VCO takes
I_R = I_P + I_C, but a second diode equal to its own input diode takes half
of it, so both rings run at one current and one rate at 27 C. This
equal-rate reference cancels the bend of the rings' f(I) at 27 C at every
supply and corner. The counter counts temperature cycles over 4096
reference cycles and halves the count, so the code is 4096 mu with

   mu = I_T / I_R = αΔVBE / (VBE + αΔVBE) = f_T / (2 f_R)

in which the resistor value, the VCO gain and the supply cancel. mu is near
0.5 at 27 C and rises by about 1/615 per C.

::

                +------+  ib1 ib2  +---------------------------+ sink_t  ictl_t
      en ------>| bias |---------->| opamp A1 + ptat_core      |---------+-------> vco_t --> buffer --> fout_t
                +------+           |  M1 M2 M3, R1, N_T N_R    |-- sink_r|
                                   +-----^--------^------------+      |  |
                                      e1 |     e2 |                   v  |  ictl_r
                                   +-----+--------+---+          +----+--+-> vco_r --> buffer --> fout_r
                                   | pnp_pair 10 : 80 |          |  ictl_split (half of I_R)
                                   +-----+------------+          |
                                      e1 |   +----------------------+
                                         +-->| opamp A2 + ctat_core |-- sink_r (I_C)
                                             |  follower M5, R2     |
                                             +----------------------+
      clk, en, trim[7:0], fout_t, fout_r --> picket_counter --> code[11:0], done

The drawn core (``picket_core``) holds both converters, R1, R2 and the two
rings with the split diode. The pnp pair, the bias cell and the level
buffers are schematic. The core brings the front end's current outputs
(sink_t, sink_r) and the ring inputs (ictl_t, ictl_r) out as separate pins,
which the analog top joins, so that the model bench can meter the currents
and drive the rings on their own.

.. image:: layout.png

The picture above is drawn by ``scripts/plot_layout.py`` from the core's GDS,
which ``layout/core.py`` writes (320 x 730 um, 0.234 mm^2).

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
     - signed offset in codes of the 4096 window, static
   * - code
     - out
     - 12
     - clamp(count/2 + trim, 0, 4094); reads 0 while en is low
   * - done
     - out
     - 1
     - high from capture until en falls

3. Operating conditions
=======================

The sensor is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Die temperature
     - -20 to 85 C
   * - Process corners judged
     - tt at 1.8 V and 27 C, ss at 1.62 V and -20 C, ff at 1.98 V and 85 C,
       passives high at ss and low at ff
   * - clk
     - 10 MHz, with real edges
   * - en low after vdd is valid
     - at least two clk cycles
   * - trim
     - static through a conversion, -128 to 127

4. Operation
============

en must be held low for at least two clock cycles after vdd is valid,
because it is the only reset of the counter. code and done read 0 while en
is low. When en rises, the bias, both converters and both VCOs start, and an
injector in each VCO pulls its ictl node down from vdd until the ring
carries current. The counter waits 512 clock cycles (51.2 us), longer than
the 40 us that the start-up rows allow. It then opens a window on a
reference edge and closes it exactly 4096 reference edges later. The
temperature counter counts while a two-flop synchronised copy of the window
is high, so both ends carry the same latency. The clock domain captures the
count once the window has closed and the synchronised temperature gate has
been seen high and then low, and then raises done. The code holds until en
falls.

The conversion time from en to done follows the reference rate. The table
below gives it from the model of section 7 at each corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Reference (MHz)
     - en to done (clk cycles)
     - en to done (ms)
   * - tt, 27 C
     - 3.69
     - 11621
     - 1.16
   * - ss_cold, 85 C (slowest)
     - 3.30
     - 12946
     - 1.29
   * - ff_hot, 85 C (fastest)
     - 4.24
     - 10198
     - 1.02

If no capture has happened 65536 clock cycles (6.55 ms) after en rose, the
code is 4095 and done rises. A dead or stuck VCO of either kind therefore
reads as 4095, a code that a working sensor never gives. This fault code is
checked with fout_t held low, fout_t held high and fout_r held, each ending
in 4095 at cycle 65536 (the logic bench of section 6).

In simulation the counter's resets act on the falling edge of en, so en must
fall after time zero, from unknown or high, for example passed on 1 ps late.
Held low from time zero, the two VCO domains stay unknown and the conversion
never ends. The silicon resets on the level of en.

5. Reading and trim
===================

The reading in C is

   T = 27 + (code - C0)/S + Q (code - C0)^2

with C0, S and Q fitted at the typical corner (tt, 1.8 V) by
``scripts/fit_reading.py``, which writes them to
``picket/reading_constants.py``. The values below are from the trim bench
at tt on the extracted core (``signoff sim signoff/picket_therm.toml trim
--corner tt``, 2026-12-24, read by ``scripts/fit_reading.py --run``).

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - C0
     - 2060.36
     - code at 27 C
   * - S
     - 6.6860 codes/C
     - slope at 27 C, so one code is 0.150 C
   * - Q
     - -8.02e-6 C/code^2
     - curvature

Each part is trimmed once, at one known temperature:

1. Hold the die at 27.0 C, with the supply anywhere in its range, and set
   trim[7:0] to 0.
2. Hold en low for at least two clock cycles, raise it, and wait for done.
   Read code.
3. Compute trim = C0 - code, rounded to the nearest integer and clamped to
   -128 to 127. C0 is 2060.36.
4. Drive trim[7:0] with that value in two's complement for every later
   conversion. The counter adds it to the halved count and clamps the sum
   to 0 to 4094.
5. Read the temperature as T = 27 + (code - C0)/S + Q (code - C0)^2.

One trim step moves the code by exactly one, which is 0.150 C at 27 C on
the extracted core at tt, against the 0.146 C per step of the
specification (the slope of mu is 1/615 per C instead of 1/600). ``make
trim-search`` ran every trim code at 27 C on the model at each corner
(2026-12-24, ``doc/model_trim_search.csv``): every code equals the
untrimmed code plus the trim, and the code nearest C0 is reached at the
trim that the formula above gives (0 at tt, 1 at ss_cold and -1 at
ff_hot). The trim range of ±127 codes covers ±19 C of offset, against the
8.5 C worst error before trim over mismatch. The error rows take the code as 4096 mu
from the frequency benches and include the rounding of the trim. A
product reading adds the quantisation of one code at the trim and one at
the reading, about 0.3 C together. The trim and supply benches integrate
with the trapezoidal rule at a 2 ns step, which left mu 2.4e-6 from a run at
0.5 ns and reltol 1e-5 at ss_cold and -20 C. The untrimmed bench uses a 3 ns
step, which left 9.5e-5 there (7e-6 at tt), about 0.06 C, and its rows carry
that error (design notes 4.19 and 4.24).

6. Characteristics
==================

The table below gives every row of the specification and the design's own
rows at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).
The last column says what each row simulates. Extracted rows run the
extracted core with the pnp pair, the bias and the level buffers from their
schematics. Every figure of this datasheet and of the README, unless a
paragraph names another command, is from one clean-clone CI run of commit
1dae240 on 2026-12-25 (``.ci/run``, 85 minutes). In that run ``signoff run
signoff/picket_therm.toml`` ended SIGNOFF OPEN, with every failure listed in
``signoff/pending``, and ``signoff run signoff/picket_core.toml`` ended
SIGNOFF PASS. Rows that miss stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 32 8 8 8 8 6 14 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Status
     - Simulated
   * - Error after one-point trim at 27 C, -20 to 85 C
     - ±3.0
     - 0.10
     - 2.30
     - 1.27
     - C
     - met
     - extracted
   * - Error before trim, 10 mismatch seeds a corner
     - ±15
     - 7.92
     - 8.00
     - 8.50
     - C
     - met
     - extracted
   * - Reading shift from 1.62 to 1.98 V at 27 C
     - 1.5
     - 0.11
     - 0.13
     - 0.10
     - C
     - met
     - extracted
   * - Conversion with a 128-cycle window, code against 128 mu
     - ±1
     - 0.40
     - 0.18
     - 0.04
     - LSB
     - met
     - extracted
   * - Phase margin of the PTAT loop, loaded by its VCOs (worst of -20, 27, 85 C)
     - ≥ 55
     - 80.5
     - 82.0
     - 79.0
     - deg
     - met
     - extracted
   * - Phase margin of the CTAT loop, loaded by its VCO
     - ≥ 55
     - 87.2
     - 88.9
     - 85.0
     - deg
     - met
     - extracted
   * - Supply power during conversion, transistors only
     - 340
     - 139.6
     - 
     - 
     - uW
     - met
     - extracted
   * - Start-up from en after a 2 us low, every current within 1 % (worst of -20 and 85 C)
     - 40
     - 17.7
     - 19.4
     - 16.5
     - us
     - met
     - extracted
   * - Model agreement with the extracted transistors (worst of -20, 5, 27, 55, 70, 85 C)
     - 1.0
     - 0.12
     - 0.14
     - 0.17
     - C
     - met
     - model and extracted
   * - Error after trim, stretch
     - ±1.5
     - 0.10
     - 2.30
     - 1.27
     - C
     - missed (stretch)
     - extracted
   * - Quantisation step, 4096 window, stretch
     - 0.15
     - 0.152
     - 0.162
     - 0.150
     - C
     - missed (stretch)
     - model
   * - Failures of the self-checking counter bench
     - 0
     - 0
     - 
     - 
     - 
     - met
     - model
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - 
     - met
     - Icarus
   * - Routing violations of the counter
     - 0
     - 0
     - 
     - 
     - 
     - met
     - flow
   * - Worst setup slack, slow and fast, 5 % derate
     - ≥ 0
     - 72.08
     - 
     - 
     - ns
     - met
     - flow
   * - Worst hold slack, slow and fast, 5 % derate
     - ≥ 0
     - 0.20
     - 
     - 
     - ns
     - met
     - flow
   * - Error after trim for each of 10 mismatch seeds
     - ±3.0
     - 1.20
     - 3.53
     - 3.08
     - C
     - open
     - extracted
   * - Start-up from en after power-up, every current within 1 % (worst of -20 and 85 C)
     - 40
     - 18.3
     - 20.1
     - 17.1
     - us
     - met
     - extracted
   * - Start-up from a 20 us supply ramp with en following, at -20 C
     - 40
     - 13.0
     - 15.5
     - 11.7
     - us
     - met
     - extracted
   * - N_T:N_R copy ratio change over ictl and supply
     - 0.2
     - 0.024
     - 0.031
     - 0.019
     - %
     - met
     - schematic
   * - Follower gate headroom below the A2 output limit
     - ≥ 0.1
     - 0.684
     - 0.364
     - 1.034
     - V
     - met
     - schematic
   * - Follower M5 drain-source voltage
     - ≥ 0.1
     - 0.665
     - 0.229
     - 1.140
     - V
     - met
     - schematic
   * - Front-end current ratio change, 1.62 to 1.98 V
     - 5e-4
     - 8.3e-05
     - 9.3e-05
     - 0.00012
     - 
     - met
     - schematic
   * - VCO f0/f at 1 uA, worst of -20, 27 and 85 C
     - 0.001
     - 0.019
     - 0.060
     - 0.008
     - 
     - open
     - schematic ring
   * - Phase margin of the worse loop, extracted core alone
     - ≥ 55
     - 80.4
     - 82.0
     - 79.0
     - deg
     - met
     - extracted
   * - Reference ring rate of the drawn core, loops closed
     - 2.8 to 6
     - 3.71
     - 3.37
     - 4.26
     - MHz
     - met
     - extracted

The analog power is 98.7 uW at ss_cold and 205.6 uW at ff_hot in the same
conversion bench, where the codes were 64, 55 and 77 at tt, ss_cold and
ff_hot. The logic, the model and the flow rows do not depend on the sensor's
corner and run once. The planted faults of both configurations were caught
in the same run (section 11).

The two plots below are drawn by ``scripts/plot_curves.py`` from the trim
bench of the same run.

.. image:: mu_vs_temperature.png

.. image:: trim_error.png

7. VCO model
============

The model (``model/picket_vco.sv``) is a real-number SystemVerilog model of
both rings. Each ring accumulates phase at f = f0 + K I, the temperature ring
on I_T and the reference ring on I_R/2, and the product counter
(WINDOW_LOG2 = 12) counts its edges. The model bench (``python3 -m
picket.model bench``, a command bench of ``signoff/picket_therm.toml``)
takes every parameter from simulations of the extracted core at the corner
it is given:

* I_T and I_R at -20, 27, 55 and 85 C, metered between the front end's sinks
  and the ring inputs of the whole core, together with the transistors' own
  mu from the ring edges of the same runs. The core also runs at 5 and 70 C,
  which no fit uses.
* f0 and K of each ring at each of the four fitted temperatures, from a line
  through two runs with the front end held off and the rings driven by the
  bench: one at the core's own currents at that temperature, and one at the
  currents of the next fitted temperature, so that each line spans the
  currents that the rings run at.

Between the fitted temperatures each ring's rate at the 27 C current, its K
and both currents follow the Lagrange polynomial through the four rows,
which ``picket/model.py`` writes out with its equations. Every run stops on a
count of 16 periods of the slower ring, timed by a pilot over its first
edges, and two runs go at once.

It then runs one 4096-cycle conversion on the model at each of the six
temperatures and compares the model's reading with the reading of the
transistors' mu, fitted and unfitted temperatures alike. The
parameters of each corner are kept in ``model/parameters/`` (copied from the
bench by ``make model-parameters``) for the logic bench and the make targets.
The plot below shows the extracted rings' f(I) at tt with their lines, from
the model bench's run at tt in the sign-off run of section 6.

.. image:: ring_fi.png

The table below gives the model's figures from the sign-off run of section 6,
in which every corner's model bench took 553 to 617 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - I_T at -20, 27, 85 C (uA)
     - 0.881, 1.021, 1.178
     - 0.783, 0.907, 1.047
     - 1.020, 1.183, 1.366
   * - I_R at -20, 27, 85 C (uA)
     - 2.066, 2.028, 1.964
     - 1.838, 1.804, 1.746
     - 2.393, 2.349, 2.275
   * - f0/f of the temperature ring at -20, 27, 55, 85 C
     - 0.022, 0.020, 0.014, 0.003
     - 0.079, 0.055, 0.047, 0.036
     - 0.009, 0.003, 0.017, 0.003
   * - Model minus transistors at -20, 5, 27, 55, 70, 85 C (C)
     - -0.11, -0.02, -0.06, -0.12, 0.01, -0.03
     - -0.01, -0.05, -0.02, -0.14, -0.10, -0.07
     - -0.05, 0.10, -0.03, -0.10, -0.17, -0.04
   * - Model agreement, worst (limit 1.0 C)
     - 0.12
     - 0.14
     - 0.17
   * - One code with the 4096 window (stretch 0.15 C)
     - 0.152
     - 0.162
     - 0.150

The model agrees within 0.2 C at every corner, and the unfitted 5 and 70 C
agree as closely as the fitted temperatures. The largest difference is
-0.17 C at ff_hot and 70 C, between the fitted 55 and 85 C, where the rings'
rate at a fixed current bends upward. One code of the 4096 window spans
0.150 to 0.162 C between -20 and 85 C, so the quantisation stretch row
misses.

The runs below are too long for CI and run on the model. ``make
model-sweep`` converts at 1 C steps from -20 to 85 C at each corner with a
27 C trim taken on the same model (2026-12-24, ``doc/model_sweep.csv``, on
the parameters of the model bench runs of that day). The parameters between
the characterised temperatures follow the interpolation above. The worst
errors after trim are -0.25 C at tt (67 C), -2.38 C at ss_cold (84 C) and
+1.10 C at ff_hot (70 C), product quantisation included.

.. image:: model_error.png

8. Power, energy and noise
==========================

The transistors draw 139.6 uW at tt during a conversion (the power row of
section 6). d_cosim draws no current, so the counter's share comes from the
flow (``make flow``, 2026-12-24). OpenROAD's power report on the routed
counter with the typical Liberty (tt, 1.8 V, 25 C), its extracted
parasitics, clk at 10 MHz, both rings at 4 MHz and data nets at 0.1
transitions per clk period gives 50.7 uW, so the macro draws about
190 uW. With 1.16 ms from en to done at tt, one conversion takes about
0.22 uJ.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise below is an estimate from ``.noise``. ``make
noise`` (``scripts/noise_estimate.py`` on ``benches/noise.sp``, schematic
cells at tt, 1.8 V and 27 C, 2026-12-24) linearises the front end and both
rings at their operating point and integrates the relative noise of mu,
correlation through the shared I_P included, under the sinc^2 weighting of
the 1.11 ms window of tt from 0.1 Hz to 10 MHz. It gives sigma(mu)/mu of
1.22e-4, which is 0.037 C rms of reading (0.25 of a code). About 97 % of it
is flicker noise, so it falls to 0.027 C from 10 Hz. The pnp pair gives 51 %
of the variance, A1 35 % and the PTAT core 12 %. The jitter that the ring
stages' own noise gives a running ring is not in the estimate, because the
rings sit at their metastable point in ``.noise``.

9. Crossings
============

Each block's shortest bench was run once at the crossings of the
specification's ranges by ``make crossings`` (``scripts/crossings.py``, which
runs ``signoff sim`` on a copy of the configuration with these corners
alone). The front-end benches ran on 2026-12-23 and run their blocks'
schematics, which have not changed since. The f(I), loop and supply
benches were run again on 2026-12-24 with the stage of design note 2.20
(``python3 scripts/crossings.py vco_fi loop supply``, and the supply bench
once more with its 7.5 us span), before the start-up injector of design
note 2.21 was added. The start-up bench from power-up (``startup_enable``)
ran on 2026-12-25 on the circuit of commit 1dae240 (``python3
scripts/crossings.py --jobs 6 startup_enable``). The loop, supply and
start-up benches run the extracted core, and the f(I) bench the schematic
ring. The table gives the figures.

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
     - Schematic ring at 1 uA (MHz), worst f0/f
     - Phase margin PTAT, CTAT (deg)
     - Supply shift at 27 C (C)
     - Start-up from power-up (us)
   * - ss, 1.98 V, -20 C, R and C high
     - 0.001672
     - 0.031
     - 0.727, 0.589
     - 9.3e-5
     - 5.02, 0.015
     - 83.0, 91.7
     - 0.12
     - 12.0
   * - ff, 1.62 V, 85 C, R and C low
     - 0.001698
     - 0.019
     - 0.672, 0.780
     - 1.15e-4
     - 6.99, 0.040
     - 79.2, 84.7
     - 0.10
     - 17.6
   * - ff, 1.98 V, 85 C, R and C high
     - 0.001673
     - 0.020
     - 1.061, 1.161
     - 9.8e-5
     - 5.28, 0.0093
     - 82.4, 89.2
     - 0.09
     - 19.6
   * - ss, 1.62 V, -20 C, R and C low
     - 0.001697
     - 0.029
     - 0.343, 0.213
     - 1.10e-4
     - 6.34, 0.065
     - 80.4, 87.5
     - 0.14
     - 16.6
   * - sf, 1.8 V, 27 C
     - 0.001686
     - 0.023
     - 0.713, 0.535
     - 7.9e-5
     - 5.65, 0.033
     - 80.9, 89.1
     - 0.12
     - 16.6
   * - fs, 1.8 V, 27 C
     - 0.001683
     - 0.025
     - 0.657, 0.800
     - 8.2e-5
     - 6.26, 0.057
     - 81.6, 88.6
     - 0.12
     - 17.6

Every block works at every crossing except fs, where the level buffers give
no output edges (at 1.8 V and 27 C, at 1.62 V, at 1.8 V from 10 C up and at
1.98 V and 85 C), so the counter reads 4095. The fs figures above are taken
on the ring nodes. Each figure meets the row or plan target that it belongs
to, except f0/f, which misses its 0.001 there as at the sign-off corners.
The schematic ring carries no wiring, so it runs about 1.7 times faster than
the drawn one. Start-up from power-up is slowest at ff, 85 C and 1.98 V with
the passives high (19.6 us against the 40 us limit). At ss and 1.98 V the
drawn reference runs at 2.9 MHz at 27 C, the slowest rate met. Every
frequency bench now counts its span in reference periods (design note 4.21).

The trim bench ran at every crossing on the extracted core on 2026-12-25
(``python3 scripts/crossings.py --jobs 3 trim``, commit ea05e83), before the
start-up injector, which moves mu by less than 4e-5 (design note 2.21). The
table below gives its error after the 27 C trim at the hot end and its worst
over -20 to 85 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - -20 C (C)
     - 55 C (C)
     - 70 C (C)
     - 85 C (C)
     - Worst (C)
   * - ss, 1.98 V, -20 C, R and C high
     - -0.21
     - -0.28
     - -0.35
     - -0.34
     - 0.35
   * - ff, 1.62 V, 85 C, R and C low
     - 0.33
     - -0.26
     - -0.84
     - -2.29
     - 2.29
   * - ff, 1.98 V, 85 C, R and C high
     - -0.54
     - 0.61
     - 1.27
     - 1.47
     - 1.47
   * - ss, 1.62 V, -20 C, R and C low
     - 2.89
     - -1.47
     - -2.19
     - -2.95
     - 2.95
   * - sf, 1.8 V, 27 C
     - 0.37
     - -0.25
     - -0.50
     - -0.73
     - 0.73
   * - fs, 1.8 V, 27 C
     - -0.09
     - -0.55
     - -1.76
     - -3.28
     - 3.28

At fs the error stays flat to 40 C and then falls fast to -3.28 C at 85 C,
past the 3.0 C of the trim row, and ff at 1.62 V bends the same way. Both
have fast NMOS at the hot end, and the case is listed in
``signoff/pending`` (``trim_crossings``). The ss crossing with the passives
low comes within 0.05 C of the limit.

10. Run times
=============

Every simulation run of the sign-off should stay under a quarter of its
time-out, so that a machine three times slower still passes. The table
below gives the longest run of each bench at each corner in the clean-clone
CI run of section 6, with the planted faults' reruns included, from
``scripts/run_times.py``, which reads the run folders' file times. The
sensor's configuration ran on 6 cores beside the core's on 2 and the tests.
The model bench has a 45-minute time-out and every other run the default of
30 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
   * - convert
     - 3
     - 1358
     - 1258
     - 1239
   * - startup
     - 6
     - 814
     - 880
     - 1110
   * - startup_enable
     - 6
     - 852
     - 769
     - 826
   * - trim
     - 3
     - 684
     - 687
     - 653
   * - model
     - 3
     - 599
     - 617
     - 553
   * - startup_ramp
     - 3
     - 532
     - 393
     - 579
   * - untrimmed
     - 30
     - 459
     - 226
     - 182
   * - core_rate
     - 6
     - 205
     - 205
     - 85
   * - supply
     - 3
     - 166
     - 189
     - 166
   * - flow
     - 1
     - 154
     - 
     - 
   * - core_loop
     - 18
     - 134
     - 149
     - 84
   * - copy_ratio
     - 3
     - 109
     - 147
     - 143
   * - vco_fi
     - 3
     - 112
     - 107
     - 112
   * - loop
     - 9
     - 26
     - 44
     - 49
   * - logic
     - 2
     - 39
     - 
     - 
   * - front_end_supply
     - 9
     - 8
     - 27
     - 10
   * - follower_margin
     - 3
     - 4
     - 5
     - 3
   * - reset
     - 1
     - 2
     - 
     - 

The whole CI run took 85 minutes and 514 CPU-minutes, against the 30
minutes that the specification aims at. The conversion runs took up to
1358 s, 75 % of their time-out, the start-up runs up to 1110 s, the
start-up runs from power-up up to 852 s and the trim runs up to 687 s, all
more than a third of theirs, and the ramp runs up to 579 s, more than a
quarter. Both the aim and the quarter stay in ``signoff/pending`` under
``run_time_budget``, with the reasons in design note 4.24. The pulling run
takes 46 minutes or more on one core, so CI never makes it and its bench
carries a 120-minute time-out of its own.

11. Verification status
=======================

The sign-off runs every row of the specification at tt, ss_cold and
ff_hot, with the temperatures and the 10 mismatch seeds that its row names.
The sensor rows run on the extracted core, and the drawn core is also judged
alone: zero DRC errors in KLayout's deck and in Magic's full rules, an LVS
match in netgen, and the phase margin of both converter loops on its
extracted netlist. The model bench takes every parameter of the model from
the extracted core at the corner that it runs, and compares the model with
the same core. The counter runs on the model in its self-checking logic
bench and its reset test, and goes through the stock OpenROAD flow on
sky130_fd_sc_hd with slow and fast corners and a 5 % derate. The f(I) rows
run the schematic ring, which carries none of the drawn wiring, and the
front-end rows run their blocks' schematics.

Five faults are planted, each a patch applied to a copy of the project, and
each is caught in the sign-off run of section 6:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - miller_quarter
     - the Miller capacitors of the op-amps at a quarter of their value
     - core phase margin (``picket_core.toml``)
   * - stage_cap_large
     - the stage capacitor of both rings at 4 x 4 um in place of 2 x 2 um,
       in schematic and layout alike, which leaves mu nearly unchanged but
       lowers K of both rings in the model
     - reference rate of the drawn core (``picket_core.toml``)
   * - cap_via_missing
     - the via stacks to the capacitors left out of the layout
     - LVS (``picket_core.toml``)
   * - split_unit_dummy
     - one unit of the split diode drawn as a dummy, so the reference ring
       takes 10/18 of I_R and the model sees a K_R about 11 % higher
     - LVS (``picket_core.toml``)
   * - trim_unsigned
     - trim added to the count without sign extension
     - logic bench (``picket_therm.toml``)

Outside CI, the gain ratio of the two rings with the input split has a
sigma of 0.49 % over 12 samples at tt (``signoff sim
signoff/picket_therm.toml vco_mismatch --corner tt --samples 12``,
schematic ring, 2026-12-23, before the stage change of design note 2.20).

The pulling run feeds the extracted rings from the sensor at 25.7 C on the
typical corner, where their rates are 0.2 % apart, for 400 us (``make
pulling``, 2026-12-24, 85 minutes on one core of a loaded machine). The
ratio of the rates is 1.00211 over the run and 1.00211, 1.00211 and
1.00210 in its thirds, with 3 slips of one ring against the other. The
short trim runs at 25 and 27 C give 1.00186 at 25.7 C by interpolation. A
pair pulled into lock would read exactly 1, so the rings do not pull. On
2026-12-23, with the stage before design note 2.20, the same run gave
1.00208 with 4 slips. The extracted netlist of the CI run of section 10
holds no capacitor between the ring nodes of the two rings. A ring node
couples by 0.02 fF to each of two pull-up source nodes of the other ring,
and by 0.11 fF to ictl_r.

The rows that miss are listed in ``signoff/pending`` with their reasons and
attempts: the error after trim over mismatch seeds at ss_cold and ff_hot,
the f0 rows of the schematic ring, the two stretch rows, the level buffers
at fs, and the chopped front end, which is not built yet.
