Kowlane ring, fastest band at the top of the control window
.include ../circuits/bias.spice
.include ../circuits/phbuf.spice
.include ../circuits/lane_load.spice

* supply and enable
vdd vdd 0 {vdd}
vss vss 0 0
ven enx 0 {vdd}
ren enx en 100

* bias and control, vdd - vctrl = 0.84 V
xbias vdd vss en vdd ibias vmid nbias bias
vdrop vdd vcs 0.84
rvc vcs vctrl 1k
xcv vctrl vss cap_cmim w=20u l=20u

* ring in band 0
* en is high from the operating point on, so the ring's own kick never fires
* and the initial condition starts it instead.
xring vdd vss en ibias vctrl vss vss vss p0 n0 p1 n1 p2 n2 p3 n3 ring
.ic v(p0)={vdd} v(n0)={vdd-0.4}

* phase buffers and lanes
xph0 vdd vss en nbias p0 n0 ph0 ph4 divclk phbuf
xph1 vdd vss en nbias p1 n1 ph1 ph5 dummy1 phbuf
xph2 vdd vss en nbias p2 n2 ph2 ph6 dummy2 phbuf
xph3 vdd vss en nbias p3 n3 ph3 ph7 dummy3 phbuf
xlane0 ph0 vdd vss lane_load
xlane1 ph1 vdd vss lane_load
xlane2 ph2 vdd vss lane_load
xlane3 ph3 vdd vss lane_load
xlane4 ph4 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xlane7 ph7 vdd vss lane_load

* divider tap
xwdiv divclk vss cparasitic c=20f

.control
* 16 ps keeps 50 steps a cycle up to 1.25 GHz
tran 16p 60n 0 16p
let ring = v(p0) - v(n0)
let end = time[length(time) - 1]

* rising edges after the replica bias has settled
meas tran rise_first when ring=0 rise=1 td=30n
meas tran rise_fifth when ring=0 rise=5 td=30n
meas tran rise_last when ring=0 rise=last

* whole periods from the first to the last edge
let early = (rise_fifth - rise_first) / 4
let cycles = floor((rise_last - rise_first) / early + 0.5)
let period = (rise_last - rise_first) / cycles
let drift = abs(early - period) / period
let lag = (end - rise_last) / period

* The figure is left out when the first four periods still drift from the
* mean, or the ring stopped before the end, so the run fails rather than
* reporting a false frequency.
if drift gt 2e-3
  echo "ring still settling: first periods differ from the mean by $&drift"
else
  if lag gt 2
    echo "ring stopped: no edge in the last $&lag periods"
  else
    let cover_high_mhz = 1e-6 / period
    print cycles
    print cover_high_mhz
  end
end
.endc
.end
