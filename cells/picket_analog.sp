* ---------------------------------------------------------------------------
* picket_analog.sp   analog top of the temperature sensor
* ---------------------------------------------------------------------------
* The converter loops close outside this cell: every deck ties ptat_amp to
* ptat_gate and ctat_amp to ctat_gate, except the loop bench, which puts its
* probe between them.

.subckt picket_analog vdd vss en fout_t fout_r ptat_amp ptat_gate ctat_amp ctat_gate

* bias and front end
xbias  vdd vss en ib1 ib2                           bias
xpnp   e1 e2 vss                                    pnp_pair
xamp1  vdd vss en ib1 x e1 ptat_amp                 opamp
xptat  vdd vss en ptat_gate x e1 e2 ictl_t ictl_r   ptat_core
xamp2  vdd vss en ib2 e1 fb ctat_amp                opamp
xctat  vdd vss en ctat_gate fb ictl_r               ctat_core

* oscillators and buffers
xvco_t vdd vss en ictl_t ring_t                     vco
xvco_r vdd vss en ictl_r ring_r                     vco
xbuf_t vdd vss ring_t fout_t                        level_buffer
xbuf_r vdd vss ring_r fout_r                        level_buffer

* estimated wire loads
cw_e1     e1     vss 20f
cw_ictl_t ictl_t vss 30f
cw_ictl_r ictl_r vss 30f
.ends picket_analog
