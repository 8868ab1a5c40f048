* ---------------------------------------------------------------------------
* vco.sp   current-starved five-stage ring oscillator
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* steered starved inverter
* ---------------------------------------------------------------------------
* The starver current is steered between the output and a dump path, never
* switched off. A starver left to rise into triode dumps its large channel
* charge into the output at the next edge, which swamped the starved delay.
.subckt vco_stage vdd vss in out pgate ngate vb vbp en enb cw=5
xps  tp   pgate vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 400 um^2 for matching, quarter of the diode
xp1  out  in    tp   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ steering pair, weak inversion, 4 um^2 for threshold offset
xp2  vss  vbp   tp   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1  out  in    tn   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  vdd  vb    tn   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns  tn   ngate vss  vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 400 um^2 for matching
xpr  tp   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr  tn   enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc   out  vss   sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}   $ sets 4 MHz at 2 uA with the switch gates
.ends vco_stage

* ---------------------------------------------------------------------------
* steered starved enable NAND
* ---------------------------------------------------------------------------
.subckt vco_nand vdd vss in out pgate ngate vb vbp en enb cw=5
xps  tp   pgate vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 400 um^2 for matching, quarter of the diode
xp1  out  in    tp   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ steering pair, weak inversion, 4 um^2 for threshold offset
xp2  vss  vbp   tp   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpen out  en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1  out  in    mid  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen mid  en    tn   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  vdd  vb    tn   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns  tn   ngate vss  vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 400 um^2 for matching
xpr  tp   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr  tn   enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc   out  vss   sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}   $ sets 4 MHz at 2 uA with the switch gates
.ends vco_nand

.subckt vco vdd vss en ictl out cw=1.5

* enable
xeni_p enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeni_n enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p ictl en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ictl diode
xd1 ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ W/L 16 keeps Vsg under 0.7 V at ss cold, 1600 um^2 in all
xd2 ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nmos starver bias
xpc ngate ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ same unit as a starver
xnd ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ same as an nmos starver

* steering reference
* The pmos dump gates see vdd while disabled, so no path through the
* steering pairs draws current.
xvs  va   enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp  vb   vb   va  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, so the divider draws tens of nA
xvn  vb   vb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvr  vb   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgn vbp  en   vb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgp vbp  enb  vb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp vbp  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
x1 vdd vss out n1  ictl ngate vb vbp en enb vco_nand  cw={cw}
x2 vdd vss n1  n2  ictl ngate vb vbp en enb vco_stage cw={cw}
x3 vdd vss n2  n3  ictl ngate vb vbp en enb vco_stage cw={cw}
x4 vdd vss n3  n4  ictl ngate vb vbp en enb vco_stage cw={cw}
x5 vdd vss n4  out ictl ngate vb vbp en enb vco_stage cw={cw}

.ends vco
