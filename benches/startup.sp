picket-therm startup bench
* ---------------------------------------------------------------------------
* startup.sp   start-up of the running sensor from enable
* ---------------------------------------------------------------------------
* The sensor starts enabled from its operating point. en falls at 1 us and
* rises again at 3 us, and the record runs 82 us past that, twice the 40 us
* limit and a margin, because the post fails a record shorter than twice the
* settling time it finds.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 {vdd}
venable en_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})
renable en_src en 1k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* Each ring's operating point is a balanced state, so its output is held low
* there and released at time zero.
.ic v(xsensor.ring_t)=0 v(xsensor.ring_r)=0

* A 1 % settling figure needs no more than reltol 1e-3. The step stays at
* 4 ns, because coarser steps spread the per-period rates by 1 to 2 % (Gear
* at 10 ns read 64.7 us for 23.5 us at tt and 85 C, and trap at 10 ns left
* the last periods moving at ff_hot and 85 C). KLU solves the extracted
* core's matrix about a quarter faster than the default solver.
.option method=gear reltol=1e-3 klu

.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
tran 4n 85u
wrdata startup.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
