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
.include ../cells/bias.sp
.include ../cells/level_buffer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply, enable and the bias cell
vsupply vdd 0 {vdd}
renable vdd en 10k
xbias   vdd 0 en ib1 ib2 bias

* core, with the kit's pnp units at e1 and e2
xcore vdd 0 en ib1 ib2 e1 e2 ptat_amp ptat_gate ctat_amp ctat_gate ring_t ring_r
+ ictl_t ictl_r ictl_t ictl_r picket_core
xpnp  e1 e2 0 pnp_pair

* level buffers and the counter's input gates as ring loads
xbuf_t  vdd 0 ring_t fout_t level_buffer
xbuf_r  vdd 0 ring_r fout_r level_buffer
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* probes, each a short until one of its sources is given an AC value
vprobe_ptat ptat_gate ptat_amp dc 0 ac 0
iprobe_ptat 0 ptat_amp dc 0 ac 0
vprobe_ctat ctat_gate ctat_amp dc 0 ac 0
iprobe_ctat 0 ctat_amp dc 0 ac 0

* Every ac run repeats the operating point, which is most of the run's time.
* KLU solves it in two thirds of the time and gives the same margins, and 20
* points a decade moved them by 0.01 deg against 40 (tt, 27 C).
.option klu

.control
set num_threads=1

alter @vprobe_ptat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ptat_voltage.txt real(v(ptat_amp)) imag(v(ptat_amp)) real(v(ptat_gate)) imag(v(ptat_gate)) real(-i(vprobe_ptat)) imag(-i(vprobe_ptat))
alter @vprobe_ptat[acmag]=0
alter @iprobe_ptat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ptat_current.txt real(v(ptat_amp)) imag(v(ptat_amp)) real(v(ptat_gate)) imag(v(ptat_gate)) real(-i(vprobe_ptat)) imag(-i(vprobe_ptat))
alter @iprobe_ptat[acmag]=0

alter @vprobe_ctat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat_voltage.txt real(v(ctat_amp)) imag(v(ctat_amp)) real(v(ctat_gate)) imag(v(ctat_gate)) real(-i(vprobe_ctat)) imag(-i(vprobe_ctat))
alter @vprobe_ctat[acmag]=0
alter @iprobe_ctat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat_current.txt real(v(ctat_amp)) imag(v(ctat_amp)) real(v(ctat_gate)) imag(v(ctat_gate)) real(-i(vprobe_ctat)) imag(-i(vprobe_ctat))
.endc

.end
