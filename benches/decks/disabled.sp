Kowlane disabled, operating point of the whole chip with lane loads
<<header>>
<<netlist>>
<<top>>
<<lane_load>>
vsupply vdd 0 <<vdd>>
vground vss 0 0

* the logic's OFF state, the reference and band bits set per run
vref ref 0 0
venable en 0 0
vcal cal 0 0
vcpen cp_en 0 0
vdivrstb div_rstb 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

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

* Each run's vectors are destroyed after they are printed, so an operating
* point that fails leaves nothing for the next print to read.
.control
set num_threads=1
<<runs>>
.endc
.end
