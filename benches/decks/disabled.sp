Kowlane disabled, operating point of the whole chip with lane loads
<<header>>
<<netlist>>
<<top>>
<<lane_load>>
vsupply vdd 0 <<vdd>>
vground vss 0 0

* the logic's disabled state, reference held at one level
vref ref 0 <<ref>>
venable en 0 0
vcal cal 0 0
vcpen cp_en 0 0
vdivrstb div_rstb 0 0
vband0 band0 0 <<band0>>
vband1 band1 0 <<band1>>
vband2 band2 0 <<band2>>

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

.control
set num_threads=1
op
echo @@op_done
print -i(vsupply) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(fb) v(phase_ok) v(vctrl) v(vmid)
<<probes>>
.endc
.end
