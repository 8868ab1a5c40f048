.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============
Design notes
============

Each note below records a failure met while the circuit was designed, with
its cause and the fix that was kept.

1. Front end
============

1.1 PTAT start-up that never turned off
---------------------------------------

The first start-up leg sensed the loop with a weak NMOS sink (four
0.42/20 devices with the full supply on their gates). That sink drew more than
the 0.4 uA sense copy, so the injector stayed on and I_P settled at 1.2 uA
instead of 1.0 uA. A copy of the NMOS diode now pulls the sense node down, a
weak PMOS stack pulls it up, and the injector pulls the gate line low only
while the diode copy carries no current.

1.2 Model check failure at the slow corner
------------------------------------------

A pfet_01v8 of w = 0.42 um and l = 20 um fails the model's parameter check in
the ss section (a negative Pclm), which stops ngspice. The start-up stack uses
w = 0.55 um instead.

1.3 Op-amp tail squeezed at ss_cold
-----------------------------------

With an input pair of 24/10 the tail kept only 0.10 V of Vsd at ss, 1.62 V and
-20 C. The pair is now 60/4, the same area and so the same offset, with a
lower Vsg that leaves the tail 0.24 V.

1.4 ictl diode too strong for the follower
------------------------------------------

A 20/20 diode on ictl put ictl_r at 0.72 V at ss_cold, below VBE, so the
follower M5 went into triode. The VCO's input diode is now weakly inverted
(W/L of 16 in all), which holds ictl_r near 0.95 V there.

1.5 Current meters and trapezoidal integration
----------------------------------------------

A 0 V meter in series with the large diode read a steady 17 % error in
transient with trapezoidal integration. Transient current measurements use
Gear integration.

1.6 PTAT copy that moved with the supply
----------------------------------------

The current ratio of the front end moved by 0.0014 from 1.62 to 1.98 V at tt
(about 0.85 C) and by up to 0.0031 at other points. M1 and M2 stayed within
0.02 %, while M3 moved 0.57 %, because its drain sat on the NMOS diode stack
with only 0.39 V of Vsd at 1.62 V, close to saturation, where M1 and M2 had
about 1.0 V. M1, M2 and M3 now each have a PMOS drain cascode. M3's cascode is
a diode onto the NMOS diode and drives the other two, so all three drains sit
at one voltage at every supply. The NMOS cascode line comes from a fourth
copy, M4.

1.7 Source devices in triode under the new cascodes
---------------------------------------------------

With 40/2 cascodes and 4/20 NMOS diodes, M1 to M3 kept only 0.17 V of Vsd at
ss, -20 C, and a 1 mV difference of their drains still moved the ratio by
0.0005. The NMOS diode and copies went to 8/20, which lowers the diode node
from 0.83 to 0.75 V, and the cascodes to 100/1, which lowers their Vsg from
0.61 to 0.52 V. M1 to M3 now keep 0.35 V.

1.8 A1 input pair in triode at ff_hot
-------------------------------------

At ff, 85 C, VBE is near 0.5 V while the mirror load took 0.70 V of Vgs, so
the input pair kept 0.13 V of Vsd and the first stage gained about 6. The
output swing that follows vdd then showed up as an offset that moved from
149 to 404 uV across the supply. The mirror load and the second-stage NMOS
are now 16/8, at the same density as before, which keeps the pair saturated.

2. Oscillators
==============

2.1 Channel charge of large starvers
------------------------------------

Plain starved inverters with 400 um^2 starvers ran at 19 MHz instead of
4 MHz. Each starver fell into triode while its switch was off and dumped about
100 fC of channel charge into the output at the next edge, which jumped the
node by 0.6 V. Each stage now steers its starver current between the output
and a dump path, so the starvers stay saturated.

2.2 Supply current with en low
------------------------------

With en low the ring drew 82 uA through the PMOS dump devices, because the
steering reference was pulled to vss. The PMOS steering gates now take a
separate reference that is held at vdd while the ring is disabled, and the
starved rails are reset to vdd and vss.

2.3 Model check failure in the buffer
-------------------------------------

An nfet_01v8 of w = 0.42 um and l = 20 um fails the model's parameter check in
the ss section (a negative Eta0). The buffer's current-limiting NMOS is 7.9 um
long instead.

2.4 Swing that grew with the current
------------------------------------

In the first steered ring the swing from the clamp level to the next stage's
threshold was one Vgs of a steering device, which grows by about n Ut for
each factor e of current. f(I) bent with it, giving f0/f_R of -3.6 % at
-20 C and +8.8 % at 85 C, and at ss, 1.62 V the starvers left saturation.
Each stage now has a single threshold. The high level is a PMOS clamp whose
gate sits at vdd/2, and the low level follows a replica stack at the stage
current, so both levels move with ln(I) together and the swing stays near
vdd/2 at any current.

2.5 Clamp and replica on different bodies
-----------------------------------------

With the clamp's body at vdd and the replica's at its source, their ln(I)
slopes differed and the low level sat at 0.76 V. Both now have their bodies
tied to their sources, and the mirror units share one W and L, because a
threshold shift between two lengths changed the weak-inversion ratios.

2.6 Charge from the steering tail
---------------------------------

The node under the steering pair followed the input by an amount that
depended on ln(I), and its charge came out of the ring node (f0 up to
+11 %). The steering device now equals the dump device, and a cascode keeps
the large pull-down drain off that node.

2.7 Fall swing that collapsed at high current
---------------------------------------------

