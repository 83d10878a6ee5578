Kowlane oscillator with the loop open, vctrl held by a source
<<header>>
<<netlist>>
<<lane_load>>
vsupply vdd 0 <<vdd>>
vground vss 0 0
venable en 0 <<vdd>>

* vctrl through 10 ohm, band bits through 1 kohm
vcontrol control 0 <<control_voltage>>
rcontrol control vctrl 10
vband0 band0_src 0 <<band0>>
rband0 band0_src band0 1k
vband1 band1_src 0 <<band1>>
rband1 band1_src band1 1k
vband2 band2_src 0 <<band2>>
rband2 band2_src band2 1k

* bias, with 60 kohm standing for the pump's diode, and the ring
xbias vdd vss en ibias_cp ibias_ring vmid nbias bias
rcpsink vdd ibias_cp 60k
xring vdd vss en ibias_ring vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring

* phase outputs with their lanes, phase k+4 from (nk, pk)
xph0 vdd vss en nbias p0 n0 ph0 ph4 divclk phbuf
xlane0 ph0 vdd vss lane_load
xph1 vdd vss en nbias p1 n1 ph1 ph5 dummy1 phbuf
xlane1 ph1 vdd vss lane_load
xph2 vdd vss en nbias p2 n2 ph2 ph6 dummy2 phbuf
xlane2 ph2 vdd vss lane_load
xph3 vdd vss en nbias p3 n3 ph3 ph7 dummy3 phbuf
xlane3 ph3 vdd vss lane_load
xlane4 ph4 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xlane7 ph7 vdd vss lane_load

* divider tap
xwdivclk divclk vss cparasitic c=10f

.ic v(p0)=<<vdd>> v(n0)=<<kick_low>>
.tran 10p <<stop>> 0 <<step:.3g>>

* the runs, from open_loop_points.sp or open_loop_lag.sp
<<control>>
.end
