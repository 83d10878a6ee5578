Kowlane load of the pump and ring on vctrl, filter left out
<<header>>
<<netlist>>

vsupply vdd 0 <<vdd>>
vground vss 0 0

* enabled, pump idle, in the lock band
venable en 0 <<vdd>>
vcpen cp_en 0 <<vdd>>
vup up 0 0
vupb upb 0 <<vdd>>
vdn dn 0 0
vdnb dnb 0 <<vdd>>
vband0 band0 0 <<band0>>
vband1 band1 0 <<band1>>
vband2 band2 0 <<band2>>

xbias vdd vss en ibias_cp ibias_ring vmid nbias bias
xcp vdd vss up upb dn dnb cp_en band0 band1 band2 ibias_cp vctrl cp
xring vdd vss en ibias_ring vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring
xwvctrl vctrl vss cparasitic c=40f

* ring nodes held at one bias point of the cycle, vbn left free
vhp0 holdp0 0 dc <<p0:.6g>>
rhp0 p0 holdp0 1
vhn0 holdn0 0 dc <<n0:.6g>>
rhn0 n0 holdn0 1
vhp1 holdp1 0 dc <<p1:.6g>>
rhp1 p1 holdp1 1
vhn1 holdn1 0 dc <<n1:.6g>>
rhn1 n1 holdn1 1
vhp2 holdp2 0 dc <<p2:.6g>>
rhp2 p2 holdp2 1
vhn2 holdn2 0 dc <<n2:.6g>>
rhn2 n2 holdn2 1
vhp3 holdp3 0 dc <<p3:.6g>>
rhp3 p3 holdp3 1
vhn3 holdn3 0 dc <<n3:.6g>>
rhn3 n3 holdn3 1

vprobe vctrl 0 dc <<vctrl:.6g>> ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
<<points>>
quit
.endc
.end
