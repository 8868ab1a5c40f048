picket-therm startup bench
* ---------------------------------------------------------------------------
* startup.sp   start-up from a supply ramp, then from enable
* ---------------------------------------------------------------------------
* The supply ramps from 0 over 100 us with en following it. en then falls at
* 146 us and rises again at 148 us with the supply up. The post-processing
* measures the first case from 100 us and the second from 148 us.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 pwl(0 0 100u {vdd})
venable en_src 0 pwl(0 0 100u {vdd} 146u {vdd} 146.002u 0 148u 0 148.002u {vdd})
renable en_src en 1k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* A 1 % settling figure needs no more than reltol 1e-3.
.option method=gear reltol=1e-3

.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
tran 4n 194u
wrdata startup.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
