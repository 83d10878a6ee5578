Kowlane closed loop, the whole chip on transistors with lane loads
<<header>>
<<netlist>>
<<top>>
<<lane_load>>
vsupply vdd 0 <<supply>>
vground vss 0 0

* reference through a driver impedance, real edges
vrefsrc refsrc 0 pulse(0 <<vdd>> <<ref_delay>> <<edge>> <<edge>> <<high>> <<period>>)
rref refsrc ref 200

* static controls through 1 kohm
venable enable_src 0 <<enable>>
renable enable_src en 1k
vcal cal_src 0 <<cal>>
rcal cal_src cal 1k
vcpen cpen_src 0 <<cp_en>>
rcpen cpen_src cp_en 1k
vdivrstb div_rstb_src 0 <<release_wave>>
rdivrstb div_rstb_src div_rstb 1k
vband0 band0_src 0 <<band0>>
rband0 band0_src band0 1k
vband1 band1_src 0 <<band1>>
rband1 band1_src band1 1k
vband2 band2_src 0 <<band2>>
rband2 band2_src band2 1k

xdut vdd vss ref en cal cp_en div_rstb band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok vctrl vmid kowlane
xlane0 ph0 vdd vss lane_load
xlane1 ph1 vdd vss lane_load
xlane2 ph2 vdd vss lane_load
xlane3 ph3 vdd vss lane_load
xlane4 ph4 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xlane7 ph7 vdd vss lane_load

* From a preset, this sets vctrl, a kick for the ring and the detector idle,
* since with the reference held off nothing else resets its flops. A run
* from rest leaves it empty and starts from the disabled chip's operating point.
<<initial>>

* 40 ps steps are 50 a cycle; looser settings were tried and moved
* the lock point by tens of picoseconds
.option <<options>>
.tran 10p <<stop>> 0 <<max_step>>
.save time v(ref) v(fb) v(xdut.divclk) i(vsupply) v(vctrl) v(vmid) v(phase_ok) <<saves>>

* empty for the runs through the pipe, loop_batch.sp for runs (b) and (c)
<<control>>
.end
