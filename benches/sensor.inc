* ---------------------------------------------------------------------------
* sensor.inc   sensor with both loops closed, enabled and loaded
* ---------------------------------------------------------------------------

.include cells.inc
.param vdd=1.8
.include sensor_top.inc
