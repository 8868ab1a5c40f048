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
0.5 at 27 C and rises by about 1/620 per C.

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
because it is the only reset of the counter. code and done read 0 while en is
low. When en rises, the bias, both converters and both VCOs start, and the
counter waits 512 clock cycles (51.2 us), longer than the 40 us that the
start-up row allows. It then opens a window on a reference edge and closes
it exactly 4096 reference edges later. The temperature counter counts while
a two-flop synchronised copy of the window is high, so both ends carry the
same latency. The clock domain captures the count once the window has
closed and the synchronised temperature gate has been seen high and then
low, and then raises done. The code holds until en falls.

The conversion time from en to done follows the reference rate. The table
below gives it from the model of section 7 at each corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Reference (MHz)
     - en to done (clk cycles)
     - en to done (ms)
   * - tt, 27 C
     - 4.23
     - 10220
     - 1.02
   * - ss_cold, 85 C (slowest)
     - 3.71
     - 11579
     - 1.16
   * - ff_hot, 85 C (fastest)
     - 4.95
     - 8798
     - 0.88

If no capture has happened 65536 clock cycles (6.55 ms) after en rose, the
code is 4095 and done rises. A dead or stuck VCO of either kind therefore
reads as 4095, a code that a working sensor never gives. This fault code is
checked with fout_t held low, fout_t held high and fout_r held, each ending
in 4095 at cycle 65536 (the logic bench of section 6).

5. Reading and trim
===================

The reading in C is

   T = 27 + (code - C0)/S + Q (code - C0)^2

with C0, S and Q fitted at the typical corner (tt, 1.8 V) by
``scripts/fit_reading.py``, which writes them to
``picket/reading_constants.py``. The values below are from the trim bench
at tt on the extracted core (``signoff sim signoff/picket_therm.toml trim
--corner tt``, 2026-12-23, read by ``scripts/fit_reading.py --run``).

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - C0
     - 2060.23
     - code at 27 C
   * - S
     - 6.5885 codes/C
     - slope at 27 C, so one code is 0.152 C
   * - Q
     - -5.85e-6 C/code^2
     - curvature

Each part is trimmed once, at one known temperature:

1. Hold the die at 27.0 C, with the supply anywhere in its range, and set
   trim[7:0] to 0.
2. Hold en low for at least two clock cycles, raise it, and wait for done.
   Read code.
3. Compute trim = C0 - code, rounded to the nearest integer and clamped to
   -128 to 127. C0 is 2060.23.
4. Drive trim[7:0] with that value in two's complement for every later
   conversion. The counter adds it to the halved count and clamps the sum
   to 0 to 4094.
5. Read the temperature as T = 27 + (code - C0)/S + Q (code - C0)^2.

One trim step moves the code by exactly one, which is 0.152 C at 27 C on
the extracted core at tt, against the 0.146 C per step of the
specification (the slope of mu is 1/622 per C instead of 1/600). ``make
trim-search`` ran every trim code at 27 C on the model at each corner
(2026-12-24, ``doc/model_trim_search.csv``): every code equals the
untrimmed code plus the trim, and the code nearest C0 is reached at the
trim that the formula above gives (0 at tt and ff_hot, 1 at ss_cold). The
trim range of ±127 codes covers ±19 C of offset, against the 11.6 C worst
error before trim over mismatch. The error rows take the code as 4096 mu
from the frequency benches and include the rounding of the trim. A
product reading adds the quantisation of one code at the trim and one at
the reading, about 0.3 C together.

6. Characteristics
==================

