picket-therm model bench, rings on bench currents
* ---------------------------------------------------------------------------
* rings.sp   rates of both drawn rings at one pair of currents
* ---------------------------------------------------------------------------
* A template for picket/model.py, which fills in the fields between @ signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.option method=trap reltol=1e-3 klu

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* The front end is held off (no bias current, both gate lines at their off
* rail) and its sinks sit at a fixed voltage, so that only the bench's
* sources draw on the ring inputs.
xpnp   e1 e2 0                             pnp_pair
vgate  ptat_gate vdd 0
vctat  ctat_gate 0 0
vsink  sink 0 1.2
xcore  vdd 0 en ib1 ib2 e1 e2 ptat_amp ptat_gate ctat_amp ctat_gate ring_t ring_r
+      sink sink ictl_t ictl_r             picket_core

* ring currents
iring_t ictl_t 0 @I_T@
iring_r ictl_r 0 @I_R@

* buffers and their loads
xbuf_t  vdd 0 ring_t fout_t                level_buffer
xbuf_r  vdd 0 ring_r fout_r                level_buffer
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

.ic v(ring_t)=0 v(ring_r)=0

.control
set num_threads=1
option temp=@TEMPERATURE@
save ring_t ring_r
@SPAN@
wrdata @RECORD@ ring_t ring_r
.endc

.end
