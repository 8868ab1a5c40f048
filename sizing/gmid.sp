gm/ID tables of the 1.8 V devices
* ---------------------------------------------------------------------------
* gmid.sp   gm/ID tables for the front-end devices
* ---------------------------------------------------------------------------
* Run from the repository root: ngspice -b sizing/gmid.sp
* Every device is 10 um wide, source and body at ground, |Vds| = 0.6 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param len=1

vgn  gn  0 0
vdn  dn  0 0.6
vdnl dnl 0 0.6
vdp  gn  dp 0.6
vdpl gn  dpl 0.6

* the p devices hang from the gate node with their gates at ground
xn   dn  gn  0  0  sky130_fd_pr__nfet_01v8     w=10 l={len} nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl  dnl gn  0  0  sky130_fd_pr__nfet_01v8_lvt w=10 l={len} nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp   dp  0   gn gn sky130_fd_pr__pfet_01v8     w=10 l={len} nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpl  dpl 0   gn gn sky130_fd_pr__pfet_01v8_lvt w=10 l={len} nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
shell mkdir -p build/tables
set devices = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt )
set lengths = ( 0.5 1 2 4 8 20 )
set width = 10

* file headers
foreach dev $devices
  echo l_um','vgs','id','gm_id','id_w','gm_gds > build/tables/gmid_{$dev}.csv
end

foreach len $lengths
  alterparam len = $len
  reset
  save @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds]
  save @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gds]
  save @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds]
  save @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gds]
  save gn i(vdn) i(vdnl) i(vdp) i(vdpl)
  dc vgn 0.05 1.8 0.01
  let vsweep = v(gn)
  let npoints = length(vsweep)
  let id1 = -i(vdn)
  let id2 = -i(vdnl)
  let id3 = -i(vdp)
  let id4 = -i(vdpl)
  let gm1 = @m.xn.msky130_fd_pr__nfet_01v8[gm]
  let gm2 = @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm3 = @m.xp.msky130_fd_pr__pfet_01v8[gm]
  let gm4 = @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds1 = @m.xn.msky130_fd_pr__nfet_01v8[gds]
  let gds2 = @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gds3 = @m.xp.msky130_fd_pr__pfet_01v8[gds]
  let gds4 = @m.xpl.msky130_fd_pr__pfet_01v8_lvt[gds]

  foreach idx 1 2 3 4
    set dev = $devices[$idx]
    let drain = id$idx
    let gmv = gm$idx
    let gdsv = gds$idx
    let k = 0
    while k < npoints
      let vgs = vsweep[k]
      let idrain = abs(drain[k])
      let gm_id = gmv[k] / idrain
      let id_w = idrain / $width
      let gm_gds = gmv[k] / gdsv[k]
      echo $len','$&vgs','$&idrain','$&gm_id','$&id_w','$&gm_gds >> build/tables/gmid_{$dev}.csv
      let k = k + 1
    end
  end
end
.endc
.end