The table below gives every row of the specification and the design's own
rows at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).
The sensor rows run on the extracted core, with the pnp pair, the bias and
the level buffers from their schematics. Rows marked schematic run their
blocks' schematics. The figures are from ``signoff run
signoff/picket_therm.toml`` on 2026-12-23. The start-up figures come from
``signoff sim signoff/picket_therm.toml startup --corner tt,ss_cold,ff_hot``,
run after the start-up deck's ramp case was cut to 25 us (design note 4.11).
The last row is from ``signoff run signoff/picket_core.toml`` on the same
day (SIGNOFF PASS). Rows that miss
stay open in ``signoff/pending``.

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
     - 0.07
     - 2.39
     - 0.98
     - C
     - met
   * - Error before trim, 10 mismatch seeds a corner
     - ±15
     - 8.55
     - 11.57
     - 9.78
     - C
     - met
   * - Reading shift from 1.62 to 1.98 V at 27 C
     - 1.5
     - 0.14
     - 0.14
     - 0.11
     - C
     - met
   * - Conversion with a 128-cycle window, code against 128 mu
     - ±1
     - 0.40
     - 0.22
     - 0.59
     - LSB
     - met
   * - Phase margin of the PTAT loop, loaded by its VCOs (worst of -20, 27, 85 C)
     - ≥ 55
     - 80.5
     - 82.0
     - 79.0
     - deg
     - met
   * - Phase margin of the CTAT loop, loaded by its VCO
     - ≥ 55
     - 87.2
     - 88.9
     - 85.0
     - deg
     - met
   * - Supply power during conversion, transistors only
     - 340
     - 139.3
     - 
     - 
     - uW
     - met at tt
   * - Start-up from en, every current within 1 % (worst of -20 and 85 C)
     - 40
     - 30.7
     - 39.3
     - 23.0
     - us
     - met
   * - Model agreement with the extracted transistors
     - 1.0
     - 
     - 
     - 
     - C
     - not built yet
   * - Error after trim, stretch
     - ±1.5
     - 0.07
     - 2.39
     - 0.98
     - C
     - missed at ss_cold
   * - Quantisation step, 4096 window, stretch
     - 0.15
     - 
     - 
     - 
     - C
     - not built yet (0.152 C from S)
   * - Error after trim for each of 10 mismatch seeds
     - ±3.0
     - 1.26
     - 4.87
     - 2.28
     - C
     - missed at ss_cold
   * - N_T:N_R copy ratio change over ictl and supply (schematic)
     - 0.2
     - 0.024
     - 0.031
     - 0.019
     - %
     - met
   * - Follower gate headroom below the A2 output limit (schematic)
     - ≥ 0.1
     - 0.684
     - 0.364
     - 1.034
     - V
     - met
   * - Follower M5 drain-source voltage (schematic)
     - ≥ 0.1
     - 0.665
     - 0.229
     - 1.140
     - V
     - met
   * - Front-end current ratio change, 1.62 to 1.98 V (schematic)
     - 5e-4
     - 8.3e-5
     - 9.3e-5
     - 1.2e-4
     - 
     - met
   * - VCO f0/f at 1 uA, worst of -20, 27 and 85 C (schematic ring)
     - 0.001
     - 0.027
     - 0.069
     - 0.024
     - 
     - missed
   * - Phase margin of the worse loop, extracted core alone
     - ≥ 55
     - 80.7
     - 81.9
     - 79.8
     - deg
     - met

The analog power is 98.9 uW at ss_cold and 205.3 uW at ff_hot in the same
conversion bench. The logic draws no current in co-simulation, so the
counter's power is left to its flow estimate, which is not run yet.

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

* I_T and I_R at -20, 27 and 85 C, metered between the front end's sinks and
  the ring inputs of the whole core, together with the transistors' own mu
  from the ring edges of the same runs.
* f0 and K of each ring at each of those temperatures, from a line over 0.5,
  1 and 1.5 times the ring's 27 C current, with the front end held off and
  the rings driven by the bench.

It then runs one 4096-cycle conversion on the model at each temperature and
compares the model's reading with the reading of the transistors' mu. The
parameters of each corner are kept in ``model/parameters/`` (copied from the
bench by ``make model-parameters``) for the logic bench and the make targets.
The plot below shows the extracted rings' f(I) at tt with their lines, from
the model bench's run at tt on 2026-12-24.

.. image:: ring_fi.png

