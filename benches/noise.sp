picket-therm reading noise from .noise
* ---------------------------------------------------------------------------
* noise.sp   front end and ring input noise at 27 C
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so these figures are an estimate. The front end and both rings
* are linearised at their operating point, and .noise gives the current
* noise that the rings take in at their ictl inputs. The rings sit at their
* metastable point there, so the jitter that the stages' own noise gives a
* running ring is not in the figures.
*
* The deck runs outside the sign-off, by scripts/noise_estimate.py, and
* loads its models and cells itself.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.sp
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.param vdd=1.8
.option temp=27

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* front end, loops closed
xbias  vdd 0 en ib1 ib2                           bias
xpnp   e1 e2 0                                    pnp_pair
xamp1  vdd 0 en ib1 x e1 ptat                     opamp
xptat  vdd 0 en ptat x e1 e2 ictl_t ictl_r        ptat_core
xamp2  vdd 0 en ib2 e1 fb ctat                    opamp
xctat  vdd 0 en ctat fb ictl_r                    ctat_core

* oscillators behind their meters
* The level buffers are left out: they hang on the ring outputs and reach
* ictl only through a ring that .noise sees at its metastable point.
vmeter_t ictl_tv ictl_t 0
vmeter_r ictl_rv ictl_r 0
xvco_t vdd 0 en ictl_tv ring_t                    vco
xvco_r vdd 0 en ictl_rv ring_r                    vco
xsplit vdd 0 en ictl_rv                           ictl_split

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* The meter current holds the front end's noise but not that of the rings'
* own ictl diodes, whose noise current circulates inside the diode and moves
* only the ictl voltage. The rings follow that voltage, so each input is read
* as v(ictl) over the node's small-signal resistance at 1 Hz (zt, zr), found
* with the AC probes. This is the noise current the ring copies see, and it
* keeps the node's own roll-off. The meter currents are read as well, through
* CCVS, for the front end alone.

* probes, open until given an AC value
iprobe_t 0 ictl_tv dc 0 ac 0
iprobe_r 0 ictl_rv dc 0 ac 0

* input currents, 1 V per A
eeq_t  eq_t    0    ictl_tv 0  1
eeq_r  eq_r    0    ictl_rv 0  1
hfe_t  fe_t    0    vmeter_t   1
hfe_r  fe_r    0    vmeter_r   1

* relative noise of mu
* v(mu) = i_T/I_T0 - i_R/I_R0, the two weights set once the DC currents and
* the node resistances are known.
emu_t  mu_half 0    ictl_tv 0  1
emu_r  mu      mu_half ictl_rv 0  1

.control
set num_threads=1

* KLU is this build's default, and with it .noise writes no spectrum.
option sparse

* slope
option temp=26
op
let mu_cold = i(vmeter_t)/i(vmeter_r)
set mu_cold = "$&mu_cold"
option temp=28
op
let mu_hot = i(vmeter_t)/i(vmeter_r)
set mu_hot = "$&mu_hot"

* operating point
option temp=27
op
let it0 = i(vmeter_t)
let ir0 = i(vmeter_r)
set it0 = "$&it0"
set ir0 = "$&ir0"

* node resistances
alter @iprobe_t[acmag]=1
ac lin 1 1 1
let zt = real(v(ictl_tv))
set zt = "$&zt"
alter @iprobe_t[acmag]=0
alter @iprobe_r[acmag]=1
ac lin 1 1 1
let zr = real(v(ictl_rv))
set zr = "$&zr"
alter @iprobe_r[acmag]=0

echo "noise_result it0 $it0"
echo "noise_result ir0 $ir0"
echo "noise_result mu_cold $mu_cold"
echo "noise_result mu_hot $mu_hot"
echo "noise_result zt $zt"
echo "noise_result zr $zr"

* weights
alter eeq_t gain = -1/$zt
alter eeq_r gain = -1/$zr
alter emu_t gain = -1/($zt*$it0)
alter emu_r gain = 1/($zr*$ir0)

* spectra
* The mu run keeps every device's part, written whole as a binary raw file.
* noise_estimate.py refuses a run in which a device's density is negative or
* undefined (the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise)
* or in which the poly resistors are silent.
alter @vsupply[acmag]=1
set filetype=binary
noise v(mu) vsupply dec 20 0.1 10meg 1
setplot previous
wrdata noise_mu.txt onoise_spectrum
write noise_mu.raw
noise v(eq_t) vsupply dec 20 0.1 10meg
setplot previous
wrdata noise_it.txt onoise_spectrum
noise v(eq_r) vsupply dec 20 0.1 10meg
setplot previous
wrdata noise_ir.txt onoise_spectrum
noise v(fe_t) vsupply dec 20 0.1 10meg
setplot previous
wrdata noise_meter_it.txt onoise_spectrum
noise v(fe_r) vsupply dec 20 0.1 10meg
setplot previous
wrdata noise_meter_ir.txt onoise_spectrum
.endc

.end
