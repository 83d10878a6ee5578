Kowlane ring node noise over the cycle, and noise at the tail gate vbn
<<header>>
<<netlist>>

vdd vdd 0 <<vdd>>
vss vss 0 0
* the ring and stage 0's converter through ammeters
vmr vdd vddr 0
vmp vdd vddp 0
ven enx 0 <<vdd>>
ren enx en 100
.ic v(p0)=<<vdd>> v(n0)=<<kick_low>>

* bias, and vctrl from vsw below vdd, held through 1 ohm without noise
xbias vdd vss en vdd ibias vmid nbias bias
rvc vcs vctrl 1 noisy=0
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

.option sparse
vsw vdd vcs dc <<drop:.6g>> ac 1
vb0 band0 0 <<band0>>
vb1 band1 0 <<band1>>
vb2 band2 0 <<band2>>
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

* Every ring node is held at a bias point through 1 ohm, noiseless, so the
* voltage across rhp0 is the short-circuit noise current of p0. rhvbn starts
* open for the vbn run and is set to 1 ohm for the node runs.
vhvbn holdvbn 0 dc <<vbn:.6g>>
rhvbn xring.vbn holdvbn 1e12 noisy=0
vhp0 holdp0 0 dc <<p0:.6g>>
rhp0 p0 holdp0 1 noisy=0
vhn0 holdn0 0 dc <<n0:.6g>>
rhn0 n0 holdn0 1 noisy=0
vhp1 holdp1 0 dc <<p1:.6g>>
rhp1 p1 holdp1 1 noisy=0
vhn1 holdn1 0 dc <<n1:.6g>>
rhn1 n1 holdn1 1 noisy=0
vhp2 holdp2 0 dc <<p2:.6g>>
rhp2 p2 holdp2 1 noisy=0
vhn2 holdn2 0 dc <<n2:.6g>>
rhn2 n2 holdn2 1 noisy=0
vhp3 holdp3 0 dc <<p3:.6g>>
rhp3 p3 holdp3 1 noisy=0
vhn3 holdn3 0 dc <<n3:.6g>>
rhn3 n3 holdn3 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vbn over vctrl through the replica loop, ring held at the first bias point
ac dec 10 1e5 1e10
wrdata replica.txt real(v(xring.vbn)) imag(v(xring.vbn)) real(v(vctrl)) imag(v(vctrl))
destroy all

* noise at vbn, vbn free
noise v(xring.vbn) vinput dec 5 <<start:g>> <<stop:g>>
setplot noise1
wrdata vbn.txt onoise_spectrum
destroy all

* noise current of p0 at each bias point, vbn held
alter rhvbn = 1
<<bias_points>>
quit
.endc
.end
