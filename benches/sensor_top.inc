* ---------------------------------------------------------------------------
* sensor_top.inc   sensor, loads and span counter, without models
* ---------------------------------------------------------------------------
* Included after the kit's models and the cells, from sensor.inc for hand runs
* and from the trim bench's parts.

* Trap with a 2 ns step leaves mu 2.4e-6 from a run at 0.5 ns and reltol
* 1e-5 on the extracted core (ss_cold, -20 C). Gear at the same step and cost
* left 2.4e-4.
.option method=trap reltol=1e-3

* KLU gives the same mu within 1e-5 at about 1.4 times the speed (ss_cold,
* -20 C, design note 4.19).
.option klu

* The span counter is the only XSPICE part, and its events need no tighter
* truncation error, so trtol keeps its default of 7 instead of the 1 that
* XSPICE sets, which saves an eighth of the time.
.option xtrtol=7

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* sensor and its counter-side loads
xsensor vdd 0 en fout_t fout_r ptat ptat ctat ctat picket_analog
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* Span counter. From the end of the 1 us skip it counts rising edges of
* fout_r, and its output first rises on edge span_edges, which each deck sets.
* That leaves span_edges - 3 whole reference periods after the skip at any
* rate of the ring, because fout_r is an inverted and delayed copy of the ring
* node. Counting from 2, d_fdiv first raises its output on edge
* div_factor - 1.
vspan_skip  skip 0 pulse(0 {vdd} 1u 1n 1n 1 2)
aspan_in    [skip fout_r] [d_skip d_ref] span_in
aspan_gate  [d_skip d_ref] d_counted span_gate
aspan_count d_counted d_span_end span_count
aspan_out   [d_span_end] [span_end] span_out
.model span_in    adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model span_gate  d_and
.model span_count d_fdiv(div_factor={span_edges+1} high_cycles=1 i_count=2)
.model span_out   dac_bridge(out_low=0 out_high=1)

* Each ring starts from its operating point, which is a balanced state, so its
* output is held low during the operating point and released at time zero.
.ic v(xsensor.ring_t)=0 v(xsensor.ring_r)=0
