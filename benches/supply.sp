picket-therm supply bench
* ---------------------------------------------------------------------------
* supply.sp   mu at both ends of the supply range
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(xsensor.ring_t) v(xsensor.ring_r)

.control
set num_threads=1
* 1 us to settle, then 18 reference periods at ss and 1.98 V (2.9 MHz)
foreach volts 1.62 1.98
  alter vsupply dc=$volts
  tran 2n 7.5u
  wrdata mu_{$volts}.txt v(xsensor.ring_t) v(xsensor.ring_r)
end
.endc

.end
