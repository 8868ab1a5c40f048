* ---------------------------------------------------------------------------
* bias.sp   beta multiplier with start-up and two sinks
* ---------------------------------------------------------------------------

.subckt bias vdd vss en ib1 ib2

* enable
xinvp   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffp   pb    en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs   sense enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn   nb    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror
xp1     nb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2     pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, 1:8
xn1     nb    nb    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_1   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, I = n*VT*ln(8)/Rs
xn2_2   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_3   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_4   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_5   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_6   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_7   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_8   pb    nb    ns    vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Rs
xrs_1   ns      rs_1    vss sky130_fd_pr__res_high_po w=1 l=40 $ 40 kOhm, about 2.4 uA at 27 C
xrs_2   rs_1    rs_2    vss sky130_fd_pr__res_high_po w=1 l=40
xrs_3   rs_2    vss     vss sky130_fd_pr__res_high_po w=1 l=40

* sinks
xo1     ib1   nb    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2     ib2   nb    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The sink copy outruns the weak pull-up once the loop runs, which holds
* the injector gate at vss. Only the pull-up current stays, under 0.3 uA.
xss     sense nb    vss   vss   sky130_fd_pr__nfet_01v8      w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk1    sense enb   sk1   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk2    sk1   enb   sk2   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk3    sk2   enb   sk3   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk4    sk3   enb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinj    pb    sense vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates down until current flows
.ends bias