About 5 % of the pull-down current stayed in the dump at 3 uA, which gave
+5 % of f0, until the clamp gate was raised to vdd/2. A shorter and wider
clamp and replica then put the low level at 0.17 V at ff hot, which starved
the cascode (f0 -24 %), so both went back to 1/1.

2.8 Common replica offset
-------------------------

A single replica stack is common to all five stages, so its offset does not
average, and sigma(K_T/K_R) was 2.8 %. Each replica device is now a 2 x 2
array, which halves that term.

2.9 Slow divider at ss_cold
---------------------------

A four-diode divider for the clamp gate ran on nanoamperes at ss, -20 C and
had not settled 11 us after enable. Two diodes, each of two long devices,
with a smaller decoupling capacitor, settle in time.

2.10 Buffer threshold below the ring's low level
------------------------------------------------

The buffer's threshold sat near 0.65 V, and at ss_cold its regular-threshold
input PMOS could not turn on from the 0.7 V low level of the ring, so fout
stayed flat. The input PMOS is now low-threshold and the input NMOS stands on
a low-threshold diode, which puts the thresholds between 1.06 and 1.26 V,
inside every swing.

2.11 Ramp-and-trip ring, not adopted
------------------------------------

A ring in which each stage ramps a MIM capacitor from 0 V with a copy of the
control current and trips a fixed-threshold detector was also simulated. It
started at every corner tried, but still gave f0/f_R of 1 to 4 %. The
detector's trip lag, about 1 ns a stage, acts as a fixed delay. The
diode-to-starver mirror ratio also fell by 1.2 % from 0.5 to 3 uA, because the
diode and the starver sit at different Vsd. Either alone uses the whole f0
budget at 4 MHz.

2.12 Model check failure of the clamp divider
---------------------------------------------

The divider that sets the clamp gate used pfet_01v8_lvt of w = 0.55 um and
l = 20 um, which fails the model's parameter check in the ff section (a
negative Pclm) and stops ngspice. The four devices are 1 um wide, which keeps
the divider at vdd/2.

2.13 Halved ictl diode against the follower headroom
----------------------------------------------------

Halving the ictl diode to one 120/20 device (W/L 6) doubled K, but its Vsg
was 0.687 V at ss_cold and 1 uA, above the 0.68 V that leaves ictl_r high
enough for the CTAT follower. The diode is kept at W/L 12 (240/20) and the
copies are doubled instead, which holds Vsg at 0.648 V there (0.671 V at
1.5 uA).

2.14 Pull-up balance against the swing devices
----------------------------------------------

The gain mismatch was taken apart by shifting the threshold of one device at
a time by 3 mV at tt and 1 uA. With the 10/5 pull-up, each stage's pull-up
moved f by 0.14 %/mV and each clamp by 0.024 %/mV, which gave an estimate of
1.8 % for sigma(K_T/K_R). A 12/5 pull-up cancels its own term, because f
peaks against the pull-up current there, but it raises the clamp, replica and
divider terms by about 1.5 times, and the estimate rose to 2.1 %. The
pull-up is now a self-cascode pair, a long 70/10 source in the diode's bin
and a 16/0.5 device on the ring node that passes about a sixth of its own
offset. Its term then fell below 0.06 %^2 of ratio variance, and the pull-up
ratio could be set low, where the swing terms are smallest. With the input
split included, sigma(K_T/K_R) is 0.44 % over 12 samples at tt.

2.15 Larger clamp that slowed the ring
--------------------------------------

Clamps and replica pmos of 2/2 halve their offsets, but the clamp's gate and
well on the ring node took f at 1 uA and tt from 4.3 MHz to 3.1 MHz. Every
copy of the ictl current was widened by a further 1.35 times (starver bias
and replica source 135/20, pull-up source 70/10), which brings the reference
back to 4.1 MHz at tt and 3.8 MHz at ss_cold.

2.16 Bend of f(I) at the doubled stage current
----------------------------------------------

Fitted over 0.5 to 1.5 uA, f0/f at 1 uA is 0.029 at tt, up to 0.10 at
ss_cold and up to 0.011 at ff_hot, against 0.001. Each step of 0.25 uA adds
about 2 % less frequency than the one before at tt. With the 1/1 clamp and
replica the same fit gives 0.033 at tt and 0.085 at ss, -20 C, so the larger
clamp is not the cause. The stages now carry about 1.7 times the current that
the earlier ring carried at 2 uA, and at ss_cold the high level reaches
1.56 V at 1.5 uA, which leaves the pull-up about 60 mV. No fix is kept yet.
A lower stage current density (wider steering and dump devices) and a high
level that leaves the pull-up more room at 1.62 V are the next steps.

2.17 Pull-up squeezed at ss_cold
--------------------------------

With the equal-rate reference and the ring of 2.15, the error after a 27 C
trim was 0.07 C at tt and 1.54 C at ff_hot but 5.0 C at ss_cold, -20 C
(``signoff sim signoff/picket_therm.toml trim --corner tt,ss_cold,ff_hot``,
schematic, curve refitted at tt). The ring's high level reached 1.52 V at
1.62 V and -20 C, which left the stacked pull-up about 0.1 V, so f(I) bent
more at ss_cold than at tt and the bend no longer cancelled away from 27 C.
Each attempt below was run with the same command at tt and ss_cold.

1. gh at vdd/3 from two stacked diodes above it: the ring no longer
   oscillated at tt, because gh fell below the dump's Vgs, which the ring
   input must cross.
