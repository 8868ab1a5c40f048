* ---------------------------------------------------------------------------
* cells.inc   every cell of the sensor, for hand runs
* ---------------------------------------------------------------------------
* The sign-off tool supplies the kit's models and cells itself and drops
* these lines where it has its own copy.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include ../cells/bias.sp
.include ../cells/pnp_pair.sp
.include ../cells/opamp.sp
.include ../cells/ptat_core.sp
.include ../cells/ctat_core.sp
.include ../cells/vco.sp
.include ../cells/level_buffer.sp
.include ../cells/picket_analog.sp

* Gear at reltol 1e-4 puts ring periods within 0.01 % of a run at 1e-5,
* where the default trapezoidal rule leaves mu 2e-4 low.
.option method=gear reltol=1e-4
