picket-therm startup ramp bench
* ---------------------------------------------------------------------------
* startup_ramp.sp   start-up from a supply ramp with en following it
* ---------------------------------------------------------------------------
* The supply ramps from 0 over 20 us with en following it, and the record
* runs 72 us past the ramp, twice the 34.8 us that the ramp case takes at
* ss_cold and -20 C and a margin.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 pwl(0 0 20u {vdd})
venable en_src 0 pwl(0 0 20u {vdd})
renable en_src en 1k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* as in the start-up bench
.option method=gear reltol=1e-3 klu

.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
tran 4n 92u
wrdata startup_ramp.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
