* ---------------------------------------------------------------------------
* ptat_core.sp   PTAT current source and cascoded copies
* ---------------------------------------------------------------------------

.subckt ptat_core vdd vss en gate x e1 e2 ip_t ip_r

* enable
xinvp   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffg   gate  en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line to the off rail
xoffs   sense enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd   nd    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc   ncas  enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofft   mt    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffr   mr    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb   nb    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs1  s1    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs2  s2    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs3  s3    enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched sources
xm1     s1    gate  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, 0.1 uA/um keeps Vsd low
xm2     s2    gate  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3     s3    gate  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4     ncas  gate  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode line current

* drain cascodes
* Without them M3 drains into the diode stack and M1, M2 into VBE, and the
* unequal output conductances pull the copy apart as vdd moves. The M3
* cascode is a diode onto nd whose gate line holds all three drains at one
* voltage, Vgs(N0) + Vsg, at every supply.
xmc1    e1    nd    s1    s1    sky130_fd_pr__pfet_01v8_lvt  w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ isolated well, 0.01 uA/um for M headroom at ss_cold
xmc2    x     nd    s2    s2    sky130_fd_pr__pfet_01v8_lvt  w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xmc3    nd    nd    s3    s3    sky130_fd_pr__pfet_01v8_lvt  w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* R1, 4 units of 13.4 kOhm
xr1_1   x       r1_1    vss sky130_fd_pr__res_high_po w=1 l=40 $ dVBE/R1 = 1 uA at 27 C
xr1_2   r1_1    r1_2    vss sky130_fd_pr__res_high_po w=1 l=40
xr1_3   r1_2    r1_3    vss sky130_fd_pr__res_high_po w=1 l=40
xr1_4   r1_3    e2      vss sky130_fd_pr__res_high_po w=1 l=40

* diode
xn0a    nd    nd    n0m   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series, 320 um2 for 0.3 % match, low Vgs
xn0b    n0m   nd    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode line, diode and cascode replica
xnc0    ncas  ncas  nb    nb    sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ isolated well, no body effect
xnba    nb    nb    nbm   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as N0
xnbb    nbm   nb    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* temperature copy
xnct    ip_t  ncas  mt    mt    sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnta    mt    nd    ntm   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xntb    ntm   nd    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference copy
xncr    ip_r  ncas  mr    mr    sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnra    mr    nd    nrm   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrb    nrm   nd    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The diode copy outruns the weak pull-up once the loop runs, which holds
* the injector gate at vss. Only the pull-up current stays, under 0.3 uA.
xss     sense nd    ns1   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xss2    ns1   nd    vss   vss   sky130_fd_pr__nfet_01v8      w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsk1    sense enb   sk1   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk2    sk1   enb   sk2   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk3    sk2   enb   sk3   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsk4    sk3   enb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinj    gate  sense vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the gate line down until I_P flows
.ends ptat_core