2. The pull-up as one 70/10 device on the ring node, without the
   cascode: 2.26 C at ss_cold, but the node's drain area slowed the
   reference to 2.4 MHz. A 14/2 pull-up in its place gave 4.8 MHz and
   2.67 C, with a kink at -20 C, where the high level was again 1.52 V.
3. Copies narrowed by 1.5 times for a lower current density: 2.97 C at
   ss_cold and a reference of 2.7 MHz.

The kept fix leaves the pull-up as it was and draws the clamp and its
replica pmos as 4/1 instead of 2/2, the same area and so the same offset.
Their Vsg falls by about 90 mV, which lowers both levels of the swing
alike and gives the pull-up 0.19 V at ss_cold. The error after trim is
0.06 C at tt, 1.94 C at ss_cold and 0.83 C at ff_hot, the reference runs at
3.53 MHz at ss_cold, and sigma(K_T/K_R) is 0.53 % over 12 samples at tt
(``signoff sim signoff/picket_therm.toml vco_mismatch --corner tt --samples
12``), all schematic.

2.18 Mismatch after trim at the corners
---------------------------------------

The own row on the error after a 27 C trim for each of 10 mismatch seeds
is set by where the ring's swing sits. The swing runs from Vsg of the clamp
replica up to vdd/2 above it, so at ss_cold the pull-up is squeezed under the
high level and at ff_hot, 85 C, the pull-down stack under the low level
(0.33 V). A squeezed source makes the ring's frequency depend on the
offsets of the devices around it, and that dependence changes with
temperature, so a 27 C trim leaves part of it. Each attempt below is the
``untrimmed`` bench over 10 seeds (``signoff sim
signoff/picket_therm.toml untrimmed --corner tt,ss_cold,ff_hot``, schematic).

1. Clamp and replica 2/2 (note 2.15): 5.0 C at ss_cold before any
   mismatch, from the squeezed pull-up alone (note 2.17).
2. Clamp and replica 4/1, kept: 1.59 C at tt, 2.55 C at ss_cold and
   3.93 C at ff_hot, 85 C, where three seeds of ten pass 3.0 C.
3. Clamp and replica 2.8/1.4, halfway: 2.11 C at ff_hot but 3.50 C at
   ss_cold, with the nominal error after trim at ss_cold up from 1.94 to
   2.60 C.

The 4/1 clamp is kept for its margin on the specification's trim row. The
row stays open. A swing centred on vdd/2, so that both sources keep their
room at every corner, is the next step.

2.19 Start-up slowed by the matched bias devices
------------------------------------------------

With en low the ring's ictl node is pulled to vdd. When en rises, I_P must
slew it down by about 0.65 V through the gates of the ictl diode, the starver
bias, the replica source and the five pull-up sources, about 16,000 um^2 in
all since the gain match of note 2.14. The enable case of the start-up bench
now settles in 32.8 us at tt and -20 C and is still moving 46 us after en at
ss_cold and -20 C, where the earlier ring took 25 us (``signoff sim
signoff/picket_therm.toml startup --corner tt,ss_cold,ff_hot``, schematic).
The supply-ramp case settles in under 8 us, because ictl rises with vdd
there. No fix is kept yet. A pull on ictl for the first microseconds after en
rises, which must leave no leakage on ictl afterwards, is the next step.

The ictl diode is now one bias unit (note 5.3), which takes the gate on the
temperature ring's ictl node from about 16,400 um^2 to 14,300 um^2. On the
extracted core the enable case settles in 39.3 us at ss_cold and -20 C,
30.7 us at tt and -20 C and 30.2 us at ss_cold and 85 C (``signoff sim
signoff/picket_therm.toml startup --corner tt,ss_cold,ff_hot``, with the
deck of note 4.11). The row is met, with 0.7 us to spare at ss_cold.
Note 2.21 adds the pull on ictl.

2.20 Fall that did not finish at ss_cold
----------------------------------------

At ss, 1.62 V and -20 C the input device of each stage (one dump unit,
1.2/0.42) pulls its node down with little overdrive, because its gate, the
node before, stops near 1.5 V at the clamp while tn sits near 0.68 V. At
high current the half period ends before the fall does, the low level
rises and f(I) bends upward (note 4.15). The input device is now three
dump units in parallel (xn1a to xn1c), which keeps the low level within
80 mV over 0.5 to 1.5 times the 27 C current (0.64 to 0.72 V at ss_cold and
-20 C). The extra gate load slows the rings by about 13 %. The reference of
the whole core runs at 3.71 MHz at tt and 27 C, 3.32 to 3.39 MHz at
ss_cold and 4.10 to 4.25 MHz at ff_hot over -20 to 85 C, so ss_cold sits a
little below the 3.5 MHz of the plan. The model then agrees with the
extracted core within 0.08 C at tt, 0.88 C at ss_cold and 0.13 C at ff_hot
(``signoff sim signoff/picket_therm.toml model --corner
tt,ss_cold,ff_hot``, 2026-12-24). The spans of the trim, untrimmed and
model benches were raised from 6 to 6.5 us, so that the 5.5 us after the
first microsecond hold 18 reference periods at 3.32 MHz.

2.21 Start-up from power-up
---------------------------

