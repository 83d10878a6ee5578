Kowlane settling run, detector, pump and filter around the phase integrator
<<header>>
<<netlist>>
<<top>>
<<integrator>>
vsupply vdd 0 <<vdd>>
vground vss 0 0

* reference through a driver impedance, real edges
vrefsrc refsrc 0 pulse(0 <<vdd>> <<ref_delay:.6e>> <<edge>> <<edge>> <<high>> <<period>>)
rref refsrc ref 200

* static controls through 1 kohm
venable enable_src 0 <<vdd>>
renable enable_src en 1k
vcal cal_src 0 0
rcal cal_src cal 1k
vcpen cpen_src 0 <<vdd>>
rcpen cpen_src cp_en 1k
vband0 band0_src 0 <<band0>>
rband0 band0_src band0 1k
vband1 band1_src 0 <<band1>>
rband1 band1_src band1 1k
vband2 band2_src 0 <<band2>>
rband2 band2_src band2 1k

xdut vdd vss ref en cal cp_en band0 band1 band2 fb phase_ok vctrl vmid kowlane_settling
.ic v(vctrl)=<<vctrl:.6f>> v(xdut.xpfd.upq)=<<vdd>> v(xdut.xpfd.dnq)=<<vdd>><<lag_start>>

* no 500 MHz node is left, so the step may grow between detector events
.option <<options>>
.tran 1n <<stop:.6e>> 0 <<max_step:.3e>>
.save time v(ref) v(fb) v(vctrl) v(xdut.xlpf.zero) v(xdut.up) v(xdut.dn)
.end
