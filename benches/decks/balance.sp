Kowlane charge balance, detector, pump, filter, bias and divider around a fitted oscillator
<<header>>
.include <<stdcells>>
<<netlist>>
<<top>>
<<oscillator>>
vsupply vdd 0 <<vdd>>
vground vss 0 0

* reference through a driver impedance, real edges
vrefsrc refsrc 0 pulse(0 <<vdd>> <<ref_delay:.6e>> <<edge>> <<edge>> <<high>> <<period>>)
rref refsrc ref 200

* static controls through 1 kohm, the divider held in reset until release
venable enable_src 0 <<vdd>>
renable enable_src en 1k
vcal cal_src 0 0
rcal cal_src cal 1k
vcpen cpen_src 0 <<vdd>>
rcpen cpen_src cp_en 1k
vrstb rstb_src 0 pwl(0 0 <<release:.4e>> 0 <<release_end:.4e>> <<vdd>>)
rrstb rstb_src div_rstb 1k
vband0 band0_src 0 <<band0>>
rband0 band0_src band0 1k
vband1 band1_src 0 <<band1>>
rband1 band1_src band1 1k
vband2 band2_src 0 <<band2>>
rband2 band2_src band2 1k

xdut vdd vss ref en cal cp_en div_rstb band0 band1 band2 fb phase_ok vctrl vmid kowlane_divider
.ic v(vctrl)=<<vctrl:.6f>> v(xdut.xpfd.upq)=<<vdd>> v(xdut.xpfd.dnq)=<<vdd>>

.option <<options>>
.tran 1n <<stop:.6e>> 0 <<max_step:.3e>>
.save time v(ref) v(fb) v(vctrl) v(xdut.xlpf.zero)

.control
run
set wr_singlescale
set wr_vecnames
wrdata <<output>> v(ref) v(fb) v(vctrl) v(xdut.xlpf.zero)
.endc
.end
