pnp pair VBE and dVBE over temperature
* ---------------------------------------------------------------------------
* pnp_pair.sp   VBE, dVBE and the implied slope of mu
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pnp_pair.sp
.param vdd=1.8

* emitter currents from the supply, as the PTAT sources give them
vsupply vdd 0 {vdd}
i1   vdd e1 1u
i2   vdd e2 1u
xdut e1 e2 0 pnp_pair

.control
set num_threads=1
set labels = ( m20 26 27 28 85 )
let vbe = vector(5)
let dvbe = vector(5)
let k = 0
foreach tc -20 26 27 28 85
  option temp = $tc
  op
  let op1.vbe[op1.k] = v(e1)
  let op1.dvbe[op1.k] = v(e1) - v(e2)
  let op1.k = op1.k + 1
end
setplot op1

* mu = a*dVBE/(VBE + a*dVBE), a set for mu = 0.5 at 27 C
let a = vbe[2] / dvbe[2]
let mu = a * dvbe / (vbe + a * dvbe)
let slope = (mu[3] - mu[1]) / 2
let vbe_m20 = vbe[0]
let vbe_27 = vbe[2]
let vbe_85 = vbe[4]
let dvbe_27 = dvbe[2]
let mu_m20 = mu[0]
let mu_85 = mu[4]
echo vbe_m20 = $&vbe_m20
echo vbe_27 = $&vbe_27
echo vbe_85 = $&vbe_85
echo dvbe_27 = $&dvbe_27
echo alpha_27 = $&a
echo mu_m20 = $&mu_m20
echo mu_85 = $&mu_85
echo slope_27 = $&slope
.endc
.end
