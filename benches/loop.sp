picket-therm loop bench
* ---------------------------------------------------------------------------
* loop.sp   Tian probe in both converter loops
* ---------------------------------------------------------------------------

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* sensor with both loops opened at the probes
xsensor vdd 0 en fout_t fout_r ptat_amp ptat_gate ctat_amp ctat_gate picket_analog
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
