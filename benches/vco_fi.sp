vco frequency against control current
* ---------------------------------------------------------------------------
* vco_fi.sp   VCO f(I) line fit at three temperatures
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/vco.sp
.include ../cells/level_buffer.sp

.param vdd=1.8

vdd   vdd 0 {vdd}
ven   en  0 {vdd}
ictl  ictl 0 1u
xvco  vdd 0 en ictl ring vco
xbuf  vdd 0 ring fout level_buffer
xload fout 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* kick one ring node off the metastable operating point
.ic v(xvco.n2)=0

.control
set num_threads=1
save ring

* ring current at 27 C and the fit range around it
let iring = 1u
compose ilist values 0.5u 0.75u 1u 1.25u 1.5u
compose tlist values -20 27 85
let ni = length(ilist)
let freq = vector(ni)
let jt = 0
while jt < length(tlist)
  let tc = tlist[jt]
  option temp = $&tc
  let ji = 0
  while ji < ni
    let iv = ilist[ji]
    alter ictl dc = $&iv

    * Spans are set by the slowest corner, taken as 3 MHz at 1 uA: settle
    * 5 us, then 12 such periods at 200 steps a period.
    let tper = 1/(3e6*iv/1u)
    let tstop = 5e-6 + 12*tper
    let tstep = tper/200
    tran $&tstep $&tstop

    * ring node crossings at mid swing, slow edges interpolate well
    meas tran vhi max v(ring) from=4e-6
    meas tran vlo min v(ring) from=4e-6
    let vmid = (vhi + vlo)/2
    meas tran ta when v(ring)=vmid rise=1 td=5e-6
    meas tran tb when v(ring)=vmid rise=9 td=5e-6
    let freq[ji] = 8/(tb - ta)
    let ji = ji + 1
  end

  * least-squares line f = f0 + k*i, f0 as a magnitude
  let mi = mean(ilist)
  let mf = mean(freq)
  let k = mean((ilist - mi)*(freq - mf))/mean((ilist - mi)^2)
  let f0 = mf - k*mi
  let fref = f0 + k*iring
  let ratio = abs(f0/fref)
  if tc < 0
    echo "f0_ratio_m20 = $&ratio"
  else
    echo "f0_ratio_$&tc = $&ratio"
  end
  if tc = 27
    echo "k_27 = $&k"
    echo "fref_27 = $&fref"
  end
  print freq
  let jt = jt + 1
end
.endc
.end
