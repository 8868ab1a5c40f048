CTAT follower headroom
* ---------------------------------------------------------------------------
* follower_margin.sp   A2 output headroom and M5 drain-source voltage
* ---------------------------------------------------------------------------
* The margin is set at ss_cold (ss, 1.62 V, -20 C), which the sign-off corner
* supplies. A hand run with the lines below gives ss models at the deck's
* supply and temperature.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../cells/bias.sp
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.param vdd=1.8

vsupply vdd 0 {vdd}
venable en  0 {vdd}

* both converter loops, closed
xbias vdd 0 en ib1 ib2 bias
xpnp  e1 e2 0 pnp_pair
xamp1 vdd 0 en ib1 x e1 ptat_gate opamp
xptat vdd 0 en ptat_gate x e1 e2 ictl_t ictl_r ptat_core
xamp2 vdd 0 en ib2 e1 fb ctat_gate opamp
xctat vdd 0 en ctat_gate fb ictl_r ctat_core

* VCO loads, the reference with its split diode
xvco_t  vdd 0 en ictl_t ring_t vco
xvco_r  vdd 0 en ictl_r ring_r vco
xsplit  vdd 0 en ictl_r ictl_split

.control
set num_threads=1
save ctat_gate fb ictl_r vdd @m.xamp2.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
op

* highest linear output: the load PMOS at its saturation voltage
let a2_out = v(ctat_gate)
let out_max = v(vdd) - abs(@m.xamp2.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let gate_margin = out_max - a2_out
let vds_m5 = v(ictl_r) - v(fb)
echo a2_out = $&a2_out
echo out_max = $&out_max
echo gate_margin = $&gate_margin
echo vds_m5 = $&vds_m5
.endc
.end
