PTAT copy ratio against drain voltage and supply
* ---------------------------------------------------------------------------
* copy_ratio.sp   N_T:N_R ratio over ictl voltage and supply
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.sp
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.param vdd=1.8

vsupply vdd 0 {vdd}
venable en  0 {vdd}

* PTAT loop, closed
xbias vdd 0 en ib1 ib2 bias
xpnp  e1 e2 0 pnp_pair
xamp1 vdd 0 en ib1 x e1 gate opamp
xptat vdd 0 en gate x e1 e2 ip_t ip_r ptat_core

* copy drains, each held below vdd by its own drop
vdrop_t vdd ict 0.6
vdrop_r vdd icr 0.6
vmeter_t ict ip_t 0
vmeter_r icr ip_r 0

.control
set num_threads=1
let hi = vector(3)
let lo = vector(3)
let k = 0
foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  alter venable dc = $supply
  dc vdrop_t 0.25 0.75 0.05 vdrop_r 0.25 0.75 0.05
  let ratio = i(vmeter_t) / i(vmeter_r)
  let dc1.hi[dc1.k] = vecmax(ratio)
  let dc1.lo[dc1.k] = vecmin(ratio)
  let dc1.k = dc1.k + 1
end
setplot dc1
let ratio_change_pct = 100 * (vecmax(hi) - vecmin(lo)) / vecmin(lo)
echo ratio_change_pct = $&ratio_change_pct
.endc
.end
