* ---------------------------------------------------------------------------
* cells.inc   every cell of the sensor, for hand runs
* ---------------------------------------------------------------------------
* The sign-off tool supplies the kit's models and cells itself and drops
* these lines where it has its own copy.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include ../cells/bias.sp
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/ictl_split.sp
.include ../cells/picket_core.sp
.include ../cells/level_buffer.sp
.include ../cells/picket_analog.sp

* Gear at reltol 1e-3 with a 2 ns step keeps mu within 3.2e-4 of a run at
* 1 ns and reltol 1e-4 on the extracted core (ss_cold, -20 and 85 C), about
* 0.2 C, at half its cost. Steps of 3 and 4 ns raised that to 7.8e-4 and
* 1.35e-3.
.option method=gear reltol=1e-3
