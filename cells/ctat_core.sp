* ---------------------------------------------------------------------------
* ctat_core.sp   VBE follower and R2 for the CTAT current
* ---------------------------------------------------------------------------

.subckt ctat_core vdd vss en gate fb ic_r

* enable
xinvp   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffg   gate  enb   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line to the off rail

* follower
xm5     ic_r  gate  fb    fb    sky130_fd_pr__nfet_01v8_lvt  w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ isolated well, gate below 1.3 V at ss_cold

* R2
xr2_1   fb      r2_1    vss sky130_fd_pr__res_high_po w=1 l=40 $ alpha*R1 for mu = 0.5 at 27 C
xr2_2   r2_1    r2_2    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_3   r2_2    r2_3    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_4   r2_3    r2_4    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_5   r2_4    r2_5    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_6   r2_5    r2_6    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_7   r2_6    r2_7    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_8   r2_7    r2_8    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_9   r2_8    r2_9    vss sky130_fd_pr__res_high_po w=1 l=40
xr2_10  r2_9    r2_10   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_11  r2_10   r2_11   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_12  r2_11   r2_12   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_13  r2_12   r2_13   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_14  r2_13   r2_14   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_15  r2_14   r2_15   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_16  r2_15   r2_16   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_17  r2_16   r2_17   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_18  r2_17   r2_18   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_19  r2_18   r2_19   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_20  r2_19   r2_20   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_21  r2_20   r2_21   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_22  r2_21   r2_22   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_23  r2_22   r2_23   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_24  r2_23   r2_24   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_25  r2_24   r2_25   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_26  r2_25   r2_26   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_27  r2_26   r2_27   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_28  r2_27   r2_28   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_29  r2_28   r2_29   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_30  r2_29   r2_30   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_31  r2_30   r2_31   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_32  r2_31   r2_32   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_33  r2_32   r2_33   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_34  r2_33   r2_34   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_35  r2_34   r2_35   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_36  r2_35   r2_36   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_37  r2_36   r2_37   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_38  r2_37   r2_38   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_39  r2_38   r2_39   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_40  r2_39   r2_40   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_41  r2_40   r2_41   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_42  r2_41   r2_42   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_43  r2_42   r2_43   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_44  r2_43   r2_44   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_45  r2_44   r2_45   vss sky130_fd_pr__res_high_po w=1 l=40
xr2_46  r2_45   vss     vss sky130_fd_pr__res_high_po w=1 l=40
.ends ctat_core