The start-up bench starts the sensor from its operating point with en high
and drops en for 2 us, so it measures a restart from a partly biased state.
From power-up, with the operating point solved with en low, every ictl node
starts at vdd and the bias, both loops and the rings start from off. That
case settled in 41.2 us at ss_cold and -20 C on the extracted core, against
the 40 us of the start-up row (``signoff sim signoff/picket_therm.toml
startup_enable --corner ss_cold --at temp=-20``). The 0.8 uA PTAT copy
alone slews the temperature ring's 14,300 um^2 of bias gate down by one Vsg:
in the schematic run, ictl_t was still at 1.31 V 17 us after en, against
0.95 V at the end, and the reference ring, on twice the current, settled in
22 us.

Each ring now has a start-up injector on ictl, built like the bias cell's.
A copy of the starver unit on ngate pulls a sense node down against a weak
PMOS stack of 0.08 to 0.28 uA, and while the copy carries less, an nfet of
0.42/4 pulls ictl down with 10 to 17 uA. ngate lags ictl, so ictl overshoots
below its final level (to 0.89 V at ss_cold and -20 C), from where the ictl
diode recovers it within a few of its time constants. What remains is the
PTAT loop's own start, whose gate line settles about 12 us after en. Once
off, the injector's gate sits within 15 mV of vss, and it leaks under 4 pA
onto ictl at ff and 85 C. A 1/2 injector overshot to 0.68 V and was no
faster (19.1 us against 18.4 us at ss_cold and -20 C, schematic).

On the extracted core at ss_cold and -20 C, the power-up case now settles in
17.1 us, the restart in 16.5 us and the ramp case in 15.5 us (``signoff sim
signoff/picket_therm.toml startup_enable``, ``startup`` and
``startup_ramp``, 2026-12-25). The error after trim at tt is 0.10 C, and
the worst error after trim over the 10 seeds at ss_cold is 3.53 C against
3.50 C before (``trim --corner tt`` and ``untrimmed --corner ss_cold
--samples 10``). The pull-up stack drawn as one row widened each ring half
from 284 to 355 um, and with the sense copy beside the starver diode the two
halves came out of unequal width, which breaks the interleaved stage band.
The stack is now split over three bias rows and the sense copy sits beside
the second ictl diode row, so each half is 287 um wide.

In the clean-clone CI run of commit 1dae240 the worst error after trim over
the 10 seeds was 3.53 C at ss_cold, 3.08 C at ff_hot (2.47 C before) and
1.20 C at tt (1.66 C before), and the worst error before trim 8.50 C at
ff_hot (6.23 C before). Each seed's draws are dealt to the devices in
netlist order (a deck of two nfets with a third added ahead of them gives
the first the draws that the second had), so the new devices hand every
seed's draws to other devices, and each seed is a new sample. With the injectors' gates tied to vss in the extracted
netlist of that run, ff_hot sample 5 gives mu within 4.1e-5 of the run
(3.10 C after trim against 3.08 C), and tt sample 5 within 2.4e-5, under
0.03 C of reading.

2.22 No output edges at fs
--------------------------

At fs the ring's high level stays below the level buffer's switching level,
so the buffer's first node only sags a few hundred millivolts each cycle and
the Schmitt stage never flips, while both rings run. At fs, 1.8 V and 27 C
(typical passives, the extracted core in ``picket_analog``, each fout loaded
by a kit buf_2, trap at 2 ns for 12 us) both rings run near 3.85 MHz between
0.39 and 1.26 V, and fout_t and fout_r stay at vdd, so the counter reads
4095. The same holds at 1.62 V at every temperature, at 1.8 V from 10 C up
and at 1.98 V and 85 C. The trim, supply and start-up benches read the ring
nodes, so their fs figures exist. No fix is kept yet, and the case is listed
in ``signoff/pending`` (``level_buffer_fs``).

3. Counter
==========

3.1 Domains that never left reset in co-simulation
--------------------------------------------------

With the VCOs still while en is low, d_cosim presented en = 0 before the first
time step without an edge, so the reset synchronisers of the fout_t and
fout_r domains never fired and those domains stayed unknown. Hardware clears
on the level and is not affected. The bench wrapper of the counter passes en
on 1 ps late, so that it falls from high impedance after the processes are
armed. The counter itself is unchanged, and its testbench starts the same way.

3.2 Model conversion that timed out
-----------------------------------

The first conversion of the counter on the VCO model returned 4095, the
timeout code, with both model rings running at 4.25 MHz. en was given its
low value in its declaration, so it never fell and no domain was reset,
and the window stayed unknown. The conversion top now leaves en unknown
at power-up and drives it low in its first step, two clock cycles before
the conversion, as the reset rule of the counter asks.

3.3 Model ring that ran on a negative rate
------------------------------------------

A line f0 + K I that falls below zero still gave the model ring a running
output, half a period late, so a table with a negative f0 and a small
current would have shown a dead ring as alive. The model now holds a ring
still wherever its line gives no positive rate, and the model's tests
expect 4095 from such a ring.

3.4 Hold slack at the margin of the flow
----------------------------------------

With a hold margin of 0.1 ns the flow's repair left 0.096 ns of hold slack
after routing, so the routed counter had less room than the flow had aimed
for. The margin is now 0.2 ns (``flow/config.mk``), and the routed hold
slack is 0.20 ns at the fast corner.

3.5 Unknown test in Icarus
--------------------------

Icarus 13 returned 1 from ``$isunknown({code, done})`` with every bit
known, so a reset test built on it counted outputs that were not unknown.
``benches/logic/tb_reset.sv`` tests each output on its own, with a comment
that says why.

4. Benches
==========

4.1 Edge times of the buffered outputs
--------------------------------------

