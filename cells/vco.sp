* ---------------------------------------------------------------------------
* vco.sp   current-starved five-stage ring oscillator
* ---------------------------------------------------------------------------
* Each stage integrates a constant pull-up current of about 0.8 I on its node
* and steers a pull-down current of about 2 I onto the node or into a dump,
* where I is the current drawn out of ictl. The node swings between a low
* level set by the steering dump and a high level set by a pmos clamp. Both levels move with ln(I) by the same Vgs, because the dump
* gate gn comes from a replica stack of the clamp and dump devices at the
* stage current, so the swing stays at gh whatever the current.

* ---------------------------------------------------------------------------
* steered stage
* ---------------------------------------------------------------------------
.subckt vco_stage vdd vss in out ictl ngate gn gh
xpu  pu  ictl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ pull-up source, sets about 0.8 I; long, since its offset does not average out of K
xps  out ictl pu   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ self-cascode at 4.6 times the W/L above, so only a small drain sits on the ring node
xn1a out in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ three dump units: three times the dump's W/L, so the fall ends inside a half period at ss_cold
xn1b out in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1c out in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2a vdd gn   ta   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ dump, sets the low level gn - Vgs
xn2b ta  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ two in series, two in parallel: W/L of one xn1 unit, four times the area
xn2c vdd gn   tb   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2d tb  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnc  tn  gn   z    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dense cascode, keeps the starver drain off tn
xns1 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ pull-down about 2 I in two bias units
xns2 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcl  vss gh   out  out sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ high clamp, body on its source like its replica; W/L 4 keeps 0.2 V for the pull-up at ss_cold
xc   out vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ linear part of the node capacitance; the drawn wiring nearly doubles the node's total
.ends vco_stage

* ---------------------------------------------------------------------------
* steered enable NAND stage
* ---------------------------------------------------------------------------
.subckt vco_nand vdd vss in out ictl ngate gn gh en
xpu  pu  ictl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ as in vco_stage
xps  out ictl pu   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnen out en   mid  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ enable, millivolts of drop at the pull-down current
xn1a mid in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1b mid in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1c mid in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2a vdd gn   ta   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2b ta  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2c vdd gn   tb   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2d tb  gn   tn   vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnc  tn  gn   z    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xns2 z   ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcl  vss gh   out  out sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* ictl start-up
* From power-up ictl starts at vdd, and I alone takes about 30 us to slew the
* bias gates down by one Vsg. The injector pulls ictl down until the starver
* copy outruns the weak pull-up, which then holds its gate near vss.
xss   sense ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ starver unit, so it copies I
xsk1  sense enb   sk1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ 0.08 to 0.28 uA over the corners, under a third of the coldest I
xsk2  sk1   enb   sk2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk3  sk2   enb   sk3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk4  sk3   enb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xoff_s sense enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinj  ictl  sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 10 to 17 uA when on; long, so a few pA leak onto ictl once off

* ictl diode
xd1  ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=20 ad=39.15 as=39.15 pd=270.58 ps=270.58   $ one bias unit, so the copies take 1.8 times what a W/L 12 diode gave them and the drawn reference runs near 3.7 MHz at tt

* nmos starver bias
* Bias units are identical devices, never the same W/L at another length:
* the threshold shift between lengths changes a weak-inversion ratio by tens
* of percent. The pull-up source in the stages shares the diode's bin, and
* its ratio is set for the least K mismatch, see section 2 of the notes.
xpc1 ngate ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=20 ad=39.15 as=39.15 pd=270.58 ps=270.58   $ I each; long for matching
xpc2 ngate ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=20 ad=39.15 as=39.15 pd=270.58 ps=270.58
xnd1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ same unit as the pull-downs
xnd2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* dump gate replica
* gn = Vsg(clamp) + Vgs(dump) at the stage current. The pmos diode sits on
* vss with its body on its source, like the clamp on the ring node. Both
* copies are series-parallel arrays of the stage devices, because their
* offsets enter every stage alike and do not average.
xpr  gn   ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=20 ad=39.15 as=39.15 pd=270.58 ps=270.58   $ same unit as the starver bias
xrna1 gn   gn   ra1  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ 4 x 4 array of the dump device, same W/L, a quarter of the offset of 2 x 2
xrna2 ra1  gn   ra2  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrna3 ra2  gn   ra3  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrna4 ra3  gn   m    vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnb1 gn   gn   rb1  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnb2 rb1  gn   rb2  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnb3 rb2  gn   rb3  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnb4 rb3  gn   m    vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnc1 gn   gn   rc1  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnc2 rc1  gn   rc2  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnc3 rc2  gn   rc3  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnc4 rc3  gn   m    vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnd1 gn   gn   rd1  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnd2 rd1  gn   rd2  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnd3 rd2  gn   rd3  vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrnd4 rd3  gn   m    vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.42 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrpa rc   vss  m   m   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 x 2 array of the clamp device
xrpb vss  vss  rc  m   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpc rd   vss  m   m   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd vss  vss  rd  m   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg  gn   vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ holds gn against the dump gate kicks

* swing reference
* Two equal pmos diodes, each with its body on its source, split vdd in half,
* so gh = vdd/2 sets the swing. Each diode is two long devices in series,
* repeated twice in parallel to halve the offset of gh.
xsw  sa   en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb1 sa   sa   sd  sd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 0.2 uA at vdd/2 a branch; narrower at this length fails the ss and ff model checks
xhb2 sd   sa   gh  gh  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb3 sa   sa   se  se  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb4 se   sa   gh  gh  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht1 gh   gh   su  su  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht2 su   gh   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht3 gh   gh   sv  sv  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xht4 sv   gh   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch  gh   vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ holds gh against the clamp gate kicks

* ring
x1 vdd vss out n1  ictl ngate gn gh en vco_nand
x2 vdd vss n1  n2  ictl ngate gn gh    vco_stage
x3 vdd vss n2  n3  ictl ngate gn gh    vco_stage
x4 vdd vss n3  n4  ictl ngate gn gh    vco_stage
x5 vdd vss n4  out ictl ngate gn gh    vco_stage

.ends vco
