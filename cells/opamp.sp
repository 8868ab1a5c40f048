* ---------------------------------------------------------------------------
* opamp.sp   two-stage Miller op-amp, low-threshold PMOS input
* ---------------------------------------------------------------------------

.subckt opamp vdd vss en ib inp inn out

* enable
xinvp  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn  enb   en    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffb  ib    en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts every PMOS source
xoffo  n1    enb   vss   vss   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the second stage
xofft  tail  enb   vss   vss   sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diode, 2 uA from the bias cell
xmb    ib    ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, short Vsd at the tail

* tail, 2 x 2 uA
xmt1   tail  ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vsd near 0.2 V at ss_cold
xmt2   tail  ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, well tied to the tail
xmi1   n1    inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 for 1 mV sigma, short L for a low Vsg
xmi2   n2    inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 for 1 mV sigma, short L for a low Vsg

* mirror load
xml1   n1    n2    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for offset, wide so the input pair stays saturated at ff_hot
xml2   n2    n2    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 4 x 2 uA, same density as the load
xmo1   out   n1    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo2   out   n1    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3   out   n1    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo4   out   n1    vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1   out   ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2   out   ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3   out   ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4   out   ib    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
xrz    n1    nz    vss   sky130_fd_pr__res_high_po   w=1 l=40 $ zero moved past the output pole
xcc    nz    out   sky130_fd_pr__cap_mim_m3_1   w=70 l=70 $ 10 pF, 0.3 MHz crossover
.ends opamp
