picket-therm startup bench
* ---------------------------------------------------------------------------
* startup.sp   start-up from a supply ramp, then from enable
* ---------------------------------------------------------------------------
* The supply ramps from 0 over 100 us with en following it. en then falls at
* 150 us and rises again at 155 us with the supply up. The post-processing
* measures the first case from 100 us and the second from 155 us.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 pwl(0 0 100u {vdd})
venable en_src 0 pwl(0 0 100u {vdd} 150u {vdd} 150.002u 0 155u 0 155.002u {vdd})
renable en_src en 1k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

.save v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)

.control
set num_threads=1
tran 3n 200u
wrdata startup.txt v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)
.endc

.end
