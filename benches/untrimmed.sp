picket-therm untrimmed bench
* ---------------------------------------------------------------------------
* untrimmed.sp   mu at -20, 27 and 85 C before trim
* ---------------------------------------------------------------------------

* Eight reference periods hold mu within 1.1e-4 of sixteen (about 0.07 C) on
* the extracted core at tt, ss_cold and ff_hot, a small part of these rows'
* limits, at little more than half the run time. A 3 ns step leaves mu 9.5e-5
* above a run at 0.5 ns and reltol 1e-5 at ss_cold and -20 C (7e-6 at tt and
* 27 C), for 0.6 of the time of a 2 ns step.
.param span_edges=11
.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r) v(span_end)

.control
set num_threads=1

* Each run stops on the span counter. The 12 us stop time only ends the run
* of a ring too slow to give its periods, whose record then fails.
stop when v(span_end) > 0.5
foreach temperature -20 27 85
  option temp=$temperature
  tran 3n 12u
  wrdata mu_{$temperature}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
