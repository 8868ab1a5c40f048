picket-therm start-up bench from power-up
* ---------------------------------------------------------------------------
* startup_enable.sp   start-up from en after power-up
* ---------------------------------------------------------------------------
* The operating point is solved with en low, as after power-up, so every
* ictl node starts at vdd and every bias starts from off. en rises at 3 us,
* and the record runs 90 us past that, twice the 40 us limit and a margin,
* because the post fails a record shorter than twice the settling time it
* finds.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 {vdd}
venable en_src 0 pwl(0 0 3u 0 3.002u {vdd})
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
tran 4n 93u
wrdata startup_enable.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
