* ---------------------------------------------------------------------------
* picket_core.sp   drawn core: converters and the VCO pair
* ---------------------------------------------------------------------------
* The converter loops and the ring inputs close outside this cell. Every deck
* ties ptat_amp to ptat_gate, ctat_amp to ctat_gate, sink_t to ictl_t and
* sink_r to ictl_r, except the loop benches, which put their probes between
* the amplifiers and the gates, and the model bench, which meters the currents
* and drives the rings on their own.

.subckt picket_core vdd vss en ib1 ib2 e1 e2 ptat_amp ptat_gate ctat_amp ctat_gate ring_t ring_r
+ sink_t sink_r ictl_t ictl_r

* converters
xamp1  vdd vss en ib1 x e1 ptat_amp                 opamp
xptat  vdd vss en ptat_gate x e1 e2 sink_t sink_r   ptat_core
xamp2  vdd vss en ib2 e1 fb ctat_amp                opamp
xctat  vdd vss en ctat_gate fb sink_r               ctat_core

* oscillators
* The reference ring takes half of I_P + I_C through the split diode, so
* both rings run at one current at 27 C.
xvco_t vdd vss en ictl_t ring_t                     vco
xvco_r vdd vss en ictl_r ring_r                     vco
xsplit vdd vss en ictl_r                            ictl_split
.ends picket_core