The table below gives the model's figures from the sign-off run of section 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - I_T at -20, 27, 85 C (uA)
     - @IT_TT@
     - @IT_SS@
     - @IT_FF@
   * - I_R at -20, 27, 85 C (uA)
     - @IR_TT@
     - @IR_SS@
     - @IR_FF@
   * - f0/f of the temperature ring at -20, 27, 85 C
     - @F0_TT@
     - @F0_SS@
     - @F0_FF@
   * - Model minus transistors at -20, 27, 85 C (C)
     - @D_TT@
     - @D_SS@
     - @D_FF@
   * - Model agreement, worst (limit 1.0 C)
     - @A_TT@
     - @A_SS@
     - @A_FF@
   * - One code with the 4096 window (stretch 0.15 C)
     - @S_TT@
     - @S_SS@
     - @S_FF@

The model agrees within 1 C at tt and ff_hot but misses by about 3.9 C at
ss_cold and -20 C. There the extracted rings' swing shrinks with current,
so their f(I) bends between the currents of the two rings and no line over
the fit range follows it (design note 4.15). The row stays open in
``signoff/pending``.

The runs below are too long for CI and run on the model. ``make
model-sweep`` converts at 1 C steps from -20 to 85 C at each corner with a
27 C trim taken on the same model (2026-12-24, ``doc/model_sweep.csv``).
The parameters between the characterised temperatures lie on a parabola
through the three. The worst errors after trim are 0.27 C at tt (85 C),
-1.92 C at ss_cold (73 C) and -0.96 C at ff_hot (-20 C), product
quantisation included. At ss_cold these inherit the model's own miss there.

.. image:: model_error.png

8. Power, energy and noise
==========================

The transistors draw @P_TT@ uW at tt during a conversion (the power row of
section 6). d_cosim draws no current, so the counter's share comes from the
flow (``make flow``, 2026-12-24). OpenROAD's power report on the routed
counter with the typical Liberty (tt, 1.8 V, 25 C), its extracted
parasitics, clk at 10 MHz, both rings at 4 MHz and data nets at 0.1
transitions per clk period gives @P_LOGIC@ uW, so the macro draws about
@P_TOTAL@ uW. With 1.02 ms from en to done at tt, one conversion takes about
@ENERGY@ uJ.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise below is an estimate from ``.noise``. ``make
noise`` (``scripts/noise_estimate.py`` on ``benches/noise.sp``, schematic
cells at tt, 1.8 V and 27 C, 2026-12-24) linearises the front end and both
rings at their operating point and integrates the relative noise of mu,
correlation through the shared I_P included, under the sinc^2 weighting of
a 0.96 ms window from 0.1 Hz to 10 MHz. It gives sigma(mu)/mu of 1.24e-4,
which is 0.038 C rms of reading (0.25 of a code). About 97 % of it is
flicker noise, so it falls to 0.028 C from 10 Hz. The pnp pair gives 51 %
of the variance, A1 35 % and the PTAT core 12 %. The jitter that the ring
stages' own noise gives a running ring is not in the estimate, because the
rings sit at their metastable point in ``.noise``.

9. Crossings
============

Each block's shortest bench was run once at the crossings of the
specification's ranges by ``make crossings`` (``scripts/crossings.py``, which
runs ``signoff sim`` on a copy of the configuration with these corners
alone) on 2026-12-23. The loop, supply and start-up benches ran on the
extracted core. The f(I) bench runs the schematic ring, and the front-end
benches run their blocks' schematics. The table gives the figures.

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
     - Start-up (us)
   * - ss, 1.98 V, -20 C, R and C high
     - 0.001672
     - 0.031
     - 0.727, 0.589
     - 9.3e-5
     - 6.00, 0.021
     - 83.0, 91.7
     - 0.14
     - 37.3
   * - ff, 1.62 V, 85 C, R and C low
     - 0.001698
     - 0.019
     - 0.672, 0.780
     - 1.15e-4
     - 8.55, 0.058
     - 79.2, 84.7
     - 0.11
     - 21.6
   * - ff, 1.98 V, 85 C, R and C high
     - 0.001673
     - 0.020
     - 1.061, 1.161
     - 9.8e-5
     - 6.51, 0.018
     - 82.4, 89.2
     - 0.10
     - 23.0
   * - ss, 1.62 V, -20 C, R and C low
     - 0.001697
     - 0.029
     - 0.343, 0.213
     - 1.10e-4
     - 7.45, 0.072
     - 80.4, 87.5
     - 0.18
     - 32.4
   * - sf, 1.8 V, 27 C
     - 0.001686
     - 0.023
     - 0.713, 0.535
     - 7.9e-5
     - 6.76, 0.039
     - 80.9, 89.1
     - 0.18
     - 30.7
   * - fs, 1.8 V, 27 C
     - 0.001683
     - 0.025
     - 0.657, 0.800
     - 8.2e-5
     - 7.61, 0.063
     - 81.6, 88.6
     - 0.15
     - 23.0

