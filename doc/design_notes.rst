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
