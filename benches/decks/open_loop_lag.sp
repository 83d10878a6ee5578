* one run of the open loop through the step of vctrl
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata lag.txt v(ph0)
quit
.endc