The level buffer's output switches within one time step, so interpolated edge
times fell on the time-step grid and periods came out in 0.5 ns steps, about
0.2 % of a reference period. The frequency benches now time a ring node, whose
starved edges span tens of nanoseconds.

4.2 Settling after the kick
---------------------------

Started from the operating point, the ring periods drift by about 0.3 % over
the first 5 us while the ring's internal nodes settle, although the ictl nodes
are steady within 1 us. The frequency benches skip the first 5 us.

4.3 Integration error in the ring periods
-----------------------------------------

With the default trapezoidal rule at reltol 1e-3, mu came out 2e-4 below a
run at reltol 1e-5 (about 0.12 C). Every whole-sensor deck takes Gear
integration at reltol 1e-4 from the common include, which agrees with the
tighter run within 4e-5.

4.4 Threshold taken across the reset
------------------------------------

The conversion figures first took their edge threshold from the whole record
after 5 us, which includes the microsecond in which en is low and the ring
nodes are pulled to the rails. At ss_cold the node dipped to -0.30 V at that
reset, which put the threshold at 0.58 V, below the ring's low level of
0.68 V, so the reference ring showed no edges and the row had no value. Each threshold is now the mid-swing of its own span, the frequency
span or the window.

4.5 File names in a control loop
--------------------------------

``wrdata mu_$temperature.txt`` made ngspice look for a variable named
``temperature.txt``, so the first trim run wrote no files. The decks write
``mu_{$temperature}.txt``, whose braces end the name.

4.6 A second analysis with the counter
--------------------------------------

A second transient after ``alterparam`` and ``reset`` lost the counter image
(d_cosim reported zero co-simulator inputs), so the frequency reference could
not be a second run of the conversion deck. It is the first 12 us of the same
transient instead, with en high from the operating point, after which en
falls and rises for the conversion.

4.7 Signed f0 against a lone maximum
------------------------------------

The f(I) deck printed f0/f_R with its sign, and a negative value such as
-0.0066 at 85 C would meet a maximum by its sign alone, which the sign-off
tool refused. The deck prints the magnitude.

4.8 Fixed seed in the mismatch deck
-----------------------------------

The VCO-pair mismatch deck carried ``.option seed=1`` for hand runs, which
could override the seed that each sign-off sample draws and give every sample
the same draw. The line is gone, and samples come from ``signoff sim
--samples``.

4.9 Runs past a third of their time-out
---------------------------------------

On a busy machine the conversion, start-up and trim runs passed the 30-minute
time-out and gave no value. Each deck took 12 us of settling and measuring at
every temperature with a 1 ns step, and the conversion waited 512 clock
cycles before a 115 us run. The rings' periods settle within 3e-4 two
microseconds after the kick (ss_cold, -20 C), so every frequency span now
starts at 2 us and ends at 8.5 us, which holds 18 periods at 2.8 MHz. Gear
integration at reltol 1e-3 with a 2 ns step keeps mu within 5e-5 of a run at
1 ns and reltol 1e-4 at ss_cold, at about a third of the cost. The
conversion keeps the analog blocks enabled from the operating point, and
its counter image settles for 16 clock cycles, so the run ends at 48 us. The
start-up bench keeps its 100 us ramp but measures each case over 46 us,
the 40 us limit and 16 settled periods, at reltol 1e-3. The longest run of each bench is listed in the datasheet.

4.10 Spans too short at ss, 1.62 V and 27 C
-------------------------------------------

The supply bench at ss_cold runs at 27 C with the resistors high and the
supply at 1.62 V, where the reference ring ran at 2.9 MHz and a span of
5 us held only 14 periods, so the row had no value. The spans now hold 18
periods at 2.8 MHz, the lowest reference frequency of the crossings.

4.11 Extracted runs past a third of their time-out
--------------------------------------------------

On the extracted core the trim run at tt took 637 s and the conversion at
ff_hot 602 s, against the 600 s that a third of the time-out allows. The
ratio of the two rings settles within 5e-5 one microsecond after the kick at
tt (-20, 27 and 85 C), so every frequency span now starts at 1 us and holds
16 reference periods at the slowest corner (6 us for the trim and untrimmed
benches, 6.5 us for the supply bench at 1.98 V). The conversion ends 0.2 us
after done rises, and its 10 MHz clock comes from a digital oscillator, whose
edges set no analog time steps. That cut its time points from 29,301 to
21,096 at ff_hot. The runs now take 363 to 391 s (trim), 359 s at ff_hot
and 402 s at tt (conversion) and 94 s (supply at ss_cold). A 3 ns step was
rejected, because it moved mu by up to 7.8e-4 against a run at 1 ns.

The start-up bench then took up to 899 s (ff_hot, -20 C) in a sign-off run
with ten simulations on eight cores. Its ramp case settles within 17 us at
every corner and crossing, so it now gets 25 us instead of 46 us, and en
falls at 125 us instead of 146 us. Looser integration did not help. Reltol
3e-3 or 1e-2, trtol 20 or trapezoidal integration took 46 to 53 s against
55 s for an 8 us ring run at ff_hot, because the operating point and the
parsing of the extracted netlist take a fixed share of every run. Start-up
steps of 6 and 8 ns saved 2 % and 13 %, and the 8 ns step spoiled the
per-period frequencies, so that the enable case read 42.4 us instead of
23.0 us. KLU in place of the default solver took an 8 us ring run at ff_hot
from 47 s to 36 s and moved mu by 7e-5. The start-up deck now uses KLU, and
its runs take 250 to 490 s with six at once on eight cores (``signoff sim
signoff/picket_therm.toml startup --corner tt,ss_cold,ff_hot``).

