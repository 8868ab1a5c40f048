stage delay against starving current
* ---------------------------------------------------------------------------
* stage_delay.sp   steered stage delay versus current and capacitor
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vco.sp

.param vdd=1.8 istage=1u cw=1.5 tedge=20n thalf=200n

vdd  vdd 0 {vdd}
vin  in  0 pulse(0 {vdd} 10n {tedge} {tedge} {thalf} {2*thalf+2*tedge})

* bias as in the cell, with the stage current forced
ip   pgate 0 {istage}
xdp  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
in   vdd ngate {istage}
xdn  ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvs  va   0    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp  vb   vb   va  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn  vb   vb   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shaping stage, measured stage, load stage
xa vdd 0 in a pgate ngate vb vb vdd 0 vco_stage cw={cw}
xb vdd 0 a  b pgate ngate vb vb vdd 0 vco_stage cw={cw}
xc vdd 0 b  c pgate ngate vb vb vdd 0 vco_stage cw={cw}

.control
set num_threads=1
set temp=27
compose cwlist values 1 1.5 2 3
compose ilist values 0.3u 0.5u 0.75u 1u 1.5u 2u 3u 4u
shell mkdir -p build/tables
echo "cw_um,cmim_f,istage_a,tpd_rise_s,tpd_fall_s,tpd_s" > build/tables/stage_delay.csv
let jc = 0
while jc < length(cwlist)
  let ji = 0
  while ji < length(ilist)
    let cwv = cwlist[jc]
    let cmim = 2e-15*(cwv+0.15)^2
    let iv = ilist[ji]

    * half period about forty stage delays
    let th = 1.2e-14*(1+cwv)^2/iv*40
    let te = th/20
    alterparam cw = $&cwv
    alterparam istage = $&iv
    alterparam thalf = $&th
    alterparam tedge = $&te
    reset
    let tstop = 3*(2*th+2*te)
    let tstep = te/40
    tran $&tstep $&tstop

    let vmid = v(vb)[length(v(vb))-1]
    meas tran ta_r when v(a)=vmid rise=2
    meas tran tb_f when v(b)=vmid fall=1 td=$&ta_r
    meas tran ta_f when v(a)=vmid fall=2
    meas tran tb_r when v(b)=vmid rise=1 td=$&ta_f
    let tf = tb_f - ta_r
    let tr = tb_r - ta_f
    let td = (tr + tf)/2
    echo "$&cwv,$&cmim,$&iv,$&tr,$&tf,$&td" >> build/tables/stage_delay.csv
    let ji = ji + 1
  end
  let jc = jc + 1
end
.endc
.end
