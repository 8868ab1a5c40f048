picket-therm pulling run
* ---------------------------------------------------------------------------
* pulling.sp   both rings 0.2 % apart over three slips
* ---------------------------------------------------------------------------
* At 25.7 C on the typical corner, which make pulling sets, the extracted
* temperature ring runs 0.2 % faster than the reference ring, one slip in
* about 500 periods. A pair held in lock through coupling would read a ratio
* of exactly 1 instead.

.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
tran 2n 400u
wrdata pulling.txt v(xsensor.ring_t) v(xsensor.ring_r)
.endc

.end
