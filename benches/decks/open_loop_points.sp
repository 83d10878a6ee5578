* one run of the open loop for each (band, vdd - vctrl) point
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
<<points>>
quit
.endc
