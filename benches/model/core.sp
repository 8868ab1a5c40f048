picket-therm model bench, whole core
* ---------------------------------------------------------------------------
* core.sp   front-end currents and ring rates of the whole core
* ---------------------------------------------------------------------------
* A template for picket/model.py, which fills in the fields between @ signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.option method=trap reltol=1e-3 klu

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* bias, pnp pair and core, loops closed
xbias  vdd 0 en ib1 ib2                    bias
xpnp   e1 e2 0                             pnp_pair
cw_e1  e1 0 20f
xcore  vdd 0 en ib1 ib2 e1 e2 ptat ptat ctat ctat ring_t ring_r
+      sink_t sink_r ictl_t ictl_r         picket_core

* meters between the front end's sinks and the ring inputs
vmeter_t ictl_t sink_t 0
vmeter_r ictl_r sink_r 0

* buffers and their loads
xbuf_t  vdd 0 ring_t fout_t                level_buffer
xbuf_r  vdd 0 ring_r fout_r                level_buffer
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

.ic v(ring_t)=0 v(ring_r)=0

.control
set num_threads=1
option temp=@TEMPERATURE@
save ring_t ring_r vmeter_t#branch vmeter_r#branch
@SPAN@
wrdata @RECORD@ ring_t ring_r
meas tran i_t avg vmeter_t#branch from=@START@
meas tran i_r avg vmeter_r#branch from=@START@
echo "currents = $&i_t $&i_r"
.endc

.end
