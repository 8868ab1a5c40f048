stage delay against stage current
* ---------------------------------------------------------------------------
* stage_delay.sp   ring stage delay versus current and capacitance
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vco.sp

.param vdd=1.8 istage=0.333u cx=1

vdd  vdd 0 {vdd}
ven  en  0 {vdd}
ictl ictl 0 {6*istage}
xvco vdd 0 en ictl ring vco

* extra capacitor on every ring node
xx1  xvco.n1 0 sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}
xx2  xvco.n2 0 sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}
xx3  xvco.n3 0 sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}
xx4  xvco.n4 0 sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}
xx5  ring    0 sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx}

* kick one ring node off the metastable operating point
.ic v(xvco.n2)=0

.control
set num_threads=1
option temp=27
save ring
compose cxlist values 1 2 3
compose ilist values 0.1u 0.2u 0.333u 0.5u
shell mkdir -p build/tables
echo "cx_um,cx_f,istage_a,swing_v,period_s,tpd_s" > build/tables/stage_delay.csv
let jc = 0
while jc < length(cxlist)
  let ji = 0
  while ji < length(ilist)
    let cxv = cxlist[jc]
    let cxf = 2e-15*(cxv+0.15)^2
    let iv = ilist[ji]
    alterparam cx = $&cxv
    alterparam istage = $&iv
    reset

    * settle 5 us, then eight periods
    let tper = 1.2e-13*(1+cxv)^2/iv
    let tstop = 5e-6 + 9*tper
    let tstep = tper/200
    tran $&tstep $&tstop
    meas tran vhi max v(ring) from=4e-6
    meas tran vlo min v(ring) from=4e-6
    let vmid = (vhi + vlo)/2
    meas tran ta when v(ring)=vmid rise=1 td=5e-6
    meas tran tb when v(ring)=vmid rise=9 td=5e-6
    let period = (tb - ta)/8
    let swing = vhi - vlo
    let td = period/10
    echo "$&cxv,$&cxf,$&iv,$&swing,$&period,$&td" >> build/tables/stage_delay.csv
    let ji = ji + 1
  end
  let jc = jc + 1
end
.endc
.end
