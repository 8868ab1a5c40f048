picket-therm untrimmed bench
* ---------------------------------------------------------------------------
* untrimmed.sp   mu at -20, 27 and 85 C before trim
* ---------------------------------------------------------------------------

.include sensor.inc
.save v(fout_t) v(fout_r)

.control
set num_threads=1
foreach temperature -20 27 85
  option temp=$temperature
  tran 0.5n 12u
  wrdata mu_$temperature.txt v(fout_t) v(fout_r)
end
.endc

.end
