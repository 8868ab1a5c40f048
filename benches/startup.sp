picket-therm startup bench
* ---------------------------------------------------------------------------
* startup.sp   start-up from a supply ramp, then from enable
* ---------------------------------------------------------------------------
* The supply ramps from 0 over 100 us with en following it. en then falls at
* 125 us and rises again at 127 us with the supply up. The post-processing
* measures the first case from 100 us and the second from 127 us. The ramp
* case settles within 17 us at every corner and crossing, so it gets 25 us,
* and the enable case gets the 40 us limit and 16 settled periods.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 pwl(0 0 100u {vdd})
venable en_src 0 pwl(0 0 100u {vdd} 125u {vdd} 125.002u 0 127u 0 127.002u {vdd})
renable en_src en 1k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* A 1 % settling figure needs no more than reltol 1e-3. KLU solves the
* extracted core's matrix about a quarter faster than the default solver.
.option method=gear reltol=1e-3 klu

.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
tran 4n 173u
wrdata startup.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
