matched vco pair gain ratio
* ---------------------------------------------------------------------------
* vco_mismatch.sp   gain ratio of two matched VCOs
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.include ../cells/level_buffer.sp

.param vdd=1.8

* The reference ring takes twice the current of the temperature ring and
* halves it through its split diode, as in the sensor.
vdd     vdd 0 {vdd}
ven     en  0 {vdd}
ictl_t  ictl_t 0 1u
ictl_r  ictl_r 0 2u
xvco_t  vdd 0 en ictl_t ring_t vco
xvco_r  vdd 0 en ictl_r ring_r vco
xsplit  vdd 0 en ictl_r ictl_split
xbuf_t  vdd 0 ring_t fout_t level_buffer
xbuf_r  vdd 0 ring_r fout_r level_buffer

.ic v(xvco_t.n2)=0 v(xvco_r.n2)=0

.control
set num_threads=1
save ring_t ring_r

* 1 uA a ring, settle 5 us, then 16 periods on the ring nodes
alter ictl_t dc = 1u
alter ictl_r dc = 2u
tran 1.25n 11u
meas tran vhi_t1 max v(ring_t) from=4u
meas tran vlo_t1 min v(ring_t) from=4u
meas tran vhi_r1 max v(ring_r) from=4u
meas tran vlo_r1 min v(ring_r) from=4u
let vm_t = (vhi_t1 + vlo_t1)/2
let vm_r = (vhi_r1 + vlo_r1)/2
meas tran ta_t1 when v(ring_t)=vm_t rise=1 td=5u
meas tran tb_t1 when v(ring_t)=vm_t rise=17 td=5u
meas tran ta_r1 when v(ring_r)=vm_r rise=1 td=5u
meas tran tb_r1 when v(ring_r)=vm_r rise=17 td=5u
let ft1 = 16/(tb_t1 - ta_t1)
let fr1 = 16/(tb_r1 - ta_r1)
set ft1 = $&ft1
set fr1 = $&fr1

* 1.5 uA a ring
alter ictl_t dc = 1.5u
alter ictl_r dc = 3u
tran 1n 9u
meas tran vhi_t2 max v(ring_t) from=4u
meas tran vlo_t2 min v(ring_t) from=4u
meas tran vhi_r2 max v(ring_r) from=4u
meas tran vlo_r2 min v(ring_r) from=4u
let vm_t = (vhi_t2 + vlo_t2)/2
let vm_r = (vhi_r2 + vlo_r2)/2
meas tran ta_t2 when v(ring_t)=vm_t rise=1 td=5u
meas tran tb_t2 when v(ring_t)=vm_t rise=17 td=5u
meas tran ta_r2 when v(ring_r)=vm_r rise=1 td=5u
meas tran tb_r2 when v(ring_r)=vm_r rise=17 td=5u
let ft2 = 16/(tb_t2 - ta_t2)
let fr2 = 16/(tb_r2 - ta_r2)

* gains per ring current, the reference's being half its ictl current
let k_t = (ft2 - $ft1)/0.5e-6
let k_r = (fr2 - $fr1)/0.5e-6
let k_ratio = k_t/k_r
let f_ratio = ft2/fr2
echo "k_ratio = $&k_ratio"
echo "f_ratio = $&f_ratio"
.endc
.end
