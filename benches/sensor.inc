* ---------------------------------------------------------------------------
* sensor.inc   sensor with both loops closed, enabled and loaded
* ---------------------------------------------------------------------------

.include cells.inc
.param vdd=1.8

* KLU gives the same mu within 1e-5 at about 1.4 times the speed (ss_cold,
* -20 C, design note 4.19).
.option klu

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* Each ring starts from its operating point, which is a balanced state, so its
* output is held low during the operating point and released at time zero.
.ic v(xsensor.ring_t)=0 v(xsensor.ring_r)=0
