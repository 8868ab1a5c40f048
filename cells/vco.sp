* ---------------------------------------------------------------------------
* vco.sp   current-starved five-stage ring oscillator
* ---------------------------------------------------------------------------
* Each stage integrates a constant pull-up current I/6 on its node and steers
* a pull-down current I/3 onto the node or into a dump. The node swings
* between a low level set by the steering dump and a high level set by a
* pmos clamp. Both levels move with ln(I) by the same Vgs, because the dump
* gate gn comes from a replica stack of the clamp and dump devices at the
* stage current, so the swing stays at gh whatever the current.

* ---------------------------------------------------------------------------
* steered stage
* ---------------------------------------------------------------------------
.subckt vco_stage vdd vss in out ictl ngate gn gh
xps  out ictl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ pull-up about I/6, never switched; half the bias unit, for half the drain area on the ring node
xn1  out in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ same as the dump, so tn follows the input by the fall swing
xn2a vdd gn   ta   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ dump, sets the low level gn - Vgs
xn2b ta  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ two in series, two in parallel: W/L of xn1, four times the area
xn2c vdd gn   tb   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2d tb  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnc  tn  gn   z    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dense cascode, keeps the starver drain off tn
xns1 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ pull-down I/3 in two bias units
xns2 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcl  vss gh   out  out sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ high clamp, body on its source like its replica
xc   out vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ about half the node capacitance, 4 MHz at 2 uA
.ends vco_stage

* ---------------------------------------------------------------------------
* steered enable NAND stage
* ---------------------------------------------------------------------------
.subckt vco_nand vdd vss in out ictl ngate gn gh en
xps  out ictl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as in vco_stage
xnen out en   mid  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ enable, millivolts of drop at I/3
xn1  mid in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2a vdd gn   ta   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2b ta  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2c vdd gn   tb   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2d tb  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnc  tn  gn   z    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xns2 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcl  vss gh   out  out sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc   out vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends vco_nand

.subckt vco vdd vss en ictl out

* enable
* While disabled the ring is held at n1 high, n2 low, n3 high, n4 low and
* out high, the state the NAND forces. After en rises the pull-down bias has
* about 20 pF of starver gates to charge, so the nodes park high for several
* microseconds before the ring starts.
xeni_p enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeni_n enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p ictl en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_g gn   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_h gh   en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1 n1   en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 n2   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3 n3   en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold4 n4   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold5 out  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ictl diode
xd1 ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ W/L 12 keeps Vsg under 0.7 V at ss cold, six pull-up units
xd2 ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58

* nmos starver bias
* Bias units are identical devices, never the same W/L at another length:
* the threshold shift between lengths changes a weak-inversion ratio by tens
* of percent. The pull-up in the stages is the exception, see there.
xpc1 ngate ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ two sixths of ictl
xpc2 ngate ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnd1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ same unit as the pull-downs
xnd2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* dump gate replica
* gn = Vsg(clamp) + Vgs(dump) at the stage current. The pmos diode sits on
* vss with its body on its source, like the clamp on the ring node. Each
* copy is two in series, two in parallel of the stage device, with a common
* body, so the offset it adds to every stage is halved.
xpr  gn   ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ one sixth of ictl, the stage current
xrna gn   gn   ra  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ copy of the dump
xrnb ra   gn   m   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnc gn   gn   rb  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnd rb   gn   m   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrpa rc   vss  m   m   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W/L of the clamp, four times its area for a quarter of its offset
xrpb vss  vss  rc  m   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpc rd   vss  m   m   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd vss  vss  rd  m   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg  gn   vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ holds gn against the dump gate kicks

* swing reference
* Two equal pmos diodes, each with its body on its source, split vdd in half,
* so gh = vdd/2 sets the swing. Each diode is two long devices in series.
xsw  sa   en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb1 sa   sa   sd  sd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 0.2 uA at vdd/2 a diode; narrower at this length fails the ss and ff model checks
xhb2 sd   sa   gh  gh  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht1 gh   gh   su  su  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht2 su   gh   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch  gh   vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ holds gh against the clamp gate kicks

* ring
x1 vdd vss out n1  ictl ngate gn gh en vco_nand
x2 vdd vss n1  n2  ictl ngate gn gh    vco_stage
x3 vdd vss n2  n3  ictl ngate gn gh    vco_stage
x4 vdd vss n3  n4  ictl ngate gn gh    vco_stage
x5 vdd vss n4  out ictl ngate gn gh    vco_stage

.ends vco