4.12 Pulling deck at its own temperature
----------------------------------------

The first pulling run on the extracted rings passed the 30-minute time-out
and gave no value. CI never runs this bench, so it now has a 120-minute
time-out of its own. The pulling deck also set 25.7 C itself, which
``signoff sim`` refuses at a corner of another temperature. It refused the 46-minute run only after it had
finished, so the figures of that run were read from its output with
``python3 -m picket.post pulling``. The deck no longer sets a temperature,
and ``make pulling`` passes it with ``--at temp=25.7``.

4.13 Model bench past its budget
--------------------------------

The first model bench fitted each ring's line through five currents (0.5,
0.75, 1, 1.25 and 1.5 times the 27 C current) and took 15 minutes at tt on
one core, ten of them in the ring runs. The same runs fitted through 0.5, 1
and 1.5 times gave readings within 0.05 C of the five-point lines (0.30 C
against 0.25 C at tt and 85 C), so the bench now runs three currents, each
for 17 periods at 0.9 of the ring's 27 C rate scaled by the current.

4.14 Temperature ring short of 16 periods at ss_cold
----------------------------------------------------

At ss_cold and -20 C the model bench's whole-core run showed 15 periods of
the temperature ring in its 5 us span, and the bench stopped. The span is
the trim bench's, whose mu needs 16 periods of the reference ring and a
quarter of that of the temperature ring. The model bench now takes mu in
the same way, and uses 16 periods only for the reference ring's rate.

4.15 Model line against the bent rings at ss_cold
-------------------------------------------------

The first model bench on the extracted core agreed within 0.27 C at tt and
0.38 C at ff_hot but missed by 3.92 C at ss_cold and -20 C (``signoff sim
signoff/picket_therm.toml model --corner tt,ss_cold,ff_hot``, 2026-12-24).
There the temperature ring runs at 0.86 and the reference ring at 1.02
times the 27 C current, and the rings' swing shrank with current: 0.774 V,
0.769 V, 0.752 V and 0.641 V at 0.75, 1, 1.25 and 1.5 times, with the low
level rising from 0.70 V to 0.86 V. f(I) therefore bent upward (1.92, 3.67
and 5.75 MHz at 0.5, 1 and 1.5 times), and its slope differed between the
two rings' currents by more than a line over the fit range can follow.

1. A line over 0.75 to 1.25 times, three currents (hand run of the bench's
   ring deck at ss_cold, -20 C): 2.15 C. Five currents over the same range:
   1.91 C. The fit range was not the cause, and the bench keeps 0.5 to 1.5
   times, the range that the model must cover.
2. A pull-down cascode two and four times wider in the schematic ring at
   ss, 1.62 V and -20 C, with 12 fF of wire on each node, left the low level
   within 3 mV (0.81 V at 1.36 uA), so the cascode does not set it.
3. The stage's input device as two dump units: the low level at 1.36 uA
   fell to 0.72 V and the model missed by 1.39 C at ss_cold, 0.14 C at tt
   and 0.32 C at ff_hot on the extracted core. The rings alone at the two
   operating currents gave the whole core's mu within 4e-5, so the rest is
   the shape of f(I) between the fit points.

The kept fix is described in note 2.20.

4.16 Supply span at ss and 1.98 V
---------------------------------

After the stage change of note 2.20 the reference runs at 2.9 MHz at ss,
1.98 V and 27 C, so the supply bench's 5.5 us after the first microsecond
held 15 reference periods and gave no value at ss_cold (``signoff run
signoff/picket_therm.toml``, 2026-12-24) and at two crossings. Its span is
now 7.5 us, 18 periods at 2.9 MHz.

4.17 Progress line at time zero
-------------------------------

The first ``make convert-transistors`` printed "window closes at 0.00 us",
because the window output falls from unknown to 0 when the counter is
reset, which Icarus takes as a falling edge. The bench wrapper now prints a
close only after an open.

4.18 Conversion with the product sequence past its budget
---------------------------------------------------------

The conversion bench was rebuilt with the product's clock (a 10 MHz pulse
with 1 ns edges through 50 Ohm into a kit buffer), one en for the analog top
and the counter, and the product's SETTLE of 512 clock cycles, about 90 us
in all. At tt it hit the 30-minute time-out on a loaded machine, and a probe
of its first 4 us with steps allowed up to 20 ns still averaged about 2 ns a
step, because the edges of the clock buffer and the level buffers set the
step. One run at tt with 1 ns steps and reltol 1e-4 (4201 s) gave code 64, a
code error of 0.417 LSB against mu taken before the window opened, and
139.6 uW.

A second attempt kept the real clock at every corner and took mu from 18
reference periods after done. The clock's edges cut the mean step to 1.1 to
1.5 ns, so the corner runs took 1257 s (ss_cold) and 1360 s (ff_hot) on a
loaded machine, and the product sequence at tt reached the opening of its
window at 52 us after about 20 minutes, so it needs about 40 minutes in all.
Setting xtrtol to 7 saved 12 % but sent time backwards in the Icarus shim at
the window's opening, which voids the run. The sign-off therefore runs the
real clock with the analog top enabled from the operating point and a
16-cycle settle at every corner, and ``make convert-transistors`` runs the
product sequence at tt. Its run of 2026-12-24 took 2415 s on one core and
gave code 64, a code error of 0.418 LSB against mu from 17.8 reference
periods after done, and 138.9 uW.

