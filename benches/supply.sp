picket-therm supply bench
* ---------------------------------------------------------------------------
* supply.sp   mu at both ends of the supply range
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(fout_t) v(fout_r)

.control
set num_threads=1
foreach volts 1.62 1.98
  alter vsupply dc=$volts
  tran 0.5n 12u
  wrdata mu_$volts.txt v(fout_t) v(fout_r)
end
.endc

.end
