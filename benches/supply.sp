picket-therm supply bench
* ---------------------------------------------------------------------------
* supply.sp   mu at both ends of the supply range
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)

.control
set num_threads=1
foreach volts 1.62 1.98
  alter vsupply dc=$volts
  tran 1n 12u
  wrdata mu_{$volts}.txt v(xsensor.xvco_t.n2) v(xsensor.xvco_r.n2)
end
.endc

.end
