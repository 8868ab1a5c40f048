picket-therm trim bench
* ---------------------------------------------------------------------------
* trim.sp   mu from -20 to 85 C for the one-point trim
* ---------------------------------------------------------------------------

.param span_edges=19
.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r) v(span_end)

.control
set num_threads=1

* Each run stops on the span counter. The 12 us stop time only ends the run
* of a ring too slow to give its periods, whose record then fails.
stop when v(span_end) > 0.5
foreach temperature -20 -5 10 25 27 40 55 70 85
  option temp=$temperature
  tran 2n 12u
  wrdata mu_{$temperature}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