Every block works at every crossing, and each figure meets the row or plan
target that it belongs to, except f0/f, which misses its 0.001 there as at
the sign-off corners. The schematic ring carries no wiring, so it runs about
1.7 times faster than the drawn one. Start-up is slowest at ss, -20 C and
1.98 V (37.3 us against the 40 us limit), set by the temperature ring's
ictl node, whose bias devices hold about 14,300 um^2 of gate.

10. Run times
=============

Every simulation run of the sign-off must stay under a third of the tool's
30-minute time-out on one core. The table below gives the longest run of each
bench, from ``scripts/run_times.py``, which reads the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - Where
   * - startup
     - 6
     - 490
     - ff_hot, -20 C
   * - trim
     - 3
     - 469
     - ff_hot
   * - convert
     - 3
     - 336
     - ff_hot
   * - untrimmed
     - 30
     - 190
     - tt, sample 9
   * - copy_ratio
     - 3
     - 145
     - ss_cold
   * - vco_fi
     - 3
     - 99
     - ff_hot
   * - supply
     - 3
     - 95
     - tt
   * - core_loop
     - 18
     - 26
     - tt, 27 C
   * - loop
     - 9
     - 19
     - ss_cold, -20 C
   * - front_end_supply, follower_margin
     - 12
     - 9
     - ss_cold

The start-up times are from ``signoff sim signoff/picket_therm.toml startup
--corner tt,ss_cold,ff_hot`` with six runs at once, the core_loop times from
``signoff run signoff/picket_core.toml``, and the rest from ``signoff run
signoff/picket_therm.toml``, which ran up to ten simulations at once on eight
cores, all on 2026-12-23. The longest run, 490 s, is 27 % of the time-out.
In ``.ci/run`` on clean clones (eight runs at once on eight cores) the
longest run was the trim at ff_hot, 493 s, for commit 5c770b9 (30.2 minutes
and 173 CPU-minutes in all), and the start-up at ff_hot and 85 C, 528 s, for
commit 92a9277 (31.3 minutes and 178 CPU-minutes), with the same figures. The pulling run takes 46 minutes on one core, past
that budget, so CI never makes it and its bench carries a 120-minute
time-out of its own.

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

Four faults are planted, each a patch applied to a copy of the project, and
each is caught:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - miller_quarter
     - the Miller capacitors of the op-amps at a quarter of their value
     - core phase margin (``picket_core.toml``)
   * - cap_via_missing
     - the via stacks to the capacitors left out of the layout
     - LVS (``picket_core.toml``)
   * - split_unit_dummy
     - one unit of the split diode drawn as a dummy, so the reference ring
       takes 10/18 of I_R and the model sees a K_R about 11 % higher
     - error after trim (``picket_therm.toml``)
   * - trim_unsigned
     - trim added to the count without sign extension
     - logic bench (``picket_therm.toml``)

Outside CI, the gain ratio of the two rings with the input split has a
sigma of 0.49 % over 12 samples at tt (``signoff sim
signoff/picket_therm.toml vco_mismatch --corner tt --samples 12``,
schematic ring, 2026-12-23, before the stage change of design note 2.20).

@PULLING@