In the clean-clone CI run of commit 9a6fba6 all three conversion runs with
the pulse clock passed the 30-minute time-out while eight runs shared the
machine. The same deck with the digital clock in its place took 1227 s at
ss_cold with two other runs beside it (``signoff sim signoff/picket_therm.toml
convert --corner ss_cold``, code 55, 0.182 LSB), no less than the
pulse clock's 1257 s, so the clock is not what makes the run long, and the
pulse clock stays.

4.19 Integration error of the 2 ns step
---------------------------------------

At ss_cold and -20 C, 6.5 us of the trim deck with Gear and a 2 ns step gave
mu 2.4e-4 above a run at 0.5 ns and reltol 1e-5, about 0.15 C of reading. The
error followed the step, not reltol: 2 ns at reltol 1e-4 or 5e-4 still gave
1.7e-4, and 1 ns at reltol 1e-4 gave 4.4e-5 at about 1.6 times the cost. Gear
damps the rings' edges, and trapezoidal integration does not, so the same
deck was run with trap: 4.6e-5 at 2 ns, 1.5e-4 at 3 ns and 2.6e-4 at 4 ns,
with the 2 ns run no slower than Gear's. Loosening reltol to 3e-3 or 1e-2 left
the Newton iterations at about five a step, so it saved nothing. KLU gave the
same mu within 8e-6 at about 1.4 times the speed. The sensor decks now use
trap with a 2 ns step and KLU, which leaves about 0.03 C of reading.

4.20 Start-up record to twice the settling time
-----------------------------------------------

The start-up record ended 46 us after en rose, against a settling time of up
to 39.2 us, so the median of its last eight periods could hide a slow tail.
The post now fails a record shorter than twice the settling time it finds.
One deck with a 20 us supply ramp, en dropped for 2 us after the ramp case
had settled, and both cases recorded to twice their settling took 1019 to
1474 s a run on a loaded machine, because the ramp case alone settles in
34.8 us after a 20 us ramp at ss_cold and -20 C. Trap at a 10 ns step took
about half as long but read 0.3 to 0.65 us low at ss_cold and left the last
periods moving at ff_hot and 85 C, and averaging over 2 to 8 periods did not
mend it. The two cases are now separate decks: the enable case starts from
the running sensor's operating point, and the ramp case runs at -20 C alone,
where it is slowest.

4.21 Spans fixed in time
------------------------

The trim bench ran 6.5 us at every temperature, 18 reference periods at
ss_cold. At ss with 1.98 V the reference runs at 2.9 MHz and the bench found
only 15 whole periods, while at tt and ff_hot the same span held more periods
than the figure needs. The sensor benches now stop on a count: an XSPICE
divider counts the edges of fout_r after the first microsecond and stops the
run on the 19th, which leaves 16 whole periods at any rate. At tt the trim
bench now stops 5.8 us after the start (``signoff sim
signoff/picket_therm.toml trim --corner tt``), and the supply bench needs no
margin for the slowest crossing.

4.22 Mismatch runs at sixteen periods
-------------------------------------

The untrimmed bench's thirty runs took a third of CI's CPU time. On the
extracted trim records of tt, ss_cold and ff_hot from the CI run of 9fdf1fe,
mu from eight reference periods after the first microsecond stayed within
1.1e-4 of mu from sixteen, about 0.07 C, against rows of 15 C and 3 C. The
bench now counts eight periods, which takes its transient from about 5.8 to
3.7 us at tt.

4.23 Stage capacitor slip caught only when large
------------------------------------------------

A stage capacitor of 3 x 3 um in place of 2 x 2 um, in schematic and layout,
slowed the reference of the drawn core from 3.37 to 2.83 MHz at ss_cold,
still inside the 2.8 MHz floor of the frequency budget, so the rate row did
not catch it. The planted fault uses 4 x 4 um, which gives 2.32 MHz at
ss_cold and 2.61 MHz at tt (``signoff sim signoff/picket_core.toml core_rate
--corner ss_cold,tt`` on a patched copy).

4.24 Run time of the sign-off
-----------------------------

The clean-clone CI run of 9a6fba6 passed its conversion runs' time-out and
was stopped after 68 minutes of the sensor's sign-off. Eight copies of one
untrimmed deck run side by side took 1.3 times as long each as four did, but
that CI run had up to fourteen ngspice processes on eight cores, because the
trim and model benches each start three. Most of the time went into Newton
iterations, about five a time step with trap on the extracted core:

- XSPICE cuts trtol to 1 wherever one of its parts is in the deck, and in the
  sensor decks that part is only the span counter. With xtrtol at 7 a
  temperature's run at tt and 27 C took 1906 time points in place of 2273
  and gave mu within 1e-6 of a run at 0.5 ns and reltol 1e-5 (2.4e-6 at
  ss_cold and -20 C).
- A 3 ns step in the untrimmed bench leaves mu 9.5e-5 high at ss_cold and
  -20 C (7e-6 at tt), about 0.06 C, and takes a temperature's run from 86 to
  62 s. The trim and supply benches keep 2 ns.
- Reltol 3e-3 and steps up to 4 ns cut the Newton iterations of the
  conversion's first 4 us at tt from 23,666 to 13,995 (Gear took 35,998),
  and the tt conversion took 568 s with up to nine runs beside it. In the
  clean-clone CI run of fe185c9, though, the runs at ss_cold and ff_hot
  rejected steps of 0.4 to 0.6 ns just after the counter's window opened or
  closed, and the Icarus shim reported the time going backwards, which voids
  the run. The conversion deck keeps reltol 1e-3 and 2 ns, under which none
  of 19 runs has shown it.
