Kowlane ring with its converters and lane loads, stepped through bands and drops
<<header>>
<<netlist>>

* vdd steps only in the supply test, and vctrl rides on it
vdd vdd vbase <<vdd>>
vstep vbase 0 <<supply>>
vss vss 0 0
* the ring and stage 0's converter through ammeters
vmr vdd vddr 0
vmp vdd vddp 0
ven enx 0 <<vdd>>
ren enx en 100
.ic v(p0)=<<vdd>> v(n0)=<<kick_low>>

* bias, and vctrl from vsw below vdd through 100 ohm, about what C2 shows at
* the ring's frequency, so a step of the drop settles within a nanosecond
xbias vdd vss en vdd ibias vmid nbias bias
rvc vcs vctrl 100
xcv vctrl vss cap_cmim w=20u l=20u

* ring
xring vddr vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring

* phase outputs, stage 0's converter (phases 0 and 4, the divider tap) on its own supply for its current
xph0 vddp vss en nbias p0 n0 ph0 ph4 divclk phbuf
xlane0 ph0 vddp vss lane_load
xlane4 ph4 vdd vss lane_load
xph1 vdd vss en nbias p1 n1 ph1 ph5 dummy1 phbuf
xlane1 ph1 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xph2 vdd vss en nbias p2 n2 ph2 ph6 dummy2 phbuf
xlane2 ph2 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xph3 vdd vss en nbias p3 n3 ph3 ph7 dummy3 phbuf
xlane3 ph3 vdd vss lane_load
xlane7 ph7 vdd vss lane_load

* divider tap
xwdiv divclk vss cparasitic c=20f

* drop vdd - vctrl and band of each segment
vsw vdd vcs <<drop>>
vb0 band0 0 <<band0>>
vb1 band1 0 <<band1>>
vb2 band2 0 <<band2>>

.control
set num_threads=1
tran <<step:.3g>> <<stop:.6g>> 0 <<step:.3g>>
set wr_singlescale
set wr_vecnames
wrdata tuning.txt v(p0) v(n0) i(vmr) i(vmp) v(xring.vbn) v(vctrl) v(divclk) v(xlane0.tap3)
.endc
.end
