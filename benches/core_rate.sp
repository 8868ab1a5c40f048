picket-therm core rate bench
* ---------------------------------------------------------------------------
* core_rate.sp   both ring rates of the drawn core, loops closed
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.include ../cells/picket_core.sp
.include ../cells/bias.sp
.include ../cells/level_buffer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.option method=trap reltol=1e-3 klu

* supply, enable and the bias cell
vsupply vdd 0 {vdd}
renable vdd en 10k
xbias   vdd 0 en ib1 ib2 bias

* core with both loops closed and the kit's pnp units at e1 and e2
xcore vdd 0 en ib1 ib2 e1 e2 ptat ptat ctat ctat ring_t ring_r
+ ictl_t ictl_r ictl_t ictl_r picket_core
xpnp  e1 e2 0 pnp_pair

* level buffers and the counter's input gates
xbuf_t  vdd 0 ring_t fout_t level_buffer
xbuf_r  vdd 0 ring_r fout_r level_buffer
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

* Span counter, as in the untrimmed bench: 8 whole reference periods after
* the 1 us skip, which held the rate within 1.1e-3 of 16 (ss_cold), far
* inside the budget's ends. The counter is the only XSPICE part, so trtol
* keeps its default.
.option xtrtol=7
vspan_skip  skip 0 pulse(0 {vdd} 1u 1n 1n 1 2)
aspan_in    [skip fout_r] [d_skip d_ref] span_in
aspan_gate  [d_skip d_ref] d_counted span_gate
aspan_count d_counted d_span_end span_count
aspan_out   [d_span_end] [span_end] span_out
.model span_in    adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model span_gate  d_and
.model span_count d_fdiv(div_factor=12 high_cycles=1 i_count=2)
.model span_out   dac_bridge(out_low=0 out_high=1)

.ic v(ring_t)=0 v(ring_r)=0
.save v(ring_t) v(ring_r) v(span_end)

.control
set num_threads=1
stop when v(span_end) > 0.5
tran 2n 12u
wrdata rate.txt v(ring_t) v(ring_r)
.endc

.end