- Each ac run of the loop benches repeats the operating point. KLU and 20
  points a decade took a run from 89 to 41 s and moved the margin by 0.01
  deg.
- The core's rate bench counts eight periods, as the untrimmed bench does,
  which moved the rate by 1.1e-3 at most. The model bench did the same in
  the CI run of fe185c9, which took a corner from 450 to 565 s down to 255 to
  334 s, but its agreement at the unfitted temperatures fell from 0.13 to
  0.36 C (ss_cold, 5 C) and 0.31 C (ff_hot, 70 C). Each ring's K comes from
  two runs only about 10 % apart in current, so the rate error of a short
  span is magnified, and the model bench keeps sixteen periods.

``make check`` now runs the tests and both configurations side by side.
With the sensor's on 8 cores and the core's on 2, up to fourteen ngspice
runs shared the machine in the CI run of ea05e83, which took 68 minutes, and
the conversion run at ff_hot took 1732 s of its 30-minute time-out. The two
configurations now ask for 6 and 2 cores, and the model bench runs two
ngspice runs at once in place of three. signoff starts the runs in the order
of the rows, the locked ones first, so the trim and untrimmed runs start
ahead of the longer conversion and start-up runs.

5. Layout
=========

5.1 Ring nodes loaded by their wiring
-------------------------------------

The first drawing of the rings routed every ring node through the shared
channels, with m3 trunks the height of the 488 um ring region and grounded
shields beside them. The extracted nodes carried 133 to 163 fF of wiring
against about 20 fF of their own, and the extracted rings ran at 0.6 MHz.
Each node is now wired on its own m4 track next to its stages, with the
enable holds moved into the stage that drives the node, which brings the
wiring to 19 to 29 fF and the rings to 2.6 MHz at tt and 1.62 V, 2.2 MHz at
1.98 V and 1.9 MHz at ss_cold and 1.98 V. That is still below the 3.5 MHz of
the plan, and at those rates the trim and conversion runs on the extracted
core take 681 s and over 800 s on one core. The sensor rows therefore stay on
the schematic core. On the extracted core (with the rest schematic) the
error after a 27 C trim was 0.47 C at tt, 1.38 C at ss_cold and 1.11 C at
ff_hot, and the supply shift 0.09 C at tt and 0.12 C at ss_cold, with spans
of 10 us after a 3 us skip (``signoff sim signoff/picket_therm.toml trim
--corner tt,ss_cold,ff_hot`` with the core's layout key). Narrower stage
columns, so that no node runs past its neighbours, and a ring sized with the
drawn wiring in its schematic were the next steps. Note 5.3 gives the fix.

5.2 Long pmos fingers against the latch-up rule
-----------------------------------------------

The ring's long pmos devices were first drawn with fingers over 29 um wide,
which Magic's full rules refused (LU.3), because the middle of a source or
drain then lay more than 15 um from the n-well tap. Every long pmos finger is
now 29 um wide or less, with more fingers in its place.

5.3 Ring sized for its drawn wiring
-----------------------------------

The wiring of note 5.1 nearly doubles each ring node's capacitance, so the
drawn ring needs about twice the current for the same rate. The ictl diode
and the split diode are now one bias unit each (135/20, W/L 6.75, in ten
13.5 um fingers) instead of 240/20, so every copy takes about 1.8 times its
former share of ictl. The stage devices are unchanged. The extracted
reference runs at 4.25 MHz at tt and 25 C, 3.72 MHz at ss_cold and -20 C
and 5.03 MHz at ff_hot and 85 C (ring edges of ``signoff sim
signoff/picket_therm.toml trim --corner tt,ss_cold`` and ``convert --corner
ff_hot``). The diode's Vsg rises with its current
density, which note 2.13 avoided for the follower's headroom, but the
follower keeps 0.23 V of drain-source voltage at ss_cold (``signoff sim
signoff/picket_therm.toml follower_margin --corner tt,ss_cold,ff_hot``,
schematic). The analog power at tt rises from 115 uW to 139 uW. A W/L 6
diode (120/20) gave 5.6 MHz at ff_hot in a hand run of the drawn core, above
the 5 MHz of the plan. The higher current density squeezes the pull-up at
ss_cold (note 2.17).
On the extracted core the error after trim at ss_cold is 2.39 C, and over
10 mismatch seeds it reaches 4.87 C there (sample 4), against 2.55 C on the
schematic with the 240/20 diode. The error before trim reaches 11.6 C at
ss_cold. sigma(K_T/K_R) is 0.49 % over 12 samples at tt (``signoff sim
signoff/picket_therm.toml vco_mismatch --corner tt --samples 12``,
schematic ring). The stage's input device was widened next (note 2.20),
which brought the mismatch case to 3.37 C at ss_cold.

5.4 Ring inputs brought out as pins
-----------------------------------

The model needs the front end's currents and each ring's f(I) on the
extracted core, but the core joined the front end's sinks to the ring
inputs inside, so neither could be reached. The ictl straps now stop short
of the front end's exits, and the core has four more pins: sink_t and
sink_r on the front end's exits and ictl_t and ictl_r on the ring straps.
picket_analog and the core's own loop bench join each pair. The core passes
DRC in KLayout and Magic and matches in netgen with the new pins (``signoff
run signoff/picket_core.toml --only drc,lvs``, 2026-12-24).
