* ---------------------------------------------------------------------------
* picket_analog.sp   analog top of the temperature sensor
* ---------------------------------------------------------------------------
* The converter loops close outside this cell: every deck ties ptat_amp to
* ptat_gate and ctat_amp to ctat_gate, except the loop bench, which puts its
* probe between them. The core's current outputs meet the ring inputs here.

.subckt picket_analog vdd vss en fout_t fout_r ptat_amp ptat_gate ctat_amp ctat_gate

* bias and pnp pair
xbias  vdd vss en ib1 ib2                           bias
xpnp   e1 e2 vss                                    pnp_pair

* drawn core, current sinks joined to the ring inputs
xcore  vdd vss en ib1 ib2 e1 e2 ptat_amp ptat_gate ctat_amp ctat_gate ring_t ring_r
+ ictl_t ictl_r ictl_t ictl_r picket_core

* buffers
xbuf_t vdd vss ring_t fout_t                        level_buffer
xbuf_r vdd vss ring_r fout_r                        level_buffer

* estimated wire load between the pnp pair and the core
cw_e1  e1     vss 20f
.ends picket_analog
