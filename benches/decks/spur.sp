Kowlane detector, pump and filter in lock, ripple on vctrl
<<header>>
<<netlist>>

vsupply vdd 0 <<vdd>>
vground vss 0 0

* reference and feedback from matched drivers, edges aligned
vrefsrc refsrc 0 pulse(0 <<vdd>> <<delay>> <<edge>> <<edge>> <<high>> <<period>>)
rref refsrc ref 200
vfbsrc fbsrc 0 pulse(0 <<vdd>> <<delay>> <<edge>> <<edge>> <<high>> <<period>>)
rfb fbsrc fb 200

* enabled, out of cal, in the lock band
venable en 0 <<vdd>>
vcal cal 0 0
vband0 band0 0 <<band0>>
vband1 band1 0 <<band1>>
vband2 band2 0 <<band2>>

* the ring's bias input stands in as 60 kohm
xbias vdd vss en ibias_cp ibias_ring vmid nbias bias
rring vdd ibias_ring 60k
xpfd vdd vss en ref fb up upb dn dnb phase_ok pfd
xcp vdd vss up upb dn dnb en band0 band1 band2 ibias_cp vctrl cp
xlpf vdd vss en vctrl cal vmid lpf
xwvctrl vctrl vss cparasitic c=40f
.ic v(vctrl)=<<vmid>>
.tran 5p <<stop>> 0 40p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata vctrl.txt v(vctrl)
quit
.endc
.end
