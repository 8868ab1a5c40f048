picket-therm supply bench
* ---------------------------------------------------------------------------
* supply.sp   mu at both ends of the supply range
* ---------------------------------------------------------------------------

.param span_edges=19
.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r) v(span_end)

.control
set num_threads=1

* Each run stops on the span counter. The 12 us stop time only ends the run
* of a ring too slow to give its periods, whose record then fails.
stop when v(span_end) > 0.5
foreach volts 1.62 1.98
  alter vsupply dc=$volts
  tran 2n 12u
  wrdata mu_{$volts}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
