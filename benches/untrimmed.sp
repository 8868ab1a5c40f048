picket-therm untrimmed bench
* ---------------------------------------------------------------------------
* untrimmed.sp   mu at -20, 27 and 85 C before trim
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
foreach temperature -20 27 85
  option temp=$temperature
  tran 2n 6.5u
  wrdata mu_{$temperature}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
