* ---------------------------------------------------------------------------
* ictl_split.sp   second ictl diode for the reference VCO
* ---------------------------------------------------------------------------

.subckt ictl_split vdd vss en ictl

* enable
xoff ictl en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode
xd1  ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=20 ad=39.15 as=39.15 pd=270.58 ps=270.58   $ the vco ictl diode exactly, so it takes half of I_R

.ends ictl_split
