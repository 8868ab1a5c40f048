picket-therm untrimmed bench
* ---------------------------------------------------------------------------
* untrimmed.sp   mu at -20, 27 and 85 C before trim
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)

.control
set num_threads=1
foreach temperature -20 27 85
  option temp=$temperature
  tran 1n 12u
  wrdata mu_{$temperature}.txt v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)
end
.endc

.end
