picket-therm core loop bench
* ---------------------------------------------------------------------------
* core_loop.sp   Tian probe in both loops of the drawn core
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.include ../cells/picket_core.sp
.param vdd=1.8

* supply, enable and the bias cell's two sinks
vsupply vdd 0 {vdd}
renable vdd en 10k
iib1    ib1 0 2u
iib2    ib2 0 2u

* core, with the kit's pnp units at e1 and e2
xcore vdd 0 en ib1 ib2 e1 e2 ptat_amp ptat_gate ctat_amp ctat_gate ring_t ring_r
+ ictl_t ictl_r ictl_t ictl_r picket_core
xpnp  e1 e2 0 pnp_pair

* level buffer inputs as ring loads
xlp_t vdd ring_t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_t 0   ring_t 0   0   sky130_fd_pr__nfet_01v8     w=1.5  l=0.5 ad=0.435  as=0.435  pd=3.58 ps=3.58
xlp_r vdd ring_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_r 0   ring_r 0   0   sky130_fd_pr__nfet_01v8     w=1.5  l=0.5 ad=0.435  as=0.435  pd=3.58 ps=3.58

* probes, each a short until one of its sources is given an AC value
vprobe_ptat ptat_gate ptat_amp dc 0 ac 0
iprobe_ptat 0 ptat_amp dc 0 ac 0
vprobe_ctat ctat_gate ctat_amp dc 0 ac 0
iprobe_ctat 0 ctat_amp dc 0 ac 0

.control
set num_threads=1

alter @vprobe_ptat[acmag]=1
ac dec 40 10 100meg
wrdata loop_ptat_voltage.txt real(v(ptat_amp)) imag(v(ptat_amp)) real(v(ptat_gate)) imag(v(ptat_gate)) real(-i(vprobe_ptat)) imag(-i(vprobe_ptat))
alter @vprobe_ptat[acmag]=0
alter @iprobe_ptat[acmag]=1
ac dec 40 10 100meg
wrdata loop_ptat_current.txt real(v(ptat_amp)) imag(v(ptat_amp)) real(v(ptat_gate)) imag(v(ptat_gate)) real(-i(vprobe_ptat)) imag(-i(vprobe_ptat))
alter @iprobe_ptat[acmag]=0

alter @vprobe_ctat[acmag]=1
ac dec 40 10 100meg
wrdata loop_ctat_voltage.txt real(v(ctat_amp)) imag(v(ctat_amp)) real(v(ctat_gate)) imag(v(ctat_gate)) real(-i(vprobe_ctat)) imag(-i(vprobe_ctat))
alter @vprobe_ctat[acmag]=0
alter @iprobe_ctat[acmag]=1
ac dec 40 10 100meg
wrdata loop_ctat_current.txt real(v(ctat_amp)) imag(v(ctat_amp)) real(v(ctat_gate)) imag(v(ctat_gate)) real(-i(vprobe_ctat)) imag(-i(vprobe_ctat))
.endc

.end
