picket-therm startup bench
* ---------------------------------------------------------------------------
* startup.sp   start-up from enable and from a supply ramp
* ---------------------------------------------------------------------------
* Two sensors run side by side. The first has its supply up and sees en rise
* at 1 us. The second has en tied to its supply, which ramps from 0 over
* 100 us. Both times are the origins that the post-processing measures from.

.include cells.inc
.param vdd=1.8

* enable case
vsupply_e vdd_e 0 {vdd}
venable en_src 0 pulse(0 {vdd} 1u 2n 2n 1 2)
renable en_src en_e 1k
xsensor_e vdd_e 0 en_e fout_t_e fout_r_e ptat_e ptat_e ctat_e ctat_e picket_analog
xload_te fout_t_e 0 0 vdd_e vdd_e sense_te sky130_fd_sc_hd__buf_2
xload_re fout_r_e 0 0 vdd_e vdd_e sense_re sky130_fd_sc_hd__buf_2

* supply ramp case
vsupply_r vdd_r 0 pwl(0 0 100u {vdd})
renable_r vdd_r en_r 10k
xsensor_r vdd_r 0 en_r fout_t_r fout_r_r ptat_r ptat_r ctat_r ctat_r picket_analog
xload_tr fout_t_r 0 0 vdd_r vdd_r sense_tr sky130_fd_sc_hd__buf_2
xload_rr fout_r_r 0 0 vdd_r vdd_r sense_rr sky130_fd_sc_hd__buf_2

.save v(fout_t_e) v(fout_r_e) v(fout_t_r) v(fout_r_r)

.control
set num_threads=1
tran 1n 170u
wrdata startup_enable.txt v(fout_t_e) v(fout_r_e)
wrdata startup_ramp.txt v(fout_t_r) v(fout_r_r)
.endc

.end
