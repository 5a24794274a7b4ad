* adc_burst: eight back-to-back DC conversions in fast mode, supply and reference power
.param vdd = 1.8
.param period = 62.5n
.param mode = 0
.include converter.inc

* power over six whole conversions after the first, from the start of cycle 0
.tran 1n 8.35u 0 2n
.meas tran idd  avg i(vdd)      from=1.28125u to=7.28125u
.meas tran iref avg i(vref_src) from=1.28125u to=7.28125u
.meas tran power_uw param='-idd*vdd*1e6'
.meas tran ref_uw   param='-iref*0.9*1e6'

.control
set num_threads=1
run
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xdut.sample) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(xdut.sample) v(inp) v(inn)
* end here, or batch mode runs the analysis again
quit
.endc
.end
