* a whole loop deck as a batch run of its own, with the edges written out
.control
set num_threads=1
<<run>>
set wr_singlescale
set wr_vecnames
wrdata <<output>> v(ref) v(fb) v(xdut.divclk) i(vsupply)
quit
.endc
