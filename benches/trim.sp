picket-therm trim bench
* ---------------------------------------------------------------------------
* trim.sp   mu from -20 to 85 C for the one-point trim
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
* 1 us to settle, then 18 reference periods at ss_cold (3.4 MHz)
foreach temperature -20 -5 10 25 27 40 55 70 85
  option temp=$temperature
  tran 2n 6.5u
  wrdata mu_{$temperature}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
