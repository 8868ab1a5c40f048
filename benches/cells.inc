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
