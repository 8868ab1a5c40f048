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
