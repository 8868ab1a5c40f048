* ---------------------------------------------------------------------------
* pnp_pair.sp   substrate pnp pair, 1:8 emitter ratio
* ---------------------------------------------------------------------------

* Every unit is its own instance so that each draws its own mismatch.
.subckt pnp_pair e1 e2 vss

* Q1, 10 units
xq1_1   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_5   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_6   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_7   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_8   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_9   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_10  vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 80 units
xq2_1   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9   vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_45  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_46  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_47  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_48  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_49  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_50  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_51  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_52  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_53  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_54  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_55  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_56  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_57  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_58  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_59  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_60  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_61  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_62  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_63  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_64  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_65  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_66  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_67  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_68  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_69  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_70  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_71  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_72  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_73  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_74  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_75  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_76  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_77  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_78  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_79  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_80  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_pair
